Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults that they
could show. The table keeps each finding with its failing case, its severity,
the fix, and the test or run that covers it. Rows named in the last column are
rows of ``signoff/cahow.toml`` or of the locked limits, judged by
``signoff run`` at every corner they name. Cases C1 to C4 come from a second
reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The noise source resistor was not at 290 K. An instance ``temp=16.85``
       gives 317 K, and ``dtemp={16.85-temper}`` gives no noise, so NF read
       0.2 dB low at tt and 0.4 dB low at slow_hot.
     - high
     - The source resistor is written ``dtemp={16.85-tcorner}`` with tcorner a
       corner parameter, and the load is ``noisy=0``.
     - The noise bench measures a matched 3 dB pad beside the amplifier in the
       same run. Row ``noise_calibration`` holds its error against
       10 log10(1 + T/290) to 0.02 dB at every corner.
   * - R2
     - ngspice writes no noise block into the Touchstone file and normalises
       its noise vectors to the circuit temperature, so the noise circles could
       not be drawn from the file.
     - medium
     - The design run rescales NFmin and Rn to 290 K and appends the noise
       block. A file without it stops the selection.
     - ``tests/test_measure_touchstone.py``: the specification's noise case
       through the reader gives the 2 dB circle at 0.56 at 100 degrees with
       radius 0.246, and an S-only file and a garbled file fail.
   * - R3
     - A series-only input network leaves Re(Zs) near 67 ohm, which needs
       Le near 0.4 nH, about 21 dB of gain and an input 1 dB point below
       -22 dBm.
     - medium
     - Csh is a fixed part of the input match. A solution with Csh at or below
       zero is refused.
     - The design run prints Csh and fails on Csh at or below zero. Row
       ``ip1db`` at fast_cold.
   * - R4
     - Base-plane circles assume a lossless input network. With Lg at Q = 10,
       points on the base-plane S11 = -10 dB boundary give -18 to -5.4 dB at
       RFIN.
     - medium
     - Candidates come from the base-plane circles, and the choice from NF,
       S11 and S21 of the whole amplifier at RFIN at three corners and both
       band edges.
     - The design run prints base-plane and RFIN figures side by side.
       ``tests/test_design.py``: a lossless match gives S11 of 0, and a series
       loss R gives R/(100 + R).
   * - R5
     - The gain is limited by Cbc, not by fT. With Lg loss and base-collector
       wiring, S21 at slow_hot fell to 10.5 to 11.3 dB.
     - high
     - Budgets are set at the binding corner on the schematic with wire loads.
       Le is near 2 nH, and the base and collector runs stay apart.
     - Rows ``s21`` at slow_hot and ``ip1db`` at fast_cold, with Rtot recorded
       in the datasheet.
   * - R6
     - V(IREF) at slow_cold was thought to leave 0.11 to 0.18 V for the chip's
       mirror, and an ideal source in the bench would hide it.
     - medium
     - IREF is fed from a PMOS mirror in every bench, and the port promises
       0.2 V of headroom. RB is 5.3 kohm, because 10 kohm left 0.183 V at
       slow_cold (bias bench, schematic, run before the fix and not kept).
     - Rows ``iref_headroom`` (0.2 V, every corner) and ``iref_feed``
       (mirror-fed Q1 current within 3% of an ideal feed, every corner).
   * - R7
     - A one-unit replica with the kit's 10% area sigma per instance puts one
       of 20 mismatch samples above 3.6 mW with high odds.
     - medium
     - Q1 and Q2 are repeated unit instances, the replica has two units, and
       RB degenerates the bases.
     - Row ``supply_power_mismatch`` with 20 seeds. ``make mismatch`` runs 300
       samples outside CI.
   * - R8
     - The planned runs add to about 90 CPU minutes against a 30 minute aim.
     - low
     - p1db steps fourteen levels in one transient, and faults aim at short
       benches.
     - ``make test`` prints the time of each configuration.
   * - R9
     - A model whose gain comes from the transient it is judged against would
       hide an error in its gain.
     - low
     - The model takes its gain and phase from the small-signal analysis
       and only C3 from the transient levels.
     - Row ``model_p1db`` on the model bench, whose s21 deck gives GAIN_DB
       and PHASE_DEG. In the whole CI run at commit ca302d3 it read at most
       0.32 dB (tt) on the extracted core.
   * - R10
     - The replica's diode connection through RB2 is a two-pole loop with
       about 45 degrees of margin.
     - medium
     - The bias loop is sized for the ``bias_loop`` row.
     - Row ``bias_loop``: overshoot of V(BIAS) after a 10% IREF step is at
       most 10% at every corner.
   * - C1
     - The IREF port allowed 100 to 200 uA while the mirror ratio is fixed,
       so a chip feeding 100 uA would get half the design current.
     - high
     - IREF is specified as 200 uA with a tolerance of 5%, and the ratio of
       11 gives about 2.2 mA from it.
     - Rows ``s21_iref``, ``nf_iref``, ``ip1db_iref`` and
       ``supply_power_iref`` rerun the benches at 190 and 210 uA.
   * - C2
     - The 0.2 V IREF headroom was doubted at slow_cold, and no row held it.
       The case took Vbe as 0.95 V there. The bias bench reads 0.84 V, but
       the headroom still fell short with RB at 10 kohm (0.183 V, bias bench
       at slow_cold, schematic, run before the fix and not kept).
     - medium
     - RB is 5.3 kohm, which leaves 0.208 V at slow_cold (bias bench,
       schematic), and the bench mirror
       is sized to read 2.5% low at 0.2 V.
     - Row ``iref_headroom`` at every corner.
   * - C3
     - Nothing checked that EN low turns the amplifier off. With the enable
       PMOS's well at VCC, Q1 and Q2 still carried 3.2 uA at slow_hot (bias
       bench with the planted fault ``enable_well_at_vcc`` applied,
       schematic).
     - medium
     - The bias bench adds an EN-low phase at 210 uA, and the PMOS's well is
       tied to BIAS, which leaves 0.32 uA at slow_hot (bias bench,
       schematic).
     - Row ``off_current`` (at most 1 uA, every corner), and the planted fault
       ``enable_well_at_vcc``, which must make it fail.
   * - C4
     - A signed model error passes however far the model reads low.
     - medium
     - The model's error is the absolute difference in dB.
     - ``tests/test_model_fit.py``: a model output 0.3 dB too high and one
       0.3 dB too low give the same positive error.

Second round: the first cut
---------------------------

The first cut was then read as a designer reads it at a review, from its
netlists, its benches and the waveforms of its runs, and variants of the benches
were run on a copy. One reviewer who had no part in the plan read the repaired
plan and added S5. Failing cases are the first cut's, on the schematic with
estimated wire loads. The fixes of S4 and M3, the model and the IIP3 levels,
came later and were judged on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The tank's RF current returned through the bench's ideal VCC. Fed
       through 2 nH and 0.3 ohm with 20 pF at the pin, K fell from 1.205 to
       0.86 at tt, from a pin resonance near 0.8 GHz.
     - high
     - The tank has its own supply node VT inside the core, held at RF ground
       by a 50 pF cap_cmim bypass and fed from VCC by a 10 ohm rppd. Every
       bench feeds VCC through the chip's network, nominally 1 nH, 0.3 ohm and
       20 pF.
     - Rows ``stability_k_supply``, ``stability_delta_supply`` and
       ``s21_supply`` over lsup of 0 and 2 nH and csup of 0, 20 and 100 pF,
       every corner, on the extracted core.
   * - S2
     - The inductor model's fixed series resistor gave Le 3.07 ohm at DC, and
       RE2 was 11 times that. With 0.6 ohm the mirror ratio moved from 11.0 to
       12.35 and the supply power at tt from 2.87 to 3.19 mW.
     - high
     - ``ind_q10`` takes its DC resistance dcr apart from its Q of 10 at
       2.44 GHz. The nominal dcr is a quarter of the 2.44 GHz series loss, and
       RE2 is 11 times Le's nominal, 8.33 ohm.
     - Rows ``supply_power_dcr``, ``vc_dc_dcr``, ``iref_headroom_dcr`` and
       ``off_current_dcr`` at a tenth and a half of the loss, and the
       inductors bench's rows ``lg_q``, ``le_q`` and ``ld_q`` with the DC
       resistances reported.
   * - S3
     - The source-point chart left out the input network, which makes about
       60% of the noise. It predicted 0.61 dB where the amplifier read 1.62 dB
       at tt.
     - medium
     - The design run cascades the input network's own two-port with the
       stage, spans nine noise circles, and chooses from the RFIN figures.
     - ``make design`` fails on more than 0.2 dB of NF or 1 dB of S11 between
       the cascade and the whole-LNA simulation at tt.
       ``tests/test_measure_cascade.py``: a lossless network gives back the
       stage's figures, and a matched 3 dB pad ahead of F = 2 gives F = 4.
   * - S4
     - The compression is not cubic. A cubic fitted below 0.5 dB predicts
       about 2.8 dB at the 1 dB point at fast_cold.
     - medium
     - The model's law is a cubic limited at its own saturation, fitted by
       least squares in dB over the levels below the 1 dB point.
     - Row ``model_p1db`` on the model bench, met at every corner on the
       extracted core (worst 0.32 dB at tt in the whole CI run at commit
       ca302d3).
   * - S5
     - A damping resistor in series with the bypass sits in the tank's RF
       return. With 10 ohm, 20 pF and 2 nH at the pin, S21 at slow_hot fell by
       about 2.7 dB.
     - high
     - Only the feed form is used. The bypass is undamped, the rppd feed
       damps the pin, and C1 and C2 are solved with the bypass's reactance.
     - Row ``s21_supply`` at slow_hot, and row ``ip1db_supply`` with 2 nH and
       no pin capacitance, every corner.
   * - M1
     - With EN low the IP still sinks the whole IREF through Mpd.
     - medium
     - Mpd is gone. PD opens a PMOS switch in the common top of the two base
       feeds and clamps both bases to ground, which leaves no DC path from the
       IREF pin (third round, P4 and the power-down section of the
       datasheet).
     - Rows ``off_iref``, ``off_vcc`` and ``off_current`` (at most 1 uA) on
       the bias bench, every corner, and the planted fault
       ``feed_switch_gate_grounded``, which ``off_iref`` catches.
   * - M2
     - The collector peaks at 2.41 V at the 1 dB point at fast_cold, above the
       kit's 1.6 V.
     - medium
     - The specification asks only for the report. The datasheet gives the
       collector peak at the 1 dB point per corner and the largest input
       that keeps the peak at or below 1.6 V.
     - Reported rows ``vc_peak`` and ``pin_vc_limit`` on the p1db bench,
       every corner (-19.3 dBm at fast_cold in the whole CI run at commit
       ca302d3).
   * - M3
     - One tone level gave an IIP3 of -2.1 dBm at tt, and -38 and -26 dBm per
       tone gave +1.4 and -3.0 dBm, with IM3 slopes of 3.7 and 2.6.
     - medium
     - The iip3 bench drives -36, -31 and -26 dBm per tone from the settled
       operating point at reltol 1e-5 and fits both lines.
     - Row ``iip3_slope`` (2.7 to 3.3 at tt) on the iip3 bench. The whole CI
       run at commit ca302d3 read a slope of 3.008 and an IIP3 of -1.11 dBm
       at tt on the extracted core.

Third round: power-down, wake-up and bias code
----------------------------------------------

The plan for the power-down, the wake-up and the bias code was read with the
same method before it was built. Failing cases are the plan's, worked by hand
or in scratch runs on the schematic with estimated wire loads. P1, P5 and P7
belong to the bias code, built in the step after the power-down, and their
runs are those of that step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - RE2 balances Le's DC drop, so a ballast code can only raise the
       current, and a scaled copy of IREF sourced from VCC gives 3.62 mW at
       code 7 with its PMOS at 0.13 V at slow_cold.
     - high
     - Seven equal npn13G2 units on Q2's base, each with a 19 um rppd
       ballast, steered by PMOS switches between IREF (counted) and VCC.
       Code c counts 7 - c units. I(Q1) at code 4 is 2.086 mA at tt and
       within -3.7 to +4.2% of it over the corners (extracted).
     - Rows ``default_current``, ``default_current_corners``, ``trim_step``,
       ``iref_headroom_code`` and ``supply_power_code7`` on the bias bench
       in the sign-off run, every corner where the row says so.
   * - P2
     - An RB bypass held to the end of the count overdrives Q1 (1.65 times
       its current at tt, 2.4 times at slow_cold) and settles after rdy.
     - high
     - The precharge is its own phase of PRE_CYCLES (two cycles), and the
       bypass is a narrow PMOS (0.3 um) that only lowers the feed resistance.
       A 5 um bypass drove 11 to 14 times Q1's current (doc/failures.rst).
     - Rows ``wake_surge`` and ``rdy_margin`` on the wake bench, every
       corner, with the control logic's own precharge.
   * - P3
     - 200 ns of wake needs 8 cycles, so en to rdy would exceed its targets.
     - medium
     - At most 12 cycles from en to rdy. With PRE_CYCLES = 2 and
       WAKE_CYCLES = 4, rdy rises on the tenth clk edge after en.
     - Row ``en_to_rdy`` on the wake bench, every corner, and the testbench's
       count check (row ``ctrl_failures``).
   * - P4
     - If en falls and clk stops within about three cycles, a synchronised
       power-down never happens and the amplifier draws 2.87 mW in sleep.
     - high
     - en low and rst_n low set pd and clear rdy and the state
       asynchronously. Only the wake passes the synchroniser.
     - Testbench cases for clk stopped right after en falls, en toggled with
       clk absent and en pulses shorter than a cycle (row
       ``ctrl_failures``). The planted fault ``ctrl_sync_power_down`` powers
       down through the synchroniser and ``ctrl_failures`` catches it. Rows
       ``stopped_vcc`` and ``stopped_iref`` on the wake bench hold the
       currents after clk stops one cycle after en falls.
   * - P5
     - Code sweeps on transients would overrun the CI budget.
     - medium
     - Code loops on the bias bench alone in CI, and the wake bench at the
       code's two ends. sparam, noise, bias and p1db at every code and
       corner, iip3 and the model's fits at every code at tt run in
       ``make modes`` outside CI (doc/modes.rst).
     - ``.ci/run`` prints each configuration's time, and the README records
       the whole run.
   * - P6
     - t set on the edge at which pd falls moves T while PD is low.
     - low
     - t loads trim one edge before pd falls, and only then.
     - Testbench checks that t never changes while pd is low and that a trim
       change while on is ignored until the next wake (row
       ``ctrl_failures``).
   * - P7
     - A step measured against the default current spreads 5.8 to 10.6% and
       cannot stay within 4 to 8%.
     - medium
     - Steps are measured against the lower code's current, with equal
       units switched 1, 2 and 4. l = 22u gave 4.5 to 6.2% over the
       corners on the schematic, and l = 19u centres them at 5.07 to 6.82%
       (extracted). The step is taken on one instance and one mismatch
       sample by rerunning the power-up at the next code.
     - Rows ``trim_step`` at every corner and ``trim_step_mismatch`` with 20
       samples at tt (least step 5.13% in the sign-off run at b85db00). The planted fault
       ``bias_code_unit_missing`` drops one of T2's units, and the step from
       code 3 to 4 falls to 0%.

Fourth round: the power-down as built
-------------------------------------

A reviewer who had no part in the power-down read its cell, the control
logic and its testbench, the wake bench and its post step, and the rows, and
ran the wake bench at the four corners, the noise and sparam benches against
the commit before the change, and scratch decks of the cases below. The
figures are from the schematic with estimated wire loads, in runs that were
not kept. The layout, the extracted core and the function, p1db, iip3 and
model benches were not part of this reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The logic's supply is off while VCC and IREF are up. A buffer without
       supply holds PD at 0.13 V, which runs the amplifier at 2.87 mW (tt).
     - high
     - None in the circuit, because PD is high for off as the pin is
       defined. The datasheet requires cahow_ctrl to be supplied from the
       same rail as VCC, so that PD is driven whenever the amplifier has a
       supply.
     - No test. The case lies outside the conditions of use that the
       datasheet states.
   * - W2
     - PRE high while PD is high. The bypass ran from IREF to the clamped
       base and the IREF pin drew 33 to 102 uA over the corners.
     - medium
     - The bypass's source is F, behind the feed switch, so PD high cuts it
       too. In the review's run this cost 4 ns of wake at slow_cold.
     - Row ``off_iref_pre`` on the bias bench, every corner, with PD and PRE
       both high.
   * - W3
     - At slow_cold rdy rises while Q1's current is 94% of its settled value.
       The tone is within 0.5 dB long before, because the degenerated gain
       barely follows the current. The current is within 2% 31 ns after rdy.
     - medium
     - WAKE_CYCLES stays 4. The rows that rdy stands for are met at 94% of
       the current, and the count keeps two of the 12 cycles from en to rdy
       free for the bias code. The current at rdy is reported.
     - Row ``rdy_current`` (reported) on the wake bench, every corner.
   * - W4
     - clk stops during the precharge with en high. pre stays high, rdy
       stays low and Q1 carries up to 21% more current (slow_cold).
     - low
     - The datasheet asks for clk to run until rdy rises, or for en to
       fall when the clock stops.
     - No test. The testbench stops clk during the count and after rdy.
   * - W5
     - PD's high level below VCC. At VCC - 0.3 V the feed switch leaks 0.59
       to 15 uA from IREF.
     - low
     - The datasheet requires PD to come from the VCC rail.
     - No test. The wake bench drives PD at VCC's level.
   * - W6
     - PRE left open. The precharge inverter draws up to 25 uA from VCC with
       PRE at half of VCC.
     - low
     - The datasheet requires PRE to be driven, as cahow_ctrl does.
     - No test.
   * - W7
     - The datasheet and README still described EN and Mpd and an enable
       table that the plot script no longer writes.
     - medium
     - Both were rewritten from the wake and bias benches.
     - ``make datasheet``, and the generator's own tests.
   * - W8
     - The planted fault ``feed_switch_gate_grounded`` was named in the
       configuration while its patch was missing.
     - medium
     - The patch was added, with the switch's gate on GND in the cell and in
       the drawn core.
     - ``signoff run signoff/cahow.toml``, whose fault check fails it at
       ``off_iref``.
   * - W9
     - The bias bench reads Q2's emitter by its name in the extracted core,
       so a run with ``--schematic`` stops on a missing vector.
     - low
     - None. The bias rows are judged on the extracted core, and a schematic
       run needs the name ``xdut.xcore.xbias.e2`` in a copy of the deck.
     - No test.

Fifth round: the bias code as built
-----------------------------------

A reviewer who had no part in the bias code read its cell, its layout, the
bias and wake benches, the new rows and the model at commit 5e4b799, and ran
the bias bench at every code and corner with the IREF and DC-resistance ends,
the sparam bench at every code and corner, the wake and model benches at the
code's ends, and mismatch samples at codes 0, 3 and 7. It did not run the
whole sign-off, p1db, iip3, noise or function at other codes, or mismatch on
the wake. Every figure is from the extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Code 7 at slow_cold with IREF at 210 uA leaves 0.1996 V of IREF
       headroom. The code units' base current rides on RB2 and Q1's larger
       base current passes Msw.
     - medium
     - Not built. Msw at 30 um with ballasts of l = 20u gave 0.2003 V on the
       schematic (doc/attempts/iref_headroom_code7.rst). The datasheet limits
       code 7 to IREF at 205 uA or less at 1.08 V and -20 C.
     - Row ``iref_headroom_code_iref``, unmet and listed in
       ``signoff/pending``.
   * - B2
     - Code 7 at tt draws more than 3.6 mW in 2 of 20 mismatch samples
       (3.678 mW at most), and 3.50 mW without mismatch at 210 uA.
     - medium
     - None in the circuit. The default code keeps its rows, and the code
       range follows from a default of at least 2.0 mA with three steps of
       4 to 8% above it. The datasheet gives code 7's power with mismatch.
     - Row ``supply_power_code7_mismatch`` (reported), 20 samples at tt: 3.06
       to 3.70 mW in the sign-off run at b85db00.
   * - B3
     - T pins at half of VCC turn both steering switches on, so VCC feeds
       IREF: 29 uA at VCC with PD high (75 uA at fast_cold), and 9.5 mA in Q1
       with PD low (tt).
     - medium
     - The datasheet requires T2 to T0 to be driven at CMOS levels of VCC at
       all times, as cahow_ctrl does from reset.
     - No test. The case lies outside the conditions of use.
   * - B4
     - The model's corner figures replaced only the default code, so a wake
       at another code mixed tt figures with another corner's (1.78 dB of
       error at the 1 dB point, slow_hot, code 0). The table came from the
       schematic.
     - medium
     - With corner figures set, a wake at another code gives NaN and an
       error. The table is regenerated from ``make modes`` on the extracted
       core.
     - ``make model`` (check "NaN at another code with corner figures"), and
       the header of model/cahow_lna_codes.svh.
   * - B5
     - The wake surge at fast_cold grew from 1.012 to 1.231 at code 4 and
       1.393 at code 0 (1.419 at 210 uA and a tenth of the DC resistance),
       because the seven units add capacitance on B2, which lags B during
       the precharge.
     - medium
     - None in the circuit, as every case stays under 1.5. A larger Cff
       slowed the replica loop (doc/attempts/iref_headroom_code7.rst). The
       datasheet and the cell's comment give the new figures.
     - Rows ``wake_surge`` and ``wake_surge_code`` (codes 0 and 7) on the
       wake bench, every corner.
   * - B6
     - The model ignored T moving while PD is low without a word.
     - low
     - The model counts and reports each such move as an error and keeps
       the code of the wake.
     - ``make model`` (check "T moves flagged while on").
   * - B7
     - The replica loop's overshoot after a 10% IREF step at fast_cold grew
       from 1.7% to 7.0% at code 4 and 8.7% at code 7 (10.0% in the worst of
       20 samples at code 7 and 190 uA).
     - low
     - None. The row's limit of 10% holds at every code without mismatch.
     - Rows ``bias_loop`` and ``bias_loop_code`` (codes 0 and 7 at both IREF
       ends), every corner.
   * - B8
     - The pending list, the README diagram and a Makefile comment still
       called the code unbuilt, and the default current of 2.086 mA misses
       the plan's 2.1 to 2.2 mA budget. The code's units sit in a matched row
       of their own 33 um below Q2, not in Q1's row, which has no room.
     - low
     - The records were corrected. The budget miss is stated in the
       datasheet, and the row of 2.0 to 2.4 mA is met. The code row is
       ordered T2 T2 T1 T0 T1 T2 T2 so that each group's centroid lies under
       Q2.
     - ``signoff/pending`` as CI prints it.


Sixth round: the plan for the hardened logic and the code's margins
-------------------------------------------------------------------

A reviewer who had no part in the plan read the plan for hardening the
control logic and for bringing back the margins that the bias code took,
against the built design. The reviewer ran a port-only testbench of the logic
on the RTL and on a yosys netlist of it, a scratch DC run of the bias cell
with the units' bases held at V(B2), and the stock flow on the RTL. Those runs
were not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The testbench cannot run whole on a netlist. It reads the state, the
       count and the synchroniser and overrides PRE_CYCLES for half of its 33
       cases, so Icarus stops at elaboration on a synthesised netlist, and with
       those lines removed 15 of 17 cases fail, because synthesis re-encodes
       the state.
     - high
     - The internal probes, the gated clocks' edge counts and the instance
       without precharge stay on the RTL. The define ``GATE_LEVEL`` leaves
       them out, and the port-only cases at the default parameters form the
       gate-level set.
     - The ctrl_flow bench runs the 17 port-only cases on the flow's final
       netlist with the kit's stdcell models and prints their count beside
       the RTL's 33 (row ``ctrl_gl_failures``). The planted fault
       ``ctrl_flow_wake_parameter`` builds the netlist with WAKE_CYCLES = 3,
       which only the gate-level set sees.
   * - X2
     - Taking the code units' base current off RB2 loses the default current.
       With the units' bases held at V(B2) the headroom at code 7 and 210 uA
       rose to 0.2085 V at slow_cold, but I(Q1) at code 4 fell to 1.83 mA at
       tt, under the 2.0 mA of ``default_current``.
     - high
     - The units hang from F, the common top of RB and RB2, so their base
       current passes only the feed switch. The lift that it gave moves to
       Q1's side: RB is two segments in parallel and RB2 eight in series of
       one rhigh unit, RB2/RB = 16, and the units' ballasts are 29 um long to
       keep the steps.
     - Rows ``default_current``, ``default_current_corners``, ``trim_step``,
       ``trim_step_mismatch``, ``iref_headroom_code`` and
       ``iref_headroom_code_iref`` at every corner on the extracted core. The
       bias bench also runs with ``--schematic``, since Q2's emitter E2 is a
       net of the core in both views.
   * - X3
     - A running clock costs the off state thirty times its budget and sits in
       the receive band. 14 flip-flops at about 22 fJ a cycle draw about 10 uA
       at 32 MHz while the amplifier is off, and the clock's 75th to 77th
       harmonics lie at 2.400 to 2.464 GHz.
     - medium
     - A static OR of clk, rdy and the inverse of en and rst_n holds the
       block's clock high while the logic is off and once rdy is high, and the
       kit's latch clock gate clocks the state machine only from the moment
       the synchroniser has seen en. The first form, two latch clock gates on
       the free-running clock, still drew 2.5 to 3.2 uA in OFF and 0.9 to
       1.1 uA with rdy high on the extracted logic (doc/failures.rst).
     - Rows ``ctrl_off_current`` (2 uA) and ``ctrl_rdy_current`` (0.5 uA) on
       the extracted logic at tt, slow_hot and fast_cold
       (signoff/cahow_ctrl.toml). The RTL testbench counts the edges of both
       gated clocks, none in OFF with en low and none once rdy is high (row
       ``ctrl_failures``).
   * - X4
     - ESD inside the macro would take the whole macro off signoff's
       extraction, which cannot read IHP's ESD devices.
     - medium
     - The ESD will be a leaf of its own at the pad, outside the macro.
     - Not built yet. The ESD leaf and the macro are later work and stand in
       no row today.
   * - X5
     - The slack rows did not carry the specification's 5% derate, since the
       plan read the flow's slack with its hold margin only.
     - low
     - flow/constraint.sdc sets ``set_timing_derate -late 1.05`` and
       ``-early 0.95``, and the flow bench reads the slack with that SDC, one
       corner loaded at a time.
     - Locked rows ``ctrl_setup_slack`` and ``ctrl_hold_slack``, at least 0
       with the derate. The hold slack read 0.1298 ns with the derate and
       0.1356 ns without it (ctrl_flow bench, scratch runs on the first
       hardened netlist).

Seventh round: the margins and the hardened logic as built
----------------------------------------------------------

A reviewer who had no part in the new bias form or the hardened logic read
the bias cell, its layout diff and attempts, the RTL with its clock hold gate
and clock gate, the flow's configuration and constraints, the flow bench, the
leaf's configuration, deck and post step, and the planted flow fault, at
commit d0f4e72. The reviewer ran the bias and wake benches at the binding
corners, codes and IREF ends, 20 mismatch samples at code 7, the crossings,
the flow's timing report with the exceptions removed as a probe, the leaf's
deck at slow_hot and scratch decks of short en glitches on the extracted
logic. No high or medium fault was shown. p1db, iip3, function, the model,
the leaf's DRC and LVS and the loop under mismatch at fast_cold were not part
of this reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The flow bench read setup slack at the slow corner and hold slack at
       the fast corner only, so a hold miss at the slow corner or a setup
       miss at the fast one would pass. Both were met (30.716 ns and
       0.3075 ns in the reviewer's run of flow/report.tcl).
     - low
     - The bench prints all four, and the project holds the two that the
       locked rows leave out.
     - Rows ``ctrl_setup_slack_fast`` and ``ctrl_hold_slack_slow``.
       ``tests/test_measure_ctrl_flow.py`` checks that each corner's slack
       goes to its own figure.
   * - L2
     - The pending list still named the logic's slack and violation rows and
       the hardened logic as not built.
     - low
     - The rows were removed once ctrl_flow printed its figures and the
       leaf's rows were met.
     - ``signoff/pending`` as CI prints it.
   * - L3
     - The reason beside WAKE_CYCLES and the planted flow fault's notes used
       the wake of the earlier bias form (130.7 ns at slow_cold, code 0). The
       built design settles in 104.1 ns, so three cycles would still leave
       52.1 ns.
     - low
     - The reason gives the new settling and keeps the count so that rdy
       stays on the tenth edge that the port promises. The fault's notes
       speak of the netlist leaving the RTL, not of margin.
     - The fault ``ctrl_flow_wake_parameter``, caught at
       ``ctrl_gl_failures``.
   * - L4
     - doc/crossings.rst still gave the crossings of the earlier bias form.
     - low
     - ``make crossings`` was rerun at d0f4e72 and the page and datasheet
       rewritten from it. The default current outside its 6% at two
       crossings stays a stated limit.
     - ``make crossings`` (doc/crossings.rst).
   * - L5
     - The default_current_corners window, 1.961 to 2.211 mA, was centred on
       the earlier tt figure of 2.086 mA, so against today's 2.046 mA it
       spanned -4.2% to +8.1%.
     - low
     - The upper bound is 2.169 mA, 6% over today's figure. The floor stays,
       because lowering it would ease the row.
     - Row ``default_current_corners``.
   * - L6
     - The README still called iref_headroom_code_iref unmet and the logic
       unbuilt. Code 7 at tt now peaks at 3.584 mW over 20 mismatch samples,
       16 uW under 3.6 mW, and at 210 uA the same sample would pass 3.6 mW by
       the reviewer's arithmetic.
     - low
     - The README and datasheet were brought to the new runs, and the
       datasheet keeps code 7 for bringing a low IREF back to the default.
     - Row ``supply_power_code7_mismatch`` (reported).
