# cahow-front

cahow-front is a 2.44 GHz low-noise amplifier for the receive path of a wearable medical radio, delivered as hard IP on IHP SG13G2. One npn13G2 common-emitter stage with inductive emitter degeneration drives a tapped-capacitor LC tank into a 50 ohm port, and a replica mirror biases it from a reference current that the chip supplies. The input network places the source reflection where a constant-noise-figure circle meets a constant-available-gain circle of the stage, so noise and gain are traded on the Smith chart instead of by conjugate match. The amplifier runs from 1.08 to 1.32 V over -20 to 85 C. Its gain is untrimmed, and a 3-bit bias code sets Q1's current in steps of 5 to 7%, for a low-power mode at code 0 or, with the codes above the default, to trim out a low IREF at test.

The IP has two parts side by side. The analog amplifier, cahow_lna with its drawn core cahow_core, has a power-down pin PD that releases the reference current and holds both transistors off, and the bias code pins T2, T1 and T0. The control logic, cahow_ctrl, drives it: it powers the amplifier down at once when the radio drops en, even with no clock, and wakes it on a fixed count of the radio's 32 MHz clock, raising rdy when the amplifier meets its rows. cahow_ctrl is hardened by the OpenROAD flow into a 45 by 45 um block of the kit's standard cells. A static OR holds its clock while the amplifier is off and once rdy is high, so that nothing in the logic toggles then, even with the radio's clock running.

```
        Lg 7.3 nH (Q=10)                         C───/\/\/\────VT   Ld 3.6 nH (Q=10)
 RFIN ───/\/\/\────┐                             │             │
                   │ IN        cahow_core        │ C           │ VT
        ┌──────────┴─────────────────────────────┴─────────────┴────────────┐
        │  Cblk 5.85 pF                          │             │            │
        │    └── B ──┬───────── Q1 22 x npn13G2 ─┴── C1 2.11 pF ─┬── OUT ───┼── RFOUT
        │            │ Csh 303 fF       │ E                C2 1.37 pF       │   (50 ohm)
        │      RB 3.26k (2 rhigh)       │                       GND         │
        │            │                  │            VT ── Cvt 50 pF ── GND │
        │  F ────────┴── RB2 52k (+150 fF) ── Q2 2 x npn13G2 ── RE2 8.3 ── GND
        │  └── Msw (gate PD) ── IREF    │            VT ── Rf 10 ohm ── VCC ┼── VCC
        │  Cdec 2.4 pF on IREF          │ Mb, Mb2 (gate PD) clamp B and B2  │
        │  Mpre F ── B (gate /PRE)      │ Mpi, Mni invert PRE               │
        │  7 x npn13G2 on F, 7.5k each  │ to IREF or VCC by T2, T1, T0      │
        └──────────┬──────────┬─────────┼──────────┬────────────────────────┘
                   PD         PRE       │          IREF
                   │          │         E ──/\/\/\── GND   Le 2 nH (Q=10)
        ┌──────────┴──────────┴───────┐
        │ pd         pre              │
  clk ──┤                        rdy  ├── rdy
rst_n ──┤  cahow_ctrl (hardened)      │
   en ──┤                      t[2:0] ├── T2, T1, T0
 trim ──┤                             │
        └─────────────────────────────┘
```

The tank has its own supply node VT inside the core. Ld returns to it, the undamped 50 pF bypass Cvt holds it at RF ground, and the 10 ohm rppd Rf feeds it from VCC and damps any resonance of the chip's supply network. The inductors stay outside the drawn core and are modelled with a Q of 10 at 2.44 GHz and a DC resistance of their own, nominally a quarter of their 2.44 GHz loss.

## Results

Every figure below comes from the extracted core (`layout/cahow_core.py`, extracted by `signoff`) between the lumped inductors, with VCC fed through the nominal chip supply network of 1 nH, 0.3 ohm and 20 pF, at the default bias code 4 unless a row names codes. They were made by `signoff run --release signoff/cahow.toml` on a clean clone at commit 1583c8b, and each row is the worst over the corners that it names. `--samples 20` marks the mismatch rows.

| Row | Limit | Figure | Corner | View | Bench |
|---|---|---|---|---|---|
| s21 | at least 11 dB | 12.53 dB | slow_hot | extracted | sparam |
| s11 | at most -7 dB | -11.2 dB | fast_cold | extracted | sparam |
| stability_k | above 1 | 1.115 | slow_cold | extracted | sparam |
| stability_delta | below 1 | 0.972 | slow_cold | extracted | sparam |
| s21_mismatch | at least 11 dB | 13.23 dB | tt, 20 samples | extracted | sparam |
| nf | at most 3.5 dB | 2.05 dB | slow_hot | extracted | noise |
| nf_stretch (stretch) | at most 2.8 dB | 1.67 dB | tt | extracted | noise |
| ip1db | at least -22 dBm | -12.3 dBm | slow_hot | extracted | p1db |
| vc_peak (reported) | | 2.35 V | fast_cold | extracted | p1db |
| iip3 (stretch) | at least -12 dBm | -1.5 dBm, three levels | tt | extracted | iip3 |
| supply_power | at most 3.6 mW | 2.74 mW | tt | extracted | bias |
| supply_power_mismatch | at most 3.6 mW | 3.05 mW | tt, 20 samples | extracted | bias |
| bias_loop | at most 10% | 2.9% | fast_cold | extracted | bias |
| vc_dc | at most 1.6 V | 1.30 V | fast_cold | extracted | bias |
| function_tt | at least 11 dB | 13.32 dB | tt | extracted | function |
| function | at least 11 dB | 12.50 dB | slow_hot | extracted | function |
| model_p1db | at most 0.5 dB | 0.35 dB | slow_cold | extracted core against the model | model |
| core_area (reported) | | 70,635 um2 | | drawn | |
| ctrl_failures | 0 | 0 of 33 cases | RTL, no corner | | ctrl_sim |
| ctrl_setup_slack | at least 0 | 29.97 ns | the kit's slow Liberty, 5% derate | routed logic | ctrl_flow |
| ctrl_hold_slack | at least 0 | 0.129 ns | the kit's fast Liberty, 5% derate | routed logic | ctrl_flow |
| ctrl_violations | 0 | 0 | routed DRC, antenna, slew, capacitance, fanout | routed logic | ctrl_flow |

The project adds rows of its own. The IREF rows rerun the benches at both ends of the IREF tolerance. The supply rows sweep the chip's network ahead of VCC (0 and 2 nH in series with 0.3 ohm, with 0, 20 and 100 pF at the pin), and the dcr rows put the inductors' DC resistance at a tenth and at a half of their 2.44 GHz loss. The off rows hold the amplifier with PD high and the chip's mirror asked for 210 uA, the wake rows come from the wake bench, where cahow_ctrl runs in Icarus beside the extracted core, and the code rows loop the bias bench over the bias code. The ctrl rows come from the flow bench and from the logic's own configuration, signoff/cahow_ctrl.toml, whose deck runs the extracted logic at tt, slow_hot and fast_cold.

| Row | Limit | Figure | Corner | View | Bench |
|---|---|---|---|---|---|
| noise_calibration | at most 0.02 dB | 1.5e-6 dB | every corner | pad | noise |
| iref_headroom | at least 0.2 V | 0.221 V | slow_cold | extracted | bias |
| iref_feed | at most 3% | 2.46% | slow_cold | extracted | bias |
| off_current | at most 1 uA | 2.1e-7 uA | slow_hot | extracted | bias |
| off_iref | at most 1 uA | 6.8e-4 uA | fast_cold | extracted | bias |
| off_vcc | at most 1 uA | 7.2e-4 uA | fast_cold | extracted | bias |
| off_iref_pre | at most 1 uA | 6.8e-4 uA | fast_cold, PRE high | extracted | bias |
| s21_iref | at least 11 dB | 12.44 dB | slow_hot, 190 uA | extracted | sparam |
| nf_iref | at most 3.5 dB | 2.06 dB | slow_hot, 190 uA | extracted | noise |
| ip1db_iref | at least -22 dBm | -12.5 dBm | slow_hot, 190 uA | extracted | p1db |
| supply_power_iref | at most 3.6 mW | 2.89 mW | tt, 210 uA | extracted | bias |
| s21_supply | at least 11 dB | 12.53 dB | slow_hot, 2 nH, 100 pF | extracted | sparam |
| stability_k_supply | above 1 | 1.129 | slow_cold, 2 nH, 20 pF | extracted | sparam |
| stability_delta_supply | below 1 | 0.972 | slow_cold, 2 nH, 0 pF | extracted | sparam |
| ip1db_supply | at least -22 dBm | -12.3 dBm | slow_hot, 2 nH, 0 pF | extracted | p1db |
| supply_power_dcr | at most 3.6 mW | 2.80 mW | tt, a tenth | extracted | bias |
| vc_dc_dcr | at most 1.6 V | 1.30 V | fast_cold, a tenth | extracted | bias |
| iref_headroom_dcr | at least 0.2 V | 0.221 V | slow_cold, a tenth | extracted | bias |
| off_current_dcr | at most 1 uA | 2.1e-7 uA | slow_hot | extracted | bias |
| lg_q, le_q, ld_q | 9.9 to 10.1 | 10.00 | every corner | model | inductors |
| iip3_slope | 2.7 to 3.3 | 3.004 | tt | extracted | iip3 |
| pin_vc_limit (reported) | | -19.2 dBm | fast_cold | extracted | p1db |
| default_current | 2.0 to 2.4 mA | 2.046 mA | tt | extracted | bias |
| default_current_corners | 1.961 to 2.169 mA | 2.031 to 2.113 mA | every corner | extracted | bias |
| trim_step | 4 to 8% | 4.81 to 6.87% | every corner, codes 0 to 6 | extracted | bias |
| trim_step_mismatch | at least 2% | 4.95% | tt, codes 0 to 6, 20 samples | extracted | bias |
| iref_headroom_code | at least 0.2 V | 0.2138 V | slow_cold, code 7 | extracted | bias |
| iref_headroom_code_iref | at least 0.2 V | 0.2114 V | slow_cold, code 7, 210 uA | extracted | bias |
| bias_loop_code | at most 10% | 3.0% | fast_cold, code 0, 210 uA | extracted | bias |
| supply_power_code7 | at most 3.6 mW | 3.22 mW | tt | extracted | bias |
| supply_power_code7_mismatch (reported) | | 2.93 to 3.58 mW | tt, 20 samples | extracted | bias |
| wake_time | at most 250 ns | 90.6 ns | slow_cold | extracted | wake |
| rdy_margin | at least 0 | 96.9 ns | slow_cold | extracted | wake |
| rdy_margin_code | at least 0 | 83.4 ns | slow_cold, code 0 | extracted | wake |
| en_to_rdy | at most 400 ns | 307.9 ns | every corner | extracted | wake |
| wake_surge | at most 1.5 | 1.009 | slow_hot | extracted | wake |
| wake_surge_code | at most 1.5 | 1.077 | fast_cold, code 7 | extracted | wake |
| stopped_vcc | at most 1 uA | 8.1e-4 uA | fast_cold | extracted | wake |
| stopped_iref | at most 1 uA | 6.8e-4 uA | fast_cold | extracted | wake |
| rdy_current (reported) | | 99.7 to 100.0% | every corner | extracted | wake |
| off_time (reported) | | 3.5 to 7.3 ns | every corner | extracted | wake |
| ctrl_setup_slack_fast | at least 0 | 30.72 ns | the kit's fast Liberty, 5% derate | routed logic | ctrl_flow |
| ctrl_hold_slack_slow | at least 0 | 0.308 ns | the kit's slow Liberty, 5% derate | routed logic | ctrl_flow |
| ctrl_gl_failures | 0 | 0 of 17 cases | the final netlist, no corner | gate level | ctrl_flow |
| ctrl_area (reported, budget 3,000 um2) | | 2,047 um2 | 45.12 by 45.36 um | routed logic | ctrl_flow |
| ctrl_cells (reported) | | 63 | without fill | routed logic | ctrl_flow |
| ctrl_rdy_edges | exactly 10 | 10 | tt, slow_hot, fast_cold | extracted logic | ctrl_leaf |
| ctrl_pd_delay | at most 5 ns | 1.55 ns | slow_hot | extracted logic | ctrl_leaf |
| ctrl_off_current | at most 2 uA | 0.027 uA | fast_cold | extracted logic | ctrl_leaf |
| ctrl_rdy_current | at most 0.5 uA | 0.035 uA | fast_cold | extracted logic | ctrl_leaf |

The configuration of the drawn core, `signoff/cahow_core.toml`, passes the kit's DRC with no error and matches LVS, and its one row, core_s21, is met at tt, slow_hot and fast_cold on the extracted core. The logic's configuration, `signoff/cahow_ctrl.toml`, passes the kit's DRC on the flow's GDS and matches LVS against the CDL that OpenROAD writes from the flow's final netlist, and its four rows are met on the extracted logic. `layout/rules.py` measures LU.b and the wide-metal spacing on the core's GDS in `make test`.

Every row is met and `signoff/pending` is empty. `signoff run --release` ended SIGNOFF PASS on all three configurations at commit 1583c8b (1318 s for cahow.toml, 20 s for cahow_core.toml, 192 s for cahow_ctrl.toml), with its five planted faults caught: ctrl_sync_power_down at 29 failing testbench cases, replica_one_unit at 4.14 mW of supply power, feed_switch_gate_grounded at 198 to 211 uA of IREF with PD high, bias_code_unit_missing at a step of 0.0001% from code 3 to 4, and ctrl_flow_wake_parameter at 9 failing gate-level cases; the core's layout fault is caught by its LVS. The model_p1db figure is the worst of the model bench's four corners. The IIP3 figure above is a stretch row and gates nothing, and the slope row iip3_slope binds at tt. pin_vc_limit is the largest available input power that keeps the collector peak at or below 1.6 V. The collector peaks at 2.35 V at the input 1 dB point at fast_cold, above the 1.6 V that the kit's card gives as vce_max. The specification asks for this figure to be reported only, and the collector's DC voltage stays at 1.30 V or less. The least K, 1.115 at slow_cold, is the thinnest margin of the RF design. rdy_current is Q1's current when rdy rises, against its settled value. Code 7 peaks at 3.58 mW in 20 mismatch samples at tt, 16 uW under 3.6 mW, and its power rises with IREF, so the datasheet keeps code 7 for bringing a low IREF back to the default current. The ctrl_flow rows are printed at each of the four corners, because signoff runs a command bench once a corner; the flow's own corners are the kit's slow and fast Liberty.

## Ports

| cahow_lna | Direction | Description |
|---|---|---|
| RFIN | in | RF input from a 50 ohm source, DC at 0 V |
| RFOUT | out | RF output into 50 ohm, DC blocked by C1 |
| VCC | supply | 1.08 to 1.32 V |
| GND | supply | ground and substrate |
| PD | in | 1 turns Q1 and Q2 off and releases IREF, 0 amplifies, CMOS levels to VCC |
| PRE | in | 1 during the precharge phase of a wake, which puts a weak bypass across RB, CMOS levels to VCC |
| IREF | in | reference current sunk into the IP, 200 uA with a tolerance of 5%, at most 1 uA while PD is high. V(IREF) stays at least 0.2 V below VCC at every corner, code and IREF end, so a PMOS mirror can feed it (0.2114 V at least, at code 7, 210 uA and slow_cold, extracted core, datasheet run at d0f4e72) |
| T2, T1, T0 | in | bias code, binary, 4 (100) is the default, higher codes more current. CMOS levels to VCC, driven at all times. Changes only while PD is high |

| cahow_ctrl | Direction | Description |
|---|---|---|
| clk | in | the radio's reference clock, 32 MHz. It is needed to wake and to raise rdy, and it may stop at any time. It toggles nothing inside the logic while en is low or rdy is high |
| rst_n | in | chip reset, low powers the amplifier down at once |
| en | in | request from the radio, asynchronous to clk. 1 wakes the amplifier, 0 powers it down at once without the clock |
| trim[2:0] | in | bias code, read when a wake starts |
| pd | out | to PD |
| pre | out | to PRE, high for PRE_CYCLES (2) cycles after pd falls |
| t[2:0] | out | to T2, T1 and T0, the bias code, loaded from trim one clk edge before pd falls, 4 after reset |
| rdy | out | 1 while the amplifier meets its rows. It rises on the tenth rising clk edge after en rises (PRE_CYCLES + WAKE_CYCLES + 4) |

Supply cahow_ctrl from the same rail as VCC. PD is high for off, so a logic without supply would leave the amplifier running, and a PD high level below VCC lets the feed switch leak.

Q1 carries 2.05 mA at the default code and 200 uA at tt, 1.64 mA at code 0 and 2.41 mA at code 7 (extracted core, datasheet run at d0f4e72). The stability rows hold for a chip supply network ahead of VCC of up to 2 nH with 0.3 ohm, with 0 to 100 pF of decoupling at the pin.

The hardened logic, cahow_ctrl, is a block of 45.12 by 45.36 um with the ports above and VDD and VSS on its Metal4 straps. The drawn core, cahow_core, has the ports IN, E, C, VT, OUT, VCC, GND, PD, PRE, IREF, T2, T1 and T0. Lg connects RFIN to IN, Le connects E to GND, and Ld connects C to VT. IN, E, C, VT, OUT and VCC are brought out 10 um wide on TopMetal2 for the off-core inductors and the supply.

## Using it

You need the tools that the machine provides: ngspice 45 with d_cosim, Icarus Verilog, KLayout with its Python module, Magic and Netgen (which `signoff` runs), the OpenROAD flow under `$FLOW_HOME` with Yosys and OpenROAD, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off command of this project. `signoff` judges what the project builds. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

To draw the core into build/gds/cahow_core.gds (never committed) and measure LU.b and the wide-metal spacing on it:

    make layout rules

To compile cahow_ctrl for the wake bench's d_cosim instance into build/rtl, and to run its self-checking testbench in Icarus (the ctrl_sim bench, which prints the count of failing cases). Both read the kit's stdcell Verilog models for the clock gate and the hold gate:

    make rtl
    python3 -m measure.ctrl_sim

To harden cahow_ctrl with the OpenROAD flow into build/flow (about 45 s on 2 cores), which leaves the routed GDS, the final netlist and its CDL, written by OpenROAD against the kit's stdcell CDL, as build/flow/cahow_ctrl.gds, .v and .cdl for the logic's drawn leaf, signoff/cahow_ctrl.toml:

    make flow

The flow bench, `signoff sim signoff/cahow.toml ctrl_flow`, runs the flow again in its own folder, times the routed block at the kit's slow and fast Liberty with the constraints' 5% derate, counts its violations and runs the testbench's port-only cases on its final netlist.

To run the self-checking testbench of the IP model (model/cahow_ip.sv, the real cahow_ctrl beside the amplifier model) in Icarus:

    make model

To simulate the typical corner and rerun the source-point selection on the extracted core, which redraws and extracts the core first and writes doc/source_point.png:

    make sim

To pass the tests (the layout and its rules, the model's testbench, the flow beside pytest on the measurement, design and layout code, then `signoff run` on every configuration in signoff/, side by side, with the time of each):

    make test

One whole run of `.ci/run` on a clean clone at commit ccacc16, beside the project's locked limits, with an empty HOME took 3115 s on 8 cores: the IP model's Icarus testbench (41 of 41 checks), the flow (72 s) beside pytest (368 tests in 114 s), then the three configurations side by side. `signoff run signoff/cahow.toml` took 2982 s and ended SIGNOFF PASS with its lock compared, 60 of 60 spec items met and its five planted faults caught, `signoff/cahow_core.toml` took 62 s and `signoff/cahow_ctrl.toml` 380 s, both SIGNOFF PASS with their locks compared. Every figure of the results table above equalled the release run's at 1583c8b. The machine of this run did the same work about twice as slowly as the one that took 1491 s at commit 5385b17, so the run is over the 30-minute aim; a p1db run alone on it took 7.7 minutes of CPU. A run at commit f99fffb failed on the p1db bench's former 10-minute time-out (doc/failures.rst). An earlier whole run at commit ad891b9, with the configurations one after another, took 1880 s on the faster machine, which is why they run side by side.

`make mismatch` runs 300 mismatch samples of the bias at the default code (15 minutes with two ngspice runs at once at commit c7d6a40), `make crossings` runs the bias, sparam and noise benches at the crossings of the specification's ranges (doc/crossings.rst, 9 minutes with two ngspice runs at once at commit d0f4e72), and `make datasheet` runs the datasheet's benches at tt, slow_hot, fast_cold and slow_cold into build/datasheet and generates doc/plots/*.png and doc/datasheet_tables.rst from them with doc/make_plots.py (31 minutes with five ngspice runs at once at commit d0f4e72, beside other runs). `make modes` runs the sparam, noise, bias and p1db benches at every bias code and corner, iip3 and the model bench at every code at tt, on a configuration of the locked rows alone (benches/modes.toml), and generates doc/modes.rst, doc/plots/modes.png and model/cahow_lna_codes.svh from them (27 minutes on 8 cores at commit d0f4e72, beside other runs). All four run outside CI. `.ci/run` installs the packages that the project uses and calls `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | the hand-written SPICE blocks: cahow_stage, cahow_bias, cahow_match, cahow_tank, cahow_core, cahow_lna, ind_q10 |
| rtl/ | cahow_ctrl, the control logic in synthesisable SystemVerilog, and its self-checking testbench |
| flow/ | the OpenROAD flow's configuration, constraints, power grid and track settings for cahow_ctrl, its run script and its timing report |
| benches/ | ngspice decks (sparam, noise, bias, function, p1db, iip3, inductors, wake, and ctrl_leaf on the extracted logic), the wake bench's wrapper of cahow_ctrl, the chip supply network and IREF mirror of the benches, and the crossings configuration |
| measure/ | the Python measurement package (numpy, scikit-rf) and the benches' post steps |
| design/ | the source-point selection run |
| model/ | the complex-baseband SystemVerilog model of the amplifier, its generated figures per bias code, the model of the whole IP with the real cahow_ctrl, and its testbench |
| layout/ | the KLayout script that draws cahow_core, the rule measurement and the plot script |
| signoff/ | cahow.toml (the whole circuit), cahow_core.toml (the drawn core), cahow_ctrl.toml (the hardened logic as a drawn leaf), the locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, attempts at unmet rows, crossings, modes, plots |
