# cahow-front

cahow-front is a 2.44 GHz low-noise amplifier for the receive path of a wearable medical radio, delivered as hard IP on IHP SG13G2. One npn13G2 common-emitter stage with inductive emitter degeneration drives a tapped-capacitor LC tank into a 50 ohm port, and a replica mirror biases it from a reference current that the chip supplies. The input network places the source reflection where a constant-noise-figure circle meets a constant-available-gain circle of the stage, so noise and gain are traded on the Smith chart instead of by conjugate match. The amplifier runs from 1.08 to 1.32 V over -20 to 85 C and is untrimmed.

```
          Lg 8.2 nH (Q=10)                                VCC
 RFIN ───/\/\/\──┐                                         │ Ld 3.6 nH (Q=10)
                 │ IN          cahow_core                  │ C
        ┌────────┴─────────────────────────────────────────┴────────────┐
        │  Cblk 5.18 pF                                                  │
        │    └── B ──┬─────────────── Q1 22 x npn13G2 ── C ── C1 1.93 pF ─┼── OUT ── RFOUT
        │            │ Csh 346 fF          │ E                  C2 1.18 pF│         (50 ohm)
        │      RB 5.3k (rhigh)             └─────── E ───┐         GND    │
        │            │                                   │                │
        │  BIAS ─────┴── RB2 59k (+150 fF) ── Q2 2 x npn13G2 ── RE2 33.8 ── GND
        │   │  Cdec 2.4 pF                                                │
        │   └── Mpd sg13_lv_pmos (gate EN, source and well BIAS, drain GND)
        │  IREF ── BIAS                                                   │
        └─────────────────────────────────────────────────────────────────┘
                                          E ──/\/\/\── GND   Le 2 nH (Q=10)
```

## Results

Every figure below comes from the schematic with estimated wire loads, because the core is not drawn yet. Each was made by `signoff sim signoff/cahow.toml BENCH --corner CORNER` with the bench and corner named, and `--samples 20` for the mismatch rows. The figure is the worst over the corners that the row names. The same rows are judged by `signoff run signoff/cahow.toml`.

| Row | Limit | Figure | Corner | View | Bench |
|---|---|---|---|---|---|
| s21 | at least 11 dB | 12.76 dB | slow_hot | schematic | sparam |
| s11 | at most -7 dB | -13.2 dB | fast_cold | schematic | sparam |
| stability_k | above 1 | 1.177 | fast_cold | schematic | sparam |
| stability_delta | below 1 | 0.991 | slow_cold | schematic | sparam |
| s21_mismatch | at least 11 dB | 13.55 dB | tt, 20 samples | schematic | sparam |
| nf | at most 3.5 dB | 2.02 dB | slow_hot | schematic | noise |
| nf_stretch (stretch) | at most 2.8 dB | 1.62 dB | tt | schematic | noise |
| ip1db | at least -22 dBm | -14.3 dBm | slow_hot | schematic | p1db |
| vc_peak (reported) | | 2.41 V | fast_cold | schematic | p1db |
| iip3 (stretch) | at least -12 dBm | -2.1 dBm | tt | schematic | iip3 |
| supply_power | at most 3.6 mW | 2.87 mW | tt | schematic | bias |
| supply_power_mismatch | at most 3.6 mW | 3.14 mW | tt, 20 samples | schematic | bias |
| bias_loop | at most 10% | 0% | every corner | schematic | bias |
| vc_dc | at most 1.6 V | 1.31 V | fast_cold | schematic | bias |
| function_tt | at least 11 dB | 13.65 dB | tt | schematic | function |
| function | at least 11 dB | 12.74 dB | slow_hot | schematic | function |
| model_p1db | at most 0.5 dB | not built | | | model |
| core_area (reported) | | not drawn | | | |

The project adds rows of its own. The IREF rows rerun the benches at both ends of the IREF tolerance.

| Row | Limit | Figure | Corner | View | Bench |
|---|---|---|---|---|---|
| noise_calibration | at most 0.02 dB | 1.5e-6 dB | every corner | pad | noise |
| iref_headroom | at least 0.2 V | 0.208 V | slow_cold | schematic | bias |
| iref_feed | at most 3% | 2.37% | slow_cold | schematic | bias |
| off_current | at most 1 uA | 0.32 uA | slow_hot | schematic | bias |
| s21_iref | at least 11 dB | 12.69 dB | slow_hot, 190 uA | schematic | sparam |
| nf_iref | at most 3.5 dB | 2.02 dB | slow_hot, 190 uA | schematic | noise |
| ip1db_iref | at least -22 dBm | -14.6 dBm | slow_hot, 190 uA | schematic | p1db |
| supply_power_iref | at most 3.6 mW | 3.01 mW | tt, 210 uA | schematic | bias |

What is not met or not built yet stands in `signoff/pending`, which CI prints. The collector peaks at 2.41 V at the input 1 dB point at fast_cold, above the 1.6 V that the kit's card gives as vce_max. The specification asks for this figure to be reported only, and the collector's DC voltage stays at 1.31 V or less.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | RF input from a 50 ohm source, DC at 0 V |
| RFOUT | out | RF output into 50 ohm, DC blocked by C1 |
| VCC | supply | 1.08 to 1.32 V |
| GND | supply | ground and substrate |
| EN | in | 1 amplifies, 0 turns Q1 and Q2 off, CMOS levels to VCC |
| IREF | in | reference current sunk into the IP, 200 uA with a tolerance of 5%. V(IREF) stays at least 0.2 V below VCC at every corner, so a PMOS mirror can feed it |

Q1 carries 11 times IREF, about 2.2 mA at 200 uA.

## Using it

You need the tools that the machine provides: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off command of this project. `signoff` judges what the project builds. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

To simulate the typical corner and draw the source-point chart (doc/source_point.png):

    make sim

To pass the tests (pytest on the measurement and design code, then `signoff run` on every configuration in signoff/, with the time of each):

    make test

One whole run of `.ci/run` on a clean clone took 225 s on 8 cores: 13 s of pytest (95 tests) and 208 s for `signoff run signoff/cahow.toml`, which ended SIGNOFF OPEN with model_p1db as its one open row. `make mismatch` runs 300 mismatch samples of the bias outside CI. `.ci/run` installs the packages that the project uses and calls `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | the hand-written SPICE blocks: cahow_stage, cahow_bias, cahow_match, cahow_tank, cahow_core, cahow_lna, ind_q10 |
| benches/ | ngspice decks (sparam, noise, bias, function, p1db, iip3) and the bench's IREF mirror |
| measure/ | the Python measurement package (numpy, scikit-rf) and the benches' post steps |
| design/ | the source-point selection run |
| signoff/ | cahow.toml, the locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, plots |
