Design failures
===============

Each failure met while the design was built, with its cause and its fix. Each
figure comes from the bench named in its entry, run with ``signoff sim`` at the
corner named and with the block as the entry describes it before the fix.
Those earlier runs are not kept in the project. Up to the entry on the tank
detuned by the supply bypass, figures come from the schematic with estimated
wire loads. Later entries say whether they come from the schematic or from the
drawn core.

IREF headroom at slow_cold
   With RB near 13 kohm at slow_cold, V(IREF) left 0.189 V for the chip's
   mirror, below the 0.2 V that the port promises. Cause: Ib·RB adds to
   V(IREF), and rhigh reads 38% high at wcs and -20 C. Fix: RB is one rhigh
   unit of 5.3 kohm and RB2 eleven such units, which leaves 0.206 V at 210 uA
   (bias bench, slow_cold).

Off current at slow_hot
   With EN low, a 2 um enable PMOS let 940 uA flow, and even 200 um with its
   well at VCC left Q1 carrying 3.2 uA at 85 C. Cause: the body effect of a
   source 0.55 V below the well, so the PMOS sinks 210 uA only with BIAS near
   0.53 V, where Q1 still conducts. Fix: the PMOS well is tied to BIAS and the
   device is 200u/0.13u, which holds BIAS at 0.45 V and Q1 plus Q2 at 0.33 uA.

Replica loop overshoot
   Without a capacitor across RB2, V(BIAS) overshot 13% at fast_cold after a
   10% IREF step with a 1 ns edge, 33% with 0.1 ns, and the loop had 55
   degrees of margin. Cause: the pole of RB2 with Q2's base capacitance sits
   near the loop's crossover. Fix: 150 fF across RB2 cancels it, and no corner
   overshoots.

Wide PMOS fingers
   An sg13_lv_pmos of 100 um in four fingers sank less current than one of
   50 um in four fingers. Cause: the PSP model gave inconsistent currents for
   fingers wider than about 10 to 20 um. Fix: every PMOS uses 10 um fingers.

Slow start of the IREF feed in the benches
   The first function bench read -17.7 dB until 100 ns and reached full gain
   only after 150 ns, so a window from 150 ns read a settling amplifier, and
   the two-tone bench read IM3 products 50 dB too high. Cause: the bench
   mirror's two 800u/4u PMOS carry about 22 pF of gate, which the 200 uA
   reference charges in about 120 ns. Fix: the transient benches measure from
   250 ns (p1db, iip3) and 300 ns (function).

Noise block detection in scikit-rf
   scikit-rf takes any falling frequency in a version 1 Touchstone file as the
   start of the noise block, so a garbled S block with a frequency out of order
   read silently as S and noise data. Fix: the reader checks the layout itself
   (nine columns, rising frequency, five-column noise lines) before it calls
   scikit-rf.

Noise block at the last S frequency
   scikit-rf needs the noise block to begin below the last S frequency, so a
   file with noise at its only frequency was misread. Fix: ``write_twoport``
   refuses such a file, and the typed-in noise case carries S at 3.9, 4.0 and
   4.1 GHz.

Coarse compression levels
   Linear interpolation in dB across 4 dB steps reads the input 1 dB point
   about 0.5 dB low on a cubic stage. Fix: the p1db bench spaces its levels
   by 3 dB or less around the 1 dB point.

Two-tone leakage
   A window that is not coherent with both tones lets the fundamentals leak
   into the third-order bins. Fix: the two-tone measurement trims its window
   to whole periods of the tone spacing, and the bench's window is 100 ns for
   10 MHz.

Tank detuned at first cut
   C1 and C2 were first solved with an estimated collector capacitance of
   80 fF, and the tank resonated away from 2.44 GHz. Cause: Q1's effective
   output capacitance, with degeneration and Cbc, is about 260 fF. Fix: C1
   and C2 were solved again with 260 fF, so Im(Zc) is zero at 2.44 GHz.

No candidate on the 0.3 dB noise circle meets S11
   Every candidate on the NFmin + 0.3 dB circle gave -3 to -7.7 dB of S11 at
   RFIN at slow_hot or fast_cold. Cause: for this degenerated stage the noise
   optimum lies close to the conjugate of the input, so points away from it
   mismatch the input, and Zin at B moves with the corners. Fix: the design run
   also takes the noise optimum and the NFmin + 0.1 dB circle as candidates,
   and the noise optimum is the one that meets S11 at both corners.

Bias ratio wrong at first cut
   The provisional bias gave I(Q1) of 1.5 to 4 mA over the corners at 200 uA.
   Cause: RE2 of about 260 ohm instead of 11 times the 3.07 ohm in Q1's emitter
   path. Fix: RE2 is 33.8 ohm of rppd, and the ratio is 10.7 to 11.2 over the
   corners.

Inductor loss written with pi
   ngspice's ``.param`` has no ``pi``, so the inductor's loss resistor did not
   evaluate. Fix: ``ind_q10`` writes the constant 3.14159265.

Noise plots read in the wrong order
   The first noise bench read the amplifier's spectrum in place of the pad's,
   and the pad's error came out as 1.1 dB. Cause: each ``noise`` analysis
   makes a spectrum plot and an integrated plot, and ``setplot noise1`` after
   the second analysis picked the first one again. Fix: the pad's spectrum is
   read from ``noise3``, and the pad's figure now agrees with
   10 log10(1 + T/290) to 2e-6 dB.

Tank detuned by the supply bypass
   With the tank's own supply node and a first 15 pF bypass, S21 at slow_hot
   fell to 12.25 dB, under the 12.5 dB budget (sparam bench, schematic with
   estimated wire loads). Cause: the bypass's reactance sits in Ld's return
   and the old C1 and C2 no longer resonated the tank at 2.44 GHz. Fix: a
   50 pF bypass in seven cap_cmim units and C1 and C2 solved again from an AC
   probe at the collector, which gave 12.70 dB.

Operating point only through gmin stepping
   Fed through the chip's supply network, every operating point began with a
   singular matrix at the RB2 segment nodes and fell back on gmin stepping
   (sparam bench, tt and slow_hot, schematic). Fix: the small-signal benches
   load ``benches/lib/op_nodeset.spice`` with the bias bench's settled values.
   At slow_hot ngspice still reports NaN from the HBT self-heating limiter and
   completes through gmin stepping, with the same figures.

Cascade against the whole amplifier, first runs
   The design run's cascade first disagreed with the whole-LNA simulation by
   2.7 dB of S11 and 0.5 dB of G_T at tt (design run, schematic with estimated
   wire loads), and on two other candidates by 0.41 dB
   of NF. Causes: the cells changed between the stage run and the candidate
   runs, and two candidates with one name shared a run folder. Fix: the run
   works on its own copy of the cells, names carry the crossing angle, and a
   repeated name stops the run. The cascade then agreed within 0.01 dB of NF.

Source point still at the noise optimum
   With noise circles from NFmin + 0.05 dB, only 2 of 45 candidates met -10 dB
   of S11 at every corner (design run, schematic with estimated wire loads). Cause: fast_cold binds, and the region that meets it
   lies within about 0.02 dB of NFmin at B. Fix: the circles start at
   NFmin + 0.01 dB with five gain levels on each, and 13 of 82 candidates met
   the rule.

Layout script passing on a failed check
   ``klayout -zz`` exits 0 on SystemExit, so a size check that stopped the
   script would have left make content. Fix: the script raises an exception of
   its own, which exits 1.

DRC of the first drawn core
   The kit's deck found via arrays wider than 3 by 3 at too fine a pitch
   (V2.b1 to V4.b1), cuts off the 5 nm grid, TopMetal1 tabs inside the MIM
   plates (MIM.e, TM1.b), a PMOS well tie placed from one piece of a split
   Activ, pSD notches at the tie ring's corners and a tab edge 0.23 um from a
   base stack (Mn.e). Fix: a 0.29 um via pitch, snapped coordinates, tabs from
   the real plate, the combined Activ outline, sides run into the corners and
   tab edges midway between columns.

LVS of the first drawn core
   A Metal1 riser crossed both ends of Rf and shorted VT to VCC, and in a trial
   with eight bypass units E2 met GND through a dummy resistor's Metal1 strap.
   Fix: the riser was moved, and the dummies' straps run on Metal2.

TopVia2 enclosure after the tap was solved again
   When C1 and C2 grew, four TopVia2 cuts on the OUT strap came 0.1 um from
   the edge of TopMetal2 (TV2.d, 0.5 um). Cause: the cut area began 0.1 um
   inside the metal, and only the centring had hidden it. Fix: the cut area
   begins 0.9 um inside.

Hidden gaps in the spacing measurement
   KLayout's shielded separation check hid the facing edges of two wide lines
   in ``layout/rules.py``. Fix: shielding is off, as in the kit's deck.

Q2 probes lost in the extracted core
   The bias bench read Q2's emitter current from its device probes, which do
   not exist once LVS merges the two units and the extraction renumbers them,
   so every bias run failed on the extracted core. Fix: Q2's current is V(E2)
   over a copy of RE2 in the bench, at the same corner.

Enable fault unmeasurable on the drawn core
   Once every row ran on the extracted core, the planted fault
   ``enable_well_at_vcc`` patched only the schematic, so LVS no longer matched
   in the fault's run, the extraction lost its net names and off_current gave
   no value, which is no catch. Fix: the patch ties Mpd's well to VCC in the
   layout script too, LVS matches the patched copy, and off_current reads
   3.20 uA at slow_hot (bias bench, extracted core of the patched copy).

Tank capacitor slip drawn as a short
------------------------------------

A trial fault with C2's length typed ten times too small (3.019 um) drew a core
whose OUT strap, 8 um tall at C2's middle, overhung the shrunken C2 and touched
C1's top plate, so extraction reported C and OUT shorted instead of a small
capacitor. The cause was the layout script assuming the tap capacitors' sizes.
layout/cahow_core.py now stops with CannotDraw when C1 or C2 is too small for
the strap. A trial with C2 drawn at C1's size drew cleanly but moved S21 at
slow_hot by only about 0.7 dB, because the tank's loaded Q is 2.2, so the
planted model-moving fault is the replica with one unit instead.

IIP3 levels at first cut
------------------------

The one-level two-tone bench read an IIP3 of +2.5 dBm at -32 dBm per tone (tt,
extracted core), and levels of -38 and -26 dBm gave IM3 slopes far from 3. Its
window from 250 to 350 ns lay in the bias settling after the power-up ramp,
which lasts until about 400 ns, and the drift leaked into the IM3 bins (at
-32 dBm the product read -87.5 dBm against -80.8 dBm settled). Below about
-35 dBm the global reltol of 1e-4 also read the product low, by 0.5 dB at
-38 dBm and 3 dB at -44 dBm. A 2.5 ps step did not help, reltol 1e-5 did, and
1e-6 raised the fifth-order floor from -138 to -114 dBm. The iip3 bench now
starts from the operating point, steps -36, -31 and -26 dBm per tone with 80 ns
of settling, sets reltol to 1e-5 and fits both lines. IIP3 is -1.1 dBm at tt
with an IM3 slope of 3.01 (``signoff sim`` of the iip3 bench, extracted core,
before it was committed).

Input 1 dB point read low between 3 dB steps
   On the extracted core the p1db bench read the input 1 dB point at -10.00 dBm
   at tt while the model bench, on finer levels of the same circuit, read
   -9.21 dBm (``signoff run`` of the whole CI at commit c5a422d, read back from
   both run folders). The gain falls slowly to -8.5 dBm and then steeply as the
   collector saturates, so a straight line across -11 to -8 dBm put the 1 dB
   point early, by 0.53 dB at slow_cold as well. Fix: the p1db bench steps
   1.5 dB from -14.5 to -2 dBm, and the model bench runs the same deck instead
   of a copy with its own levels. The p1db bench now reads -9.21 dBm at tt
   (``signoff sim`` at tt).


Off state that still sank IREF
   With EN low, Mpd held BIAS near 0.45 V and Q1 and Q2 carried under 1 uA,
   but the IP still sank 210.0 to 212.9 uA of IREF (bias bench, every corner,
   extracted core). Cause: Mpd turned the amplifier off by taking the whole
   reference current to ground. Fix: Mpd is gone. A PMOS switch in the common
   top of RB and RB2 opens with PD high and two NMOS clamps hold B and B2 at
   ground, so the chip's mirror goes into triode and delivers nothing. The
   switch carries base current only, so it costs about 1.5 mV of IREF
   headroom at slow_cold.

Strong precharge bypass
   A 5 um PMOS across RB, on for 31 to 62.5 ns at the start of a wake, made Q1
   draw 11 to 14 times its settled current (scratch wake runs on the schematic
   with estimated wire loads, four corners, not kept). Cause: with PD high no
   current flows into the IREF pin, so the chip's mirror pulls V(IREF) up to
   VCC, and a strong bypass hands that voltage straight to B before Cdec
   discharges. Fix: the bypass is 0.3 um wide, of the order of RB, so it only
   shortens the charging of Cblk and Csh. A 0.5 um bypass still peaked at
   1.45 to 1.53 times at fast_cold, and 0.3 um peaked at 1.06 at most over
   the four corners in the same scratch runs.

Precharge bypass open while powered down
   With PD and PRE both high, the IREF pin drew 33 to 102 uA over the four
   corners (the design review's scratch decks on the schematic, not kept).
   Cause: the bypass ran from IREF to B, beside the feed switch instead of
   behind it, and the base clamp took its current to ground. The control
   logic never drives PRE high with PD high, but the pins accept it. Fix: the
   bypass's source is F, so PD high cuts it with the feed switch. Row
   ``off_iref_pre`` holds the IREF pin at 1 uA at most with both high (bias
   bench, every corner). In the datasheet run on the extracted core the IREF
   pin read 0.0005 uA at most with both high.

Wake rows judged on a schematic netlist
   The first wake bench drove PD and PRE through two sg13g2_buf_2 cells from the
   kit's standard-cell netlist, and ``signoff sim`` at the four corners judged
   every wake row on the schematic, because the buffers have no layout in the
   configuration (datasheet run, discarded). Cause: the buffers stood in for
   the control logic's output drivers, which are not hardened yet. Fix: PD and
   PRE come straight from the logic's bridge with 0.5 ns edges at VCC's level,
   so every netlist of the bench is the extracted core. The rerun read the
   same wake figures to 0.3 ns. The hardened logic's own drivers belong to the
   step that hardens it (signoff/pending, key ctrl-hardened).

Code step taken on a powered copy
   The bias bench's first step measurement moved the ideally fed copy's T pins
   from code c to c + 1 while it ran. At slow_hot ngspice stopped with
   "timestep too small" in a trim unit or in Q1 at the moment of the switch,
   with 1 ns and with 20 ns edges (schematic, scratch runs, not kept). Cause:
   while both steering switches of a group are half on, the unit's collector
   node is held by almost nothing, and the HBT model fails to converge. The
   pins forbid moving T while PD is low anyway. Fix: the bench measures the
   current at code c, then sets code c + 1 with ``alterparam``, resets and
   reruns the power-up, so the step comes from the same instance and the same
   mismatch sample and no switch moves while powered.

Model bench deaf to the code
   The first model bench copied its decks with their own ``.param code=4``
   after signoff's header, so a run at ``--at code=3`` returned exactly the
   default code's figures (schematic, tt). Cause: a command bench receives
   ``at`` values only as environment variables, and the deck's own line won.
   Fix: the bench rewrites the copied decks' ``.param code`` line from
   SIGNOFF_CODE, and each run folder records the code that it ran.

IREF headroom at code 7 under 0.2 V
   At slow_cold with every code unit released (code 7) and IREF at 210 uA,
   VCC - V(IREF) was 0.1996 V on the extracted core (sign-off run at b85db00,
   row ``iref_headroom_code_iref``). Cause: the seven units' base current ran
   through RB2 and Q1's larger base current at code 7 through Msw, which
   together cost 9 mV against the core without the code. Msw at 30 um with
   ballasts of l = 20u gave only 0.2003 V on the schematic
   (doc/attempts/iref_headroom_code7.rst). Fix: the units hang from F, so
   their base current passes Msw alone, and the lift of the default current
   comes from RB (see the next entries). The extracted core leaves 0.2114 V
   there (bias bench at every corner, code and IREF end, commit 8daec38).

Wake surge grown by the code's units
   With the bias code in place the VCC current during the precharge peaked at
   1.27 times its settled value at fast_cold at the default code and 1.45 at
   code 0, against 1.012 before the code (wake bench, extracted core, rows
   ``wake_surge`` and ``wake_surge_code``). Cause: the seven units added base
   capacitance on B2, which charged through RB2 and lagged B during the
   precharge, so Q1 ran ahead of the replica. A Cff sized for the added
   capacitance slowed the replica loop in a scratch run and was dropped. Fix:
   the units hang from F, where counted units drain IREF as soon as F rises
   and B2 carries only Q2 and Cff (see the entry on the bypass at code 7).

Default current lost with the units on F
   With the code's units moved from B2 to F and RB and RB2 as before, Q1
   carried 1.83 mA at code 4 at tt, under the 2.0 mA of ``default_current``
   (scratch DC run of the bias cell, schematic). Cause: the units' base
   current on RB2 had held B2 a few mV under B and lifted I(Q1) about 12%
   over 11·I(Q2). Fix: RB2/RB is 16 instead of 11, two rhigh segments in
   parallel for RB and eight in series for RB2, so that Ib2·RB2 - Ib1·RB gives
   the lift on Q1's side, where it costs no IREF headroom. The units'
   ballasts went from l = 19u to 29u to keep the steps in 4 to 8%, because
   the units' emitters now sit Ib2·RB2 higher. Attempts that missed are in
   doc/attempts/default_current_lift.rst.

Bias bench stopped with --schematic
   The bias bench read Q2's emitter under its extracted name, xbias_e2, so a
   run with ``--schematic`` stopped with "no such vector as 'iq1q2'". Cause:
   E2 was a net inside cahow_bias, whose hierarchical name differs between the
   schematic and the flat extraction. Fix: E2 is a net of cahow_core, passed
   to cahow_bias, so that it has one name in both views.

Bias row too long to draw
   An RB of one 2 um segment with seventeen RB2 segments made a row of 20
   rhigh units, and layout/cahow_core.py stopped with "CannotDraw: no Q1
   column right of Cff". Cause: the row of base-feed segments ran into Q1's
   array. Fix: segments of l = 4.3 um, two in parallel for RB and eight in
   series for RB2.

RB2 short by one segment in LVS
   LVS read RB2 as 34.4 um of rhigh in the schematic against 30.1 um in the
   layout. Cause: with an even number of segments the chain ends on the F
   side of the row, and the Metal1 riser to B2 shorted the last segment. Fix:
   a Metal2 riser in that case.

Precharge bypass too strong with the lower RB
   With RB at 3.26 kohm and the former bypass (w = 0.3u, l = 0.13u), the wake
   surge reached 1.81 at fast_cold at code 7, where the row allows 1.5, and Q1
   peaked at 4.3 mA against 2.37 mA settled (wake bench, extracted core,
   commit ccdb74f). Cause: B followed F's first rise through RB and the
   bypass while Cdec still held the charge of the off state near VCC, and at
   code 7 no counted unit drains it. Fix: a quarter of the W/L, w = 0.3u and
   l = 0.52u, which brings the surge to 1.08 at most over the corners and
   codes 0, 4 and 7 (wake bench, extracted core, commit 8daec38). A first
   narrower form, w = 0.15u, failed DRC (M1.d, M1.b) and LVS at the F tap.
   The attempts are in doc/attempts/wake_surge_code7.rst.

Clock buffers on the free-running clock
   The first flow run put three buffers on clk ahead of the clock gates and
   three on the synchroniser's gated clock, all of which toggle while the
   amplifier is off or ready. Cause: the clock-tree builder builds a tree on
   every clock net, even one with two sinks. Fix: the tree is built on
   wake_clk alone (``-clk_nets wake_clk`` in flow/config.mk).

Latch clock gates on the free-running clock
   The first hardened logic clocked the synchroniser and the state machine
   through two of the kit's latch clock gates, both fed by clk. The extracted
   logic drew 2.5 to 3.2 uA from its supply in OFF and 0.87 to 1.10 uA with
   rdy high at 32 MHz, against rows of 2 and 0.5 uA (signoff run of
   signoff/cahow_ctrl.toml at tt, slow_hot and fast_cold, on the flow run of
   commit 0e17df6). Cause: a latch clock gate toggles its own clock inverter
   and latch on every edge of its input, even with its enable low, and the
   synchroniser's two flip-flops were clocked in OFF. Fix: a static OR of
   clk, rdy and the inverse of en and rst_n holds the block's clock high while
   the logic is off and once it is ready, so nothing inside the block
   toggles. One latch gate behind it clocks the state machine once en has
   been seen. The extracted logic then drew 0.011 uA in OFF and 0.019 uA with
   rdy high at tt (ctrl_leaf bench, commit 4ed49b6).

A planted flow fault that crashed the flow
   The first fault tried for the hardened path was a set_load in pF where fF
   was meant. The flow stopped at placement with "RSZ-2008 wire step options
   empty", and a crash is no catch. Fix: the planted fault
   ``ctrl_flow_wake_parameter`` builds the netlist with a trial WAKE_CYCLES
   of 3, which only the gate-level cases see.

Synchronised power-down fault left behind by the clock gate
   After the clock gate went in, tests/faults/ctrl_sync_power_down.patch no
   longer applied to rtl/cahow_ctrl.sv. Cause: its hunks named the clock and
   lines of the ungated logic. Fix: the patch was written again on the gated
   logic, with the hold gate left on the pins, so that pd stays low after en
   falls until rst_n does. The RTL testbench fails 29 cases with it
   (ctrl_sim, scratch copy).

Leaf deck stopped on its time step
   The first transistor-level deck of the extracted logic stopped at the
   second clock edge with "timestep too small" when ngspice chose its own
   largest step, and at 416 ns at tt at reltol 1e-3, at the clock driver's
   inner node (ctrl_leaf bench, extracted logic, scratch runs). Cause: the
   kit's MOS models at the sharp edges of the driver buffers. Fix: the deck
   caps the step at 1 ns, which moved the currents by under 0.3% against a
   20 ps cap at tt, and the configuration keeps reltol at 1e-4 with gear
   integration.

Flow raced under a parallel make
   With the flow and pytest run side by side by ``make -j 2``, ORFS stopped
   at once with "No rule to make target .../2_1_floorplan.sdc" (CI run on a
   clean clone at commit abd5db5). Cause: the parent make's jobserver reached
   ORFS's own make, whose rules race when run in parallel. Fix: flow/run.sh
   drops MAKEFLAGS, MFLAGS and MAKELEVEL before it starts ORFS.

Compression bench timed out with the configurations side by side
   In ``make test`` on a clean clone at commit f99fffb, the p1db bench's
   four base runs passed the bench's 10-minute time-out, so ip1db had no
   value and cahow.toml failed its spec group; the model bench took 9 to 12
   of its 15 minutes. Cause: one p1db run takes 7.7 minutes of CPU on this
   machine with nothing else running (``signoff sim`` at tt, same commit),
   and the three configurations and their parallel runs share 8 cores. Fix:
   both benches have the tool's most, 30 minutes; no deck changed.
