cahow-front datasheet
=====================

cahow-front is a single-stage 2.44 GHz low-noise amplifier on IHP SG13G2 for
the receive path of a wearable radio. Q1, 22 unit npn13G2 devices with 2 nH of
emitter degeneration, drives a 3.6 nH tank whose capacitive tap matches the
50 ohm output. A two-unit replica sets Q1's current to 11 times IREF. The tank
returns to its own supply node VT, which a 50 pF bypass holds at RF ground and
a 10 ohm rppd feeds from VCC. The input network, Lg in series with Cblk and a
shunt Csh, places the source reflection on a chosen point of the stage's noise
and available-gain circles. The three inductors sit outside the drawn core.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - in
     - RF input from a 50 ohm source, DC at 0 V, through Lg to IN
   * - RFOUT
     - out
     - RF output into 50 ohm, DC blocked by the tap capacitor C1
   * - VCC
     - supply
     - 1.08 to 1.32 V
   * - GND
     - supply
     - ground and substrate
   * - PD
     - in
     - high powers the amplifier down and releases IREF, low runs it, CMOS
       levels to VCC, driven by cahow_ctrl
   * - PRE
     - in
     - high during the precharge phase of a wake, driven by cahow_ctrl
   * - IREF
     - in
     - reference current sunk into the IP, at most 1 uA while PD is high
   * - T2, T1, T0
     - in
     - bias code, binary, 4 (100) is the default and higher codes carry more
       current, CMOS levels to VCC, driven by cahow_ctrl, changes only while
       PD is high
   * - IN, E, C, VT
     - inductor pins
     - Lg from RFIN to IN, Le from E to GND, Ld from C to VT

How the figures were made
-------------------------

Every figure comes from the extracted core between the lumped inductors,
unless it says that it comes from the model or the schematic. VCC is fed
through the nominal chip supply network (1 nH, 0.3 ohm, 20 pF at the pin) and
IREF from a PMOS mirror. Three runs made the figures:

* The datasheet run, ``make datasheet`` at commit d0f4e72, ran the sparam,
  noise, bias, p1db, function, iip3, wake and model benches at tt, slow_hot,
  fast_cold and slow_cold, at the default code and at the codes that the
  rows name. ``doc/make_plots.py`` drew the plots and wrote the tables below
  from it. A figure in those tables is given at every corner, including the
  rows that the specification sets at tt alone.
* The modes run, ``make modes``, ran the sparam, noise, bias and p1db benches
  at every code and corner, iip3 and the model bench at every code at tt
  (doc/modes.rst, which names its commit).
* The sign-off run, ``signoff run`` on each configuration in signoff/ in
  the whole CI run named in the README, gave the mismatch figures, the
  control logic's testbench counts, the flow's slack and the figures of the
  hardened logic's extraction.
* The design run, ``make design`` on the core with the bias code hung from F
  (commit ccdb74f), chose the source point.
* The mismatch run, ``make mismatch`` at commit c7d6a40, gave 300
  fixed-seed samples of the bias at tt at the default code, on the bias cell
  as it was before the code's units moved to F. It has not been run since.

You can rerun one bench with
``signoff sim signoff/cahow.toml BENCH --corner CORNER``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (VCC)
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -20 to 85 C
   * - IREF
     - 200 uA, tolerance 5%, sunk into the IP, at least 0.2 V below VCC
   * - PD, PRE, T2, T1 and T0
     - CMOS levels to VCC, driven by cahow_ctrl at all times
   * - clk of cahow_ctrl
     - 32 MHz, needed to wake and to raise rdy, may stop at any time
   * - Source and load
     - 50 ohm
   * - Chip supply network ahead of VCC
     - up to 2 nH with 0.3 ohm, and 0 to 100 pF at the pin
   * - Inductors (off-core)
     - Lg 7.27 nH, Le 2.0 nH, Ld 3.6 nH, each with a Q of 10 at 2.44 GHz
       and a DC resistance of a quarter of its 2.44 GHz loss, as ind_q10
       models them. The bias rows also hold at a tenth and at a half.

Limits of use
-------------

These limits hold for the whole supply, temperature and IREF range.

* Keep the available input power at or below -19.2 dBm if the collector must
  stay within the kit's vce_max of 1.6 V. The collector's DC level is at most
  1.30 V, but the RF swing adds to it, and the input level at which the peak
  reaches 1.6 V is -19.2 dBm at fast_cold and -15.3 dBm at tt (datasheet run,
  table `Large signal per corner`). At the input 1 dB point the peak is 1.55
  to 2.35 V.
  The kit gives vce_max as a card value, and the core was not judged for
  lifetime under larger swings.
* Keep VCC - V(IREF) at least 0.2 V for the mirror that feeds IREF. The IP
  leaves 0.2207 V at slow_cold at the default code, 0.2138 V at code 7 and
  0.2114 V at code 7 with IREF at 210 uA, the least at any code, corner and
  IREF end (datasheet run).
* Supply cahow_ctrl from the VCC rail. PD is high for off, so a logic
  without supply leaves PD low and the amplifier running, and a PD high level
  below VCC lets the feed switch leak from IREF (0.59 to 15 uA at VCC - 0.3 V
  in the design review's scratch runs on the schematic).
* Drive PD and PRE at all times, as cahow_ctrl does. With PRE left open at
  half of VCC the precharge inverter draws up to 25 uA from VCC (same runs).
* Drive T2, T1 and T0 at all times at CMOS levels of VCC, as cahow_ctrl does
  from reset. A T pin at half of VCC turns both steering switches of its
  units on, so VCC feeds IREF: 29 uA at VCC with PD high at tt (75 uA at
  fast_cold), and 9.5 mA in Q1 with PD low at tt (design review, finding B3).
* Use the codes above the default to trim out a low IREF. They buy little
  linearity (IIP3 0.8 dB higher at code 7 than at code 4, and the input 1 dB
  point 0.1 dB lower, modes run). Code 7 draws 3.22 mW at tt and 3.45 mW at
  fast_cold (datasheet run), and 3.63 mW at fast_cold with IREF at 210 uA
  (bias bench, extracted core, commit 8daec38), so use it only to bring a low
  IREF back to the default current. Its supply power in 20
  mismatch samples at tt is in the sign-off run (row
  supply_power_code7_mismatch).
* Keep clk running until rdy rises, or drop en if it stops. A clock that stops
  during the precharge leaves pre high, rdy low and Q1 with up to 21% more
  current than settled (same runs).
* Use inductors with a Q of 10 at 2.44 GHz and a DC resistance near a
  quarter of that loss. K falls below 1 at slow_hot with a DC resistance of a
  tenth of the loss, or with a Q of 15, and reactive source and load ends out
  of band can then make the amplifier oscillate (scratch runs on the extracted
  core; the stability rows run at the quarter and a Q of 10 alone). A lower Q
  raises the noise figure, and Le's DC resistance sets the mirror ratio
  together with RE2.
* The core has no ESD protection of its own. The pad ring must protect RFIN,
  RFOUT, PD, PRE, T2, T1, T0 and IREF.
* Place cahow_ctrl on the same VCC rail and ground as the amplifier, and give
  it a clean clk with edges of a clock-tree buffer. Its outputs drive the
  core's gates over runs of up to about 30 fF each, the load with which it was
  timed and simulated.

Power-down and wake-up
----------------------

cahow_ctrl powers the amplifier down and wakes it from the radio's en and its
32 MHz clk. Hold rst_n low until VCC and IREF are present. While en or rst_n
is low, pd is high. The feed switch Msw then opens the common top of the base
feeds, and the clamps Mb and Mb2 hold Q1's and Q2's bases at ground. No DC
path is left from the IREF pin, so the chip's mirror goes into triode and
delivers nothing.

When en rises, a two-flop synchroniser passes it to the state machine. On
the next clk edge t takes the bias code from trim, and on the edge after that
pd falls. pre stays high for the following two cycles (PRE_CYCLES), which
puts a weak bypass across RB so that Q1's base charges faster, and four
cycles later (WAKE_CYCLES) rdy rises. rdy therefore rises on the tenth rising
clk edge after en rises, 9 to 10 cycles (281 to 313 ns) after en, depending on
en's phase against clk (9.02 to 9.98 cycles in the control logic's testbench,
ctrl_sim bench in the sign-off run). trim is read only at the start of a wake.

The logic's clock is held high by a static OR of clk, rdy and the inverse of
en and rst_n. While en or rst_n is low, and from the edge at which rdy rises,
no node inside cahow_ctrl toggles, even with the radio's clock running, so the
logic adds only its leakage to the off state and to the amplifying state.
Only during a wake does the clock reach the synchroniser, and through the
kit's latch clock gate the state machine, once the synchroniser has seen en.
Section `Control logic` gives its figures.

When en or rst_n falls, pd rises and rdy falls at once, without the clock, so
clk may stop right after en. Q1's current is below 1% of its on value 3.5 to
7.3 ns after en falls (wake bench on the extracted core, datasheet run, table
`Wake-up per corner`).

The wake bench runs the IP as the chip will: cahow_lna with the extracted core
and a -40 dBm tone, and cahow_ctrl compiled by Icarus and run in ngspice
through d_cosim, with clk at 32 MHz and en rising 8.2 cycles after a clock
edge. After the wake en falls, and clk stops one cycle later. The plot shows
the slowest corner, slow_cold, where the tone is within 0.5 dB of its settled
level 90.6 ns after pd falls at the default code, and rdy follows 96.9 ns
later (datasheet run, table `Wake-up per corner`). At that moment Q1's current
is 99.7 to 100.0% of its settled value over the four corners (wake bench,
datasheet run). During the precharge the VCC current peaks at no more than
1.009 times its settled value at any corner.

.. image:: plots/wake.png

With pd high the IREF pin draws at most 0.68 nA, the VCC pin at most 0.82 nA,
and Q1 and Q2 together at most 0.21 pA, at every corner (datasheet run, table
`Off state per corner`, where the last figure rounds to zero). PRE high while PD is high opens
no path either, because PD cuts the bypass too.

Control logic
-------------

cahow_ctrl is hardened by the OpenROAD flow on the kit's standard cells
(``make flow``, flow/config.mk and flow/constraint.sdc) into a block of 45.12
by 45.36 um, 2,047 um2, with 63 cells (14 flip-flops, one latch clock gate,
the static OR that holds the clock, and port and clock buffers) in 1,150 um2
of cell area. Its supply runs on Metal1 rails and Metal4 straps, which are
its VDD and VSS pins. The flow fills the rows without decap cells.

The constraints clock clk at 31.25 ns and derate every delay by 5%, late and
early. en and rst_n reach only the asynchronous clears and the synchroniser,
and trim is read once, on the third edge after en, so all three are cut from
timing. Each output carries 30 fF for the core's gates and their run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - Setup slack, slow corner (1.08 V, 125 C), derated
     - 29.97 ns
     - ctrl_flow bench, routed block with its parasitics
   * - Hold slack, fast corner (1.32 V, -40 C), derated
     - 0.129 ns
     - ctrl_flow bench
   * - Routed DRC, antenna, slew, capacitance and fanout violations
     - 0
     - ctrl_flow bench
   * - Port-only testbench cases on the final netlist
     - 17 of 17 pass, beside 33 of 33 on the RTL
     - ctrl_flow bench, Icarus with the kit's stdcell models
   * - Rising clk edges from en to rdy
     - 10 at tt, slow_hot and fast_cold
     - ctrl_leaf bench, extracted logic
   * - en falling to pd high, clk stopped
     - 0.61 to 1.55 ns
     - ctrl_leaf bench, extracted logic
   * - Supply current, clk running, en low
     - 9.4 to 27 nA
     - ctrl_leaf bench, extracted logic
   * - Supply current, clk running, rdy high
     - 15 to 35 nA
     - ctrl_leaf bench, extracted logic

The ctrl_flow figures come from the flow bench, and the ctrl_leaf figures
from the leaf's deck of the extracted logic at tt, slow_hot and fast_cold, both
in the release run at commit 1583c8b (``signoff run --release`` on
signoff/cahow.toml and signoff/cahow_ctrl.toml). At the fast corner the setup
slack is 30.72 ns, and at the slow corner the hold slack is 0.308 ns. The
deck drives clk at 32 MHz through a kit buffer, en 0.37 of a period after a
clock edge, and loads pd, pre and t with 20 to 33 fF each. It feeds the logic
from an ideal rail, not through the chip's supply network, because it
measures the logic's own current. The supply currents are averaged over four
whole cycles. The largest is at fast_cold, and at slow_hot they are 9.4 and
15 nA. The logic's own leakage sets them, because no node inside it toggles
while it is off or ready.

Bias
----

Q1's collector current and the supply power come from the bias bench, a
transient from a supply ramp (datasheet run, table `Bias per corner`). The
supply power includes IREF. The specification sets it at tt only, where it is
2.74 mW at the default code. The other corners also move VCC, so the supply
power is 2.45 mW at slow_hot and 2.53 mW at slow_cold (1.08 V) and 3.00 mW at
fast_cold (1.32 V).

At the ends of the IREF tolerance the supply power is at most 3.17 mW
(fast_cold, 210 uA). With the inductors' DC resistance at a tenth of their
loss it is at most 3.10 mW (fast_cold), because Q1 carries more when Le's
resistance falls below the nominal that RE2 follows (datasheet run).

Over 300 fixed-seed mismatch samples of the bias at tt at the default code
(mismatch run, on the bias cell before the code's units moved to F), the
supply power has a mean of 2.81 mW and a sigma of
0.118 mW, so the mean plus 2.5 sigma is 3.10 mW, and the largest sample is
3.13 mW. The ratio of Q1's current to IREF has a mean of 10.54 and a sigma of
0.49. The kit gives every npn13G2 instance a 10% area sigma, which the
two-unit replica averages only in part. The step from code 4 to 5 has a mean
of 6.36% and a sigma of 0.25% over the same samples, and its least sample is
5.60%.

Bias code
---------

The bias code T2..T0 sets Q1's current in eight steps. Seven equal npn13G2
units hang from F, the common top of the two base feeds behind the feed
switch, each with a 7.5 kohm rppd ballast, so that each carries about 10 uA
at tt. Their base current passes the feed switch alone and costs the IREF pin
almost no headroom. A PMOS switch pair steers each group's collectors either to
IREF, where the current that the unit's ballast sets comes out of IREF and
leaves the replica less, or to VCC, where it does not. T0 steers one unit, T1
two and T2 four, and code c counts 7 - c units at IREF, so a higher code
leaves more of IREF to Q2 and gives Q1 more current. The gain is not trimmed
and follows the bias. Code 4 (100) is the default and the signed-off design,
and cahow_ctrl loads it from reset.
The table comes from the bias bench on the extracted core (datasheet run).

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - I(Q1) at tt, mA
     - 1.635
     - 1.730
     - 1.830
     - 1.936
     - 2.046
     - 2.163
     - 2.285
     - 2.413
   * - Step to the next code, tt
     - 5.81%
     - 5.78%
     - 5.75%
     - 5.72%
     - 5.68%
     - 5.64%
     - 5.60%
     -
   * - VCC - V(IREF) at slow_cold, V
     - 0.229
     - 0.227
     - 0.225
     - 0.223
     - 0.221
     - 0.218
     - 0.216
     - 0.214

Each step is measured against the lower code's current, on one instance and
one mismatch sample, by rerunning the power-up at the next code. Over the four
corners the steps lie between 4.81% (fast_cold, code 6) and 6.87% (slow_hot,
code 0), and the default current stays within 2.031 mA (slow_hot) and
2.113 mA (slow_cold), -0.8% to +3.3% of its tt figure of 2.046 mA (datasheet
run). The mismatch rows of the code, at least 2% a step in 20 samples at tt,
are in the sign-off run. The default current of 2.046 mA at tt meets its row
of 2.0 to 2.4 mA but misses the design's own target of 2.1 to 2.2 mA by 2.6%.
At the crossings of the specification's ranges outside the sign-off corners
(doc/crossings.rst, run at commit d0f4e72) the default current moves by -6.5%
(fast_hot_low, 1.913 mA, under the 2.0 mA of its row) to +7.4%
(slow_cold_high), and code 7 draws 3.72 mW at slow_cold_high. The steps stay
within 4 to 8% there.

Modes
~~~~~

The modes run (``make modes`` at commit d0f4e72, doc/modes.rst) ran the
sparam, noise, bias and p1db benches at every code and corner and iip3 at
every code at tt, on the extracted core. At tt:

.. list-table::
   :header-rows: 1

   * - Code
     - Supply power
     - S21
     - NF
     - Input P1dB
     - IIP3
   * - 0 (low power)
     - 2.20 mW
     - 13.07 dB
     - 1.69 dB
     - -8.0 dBm
     - -1.9 dBm
   * - 4 (default)
     - 2.74 mW
     - 13.34 dB
     - 1.67 dB
     - -8.2 dBm
     - -1.5 dBm
   * - 7
     - 3.22 mW
     - 13.49 dB
     - 1.66 dB
     - -8.3 dBm
     - -0.7 dBm

Every locked row of those benches holds at every code and at every corner, so
the low-power mode is code 0, with 2.20 mW at tt, 20% less than the default.
Its worst corner is slow_hot, with S21 of 12.10 dB, NF of 2.09 dB and an input
1 dB point of -12.6 dBm. The codes above the default raise S21 by about
0.05 dB a code and IIP3 by 0.8 dB from code 4 to code 7, while the input 1 dB
point falls by 0.1 dB, because the collector's swing into the tank sets the
compression. They serve to trim out a low IREF. The function bench, the wake
bench and the mismatch rows were not run at every code in the modes run. The
wake rows hold at codes 0 and 7 in the sign-off run.

.. image:: plots/modes.png

The model's figures for every code come from the same run, at tt. Its output
at each code's own input 1 dB point is within 0.06 to 0.17 dB of the
transistors' at every code.

Production trim
~~~~~~~~~~~~~~~

The same steps trim out the chip's IREF error. Measure the chip's reference
current at test (or Q1's current through the VCC pin at code 4, against
2.046 mA at tt) and program the code that the table gives:

.. list-table::
   :header-rows: 1

   * - IREF error
     - Code
   * - below -12.8%
     - 7
   * - -12.8 to -7.9%
     - 6
   * - -7.9 to -2.7%
     - 5
   * - -2.7 to +2.8%
     - 4
   * - +2.8 to +8.7%
     - 3
   * - +8.7 to +15.0%
     - 2
   * - +15.0 to +21.6%
     - 1
   * - above +21.6%
     - 0

The bounds lie halfway between the codes' currents on a log scale, from the
tt currents of the datasheet run. Q1's current is not a fixed multiple of
IREF, because each counted unit draws a current that its ballast sets, so Q1
rises faster than IREF at the lower codes. The bounds assume a fixed
multiple, so the table's code leaves Q1's current above the default by more
than half a step at positive IREF errors, increasingly towards +29% (scratch
runs on the extracted core at tt). The trim does not remove the process's own
spread of -0.8 to +3.3% at the default code.

Wake at other codes
~~~~~~~~~~~~~~~~~~~

The code is loaded from trim one clock edge before pd falls, so the analog
wakes at the code that the logic reads. The wake bench runs the IP at codes 0
and 7 at every corner. The slowest wake is code 0 at slow_cold, where the tone
settles 104.1 ns after pd falls and rdy follows 83.4 ns later, against 96.9 ns
at the default code, so WAKE_CYCLES covers every code. The VCC current's peak
during the precharge is at most 1.078 times its settled value, at code 7 at
fast_cold, against 1.5 in the row (datasheet run).

Source point
------------

The source reflection at Q1's base is placed on the stage's own optimum,
Gamma_S = Gamma_opt = 0.643 at 14.6 degrees (Zs = 173.5 + j95.8 ohm). The
design run (``make design`` on the core with the bias code hung from F, commit
ccdb74f) simulates the stage two-port at B on the extracted core, draws its
noise, available-gain and stability circles, takes candidates on ten noise
circles from NFmin + 0.01 dB to NFmin + 0.4 dB at five available-gain levels
each, where they meet the gain circles, and cascades the input network (Lg at
Q = 10 with Cblk and Csh) with the stage to get NF, S11 and G_T at RFIN. It
keeps the 88 candidates whose S11 at RFIN is at or under -7 dB at tt, and
simulates the whole amplifier for each at tt, slow_hot and fast_cold. The
cascade agreed with the simulation to 0.009 dB of NF and 0.22 dB of S11 over
every candidate at tt, as the design run prints them. The chosen point has the
lowest worst-case NF of the 9 candidates with S11 at most -10 dB at the three
corners and S21 at least 12.5 dB at slow_hot. Lg of 7.265 nH, Cblk of
5.85 pF and Csh of 303 fF place it. The lower RB of the bias form with the
units on F loads B more, which moves the optimum and the match, and costs
about 0.13 dB of NF at slow_hot against the core before it.

The chart shows the base-plane circles at tt and the RFIN noise figure of
every candidate from the cascade. The lowest RFIN noise figure over the whole
source plane is 1.42 dB at tt, which the input network's Q of 10 sets, but
there S11 at RFIN is only -5.7 dB. The chosen point reads 1.64 dB by the
cascade at 2.44 GHz at tt.

.. image:: source_point.png

The chosen point meets its own -10 dB S11 target with 1.2 dB to spare, at
2.400 GHz at fast_cold. Its neighbours trade as follows (design run on the
extracted core, NF and S11 worst over tt, slow_hot and fast_cold):

.. list-table::
   :header-rows: 1

   * - Candidate
     - Lg
     - NF
     - S11
     - S21 at slow_hot
     - Against the rule
   * - chosen, Gamma_opt
     - 7.27 nH
     - 2.05 dB
     - -11.2 dB
     - 12.53 dB
     - meets
   * - NFmin + 0.01 dB circle, top of the gain range
     - 7.97 nH
     - 2.14 dB
     - -11.4 dB
     - 12.67 dB
     - meets
   * - NFmin + 0.01 dB circle, nearest gain level
     - 8.25 nH
     - 2.19 dB
     - -14.2 dB
     - 12.54 dB
     - meets
   * - NFmin + 0.01 dB circle, one level down
     - 8.19 nH
     - 2.19 dB
     - -15.3 dB
     - 12.46 dB
     - misses S21 at slow_hot
   * - lowest NF of all candidates
     - 4.96 nH
     - 1.83 dB
     - -6.0 dB
     - 12.19 dB
     - misses S11 and S21

The design run's own figures are in its output (``make design``), which
printed every candidate beside its cascade.

Small-signal performance
------------------------

S21 is read at 2.44 GHz, S11 and NF are the worst over 2.400 to 2.4835 GHz,
and K is the least from 0.1 to 10 GHz (datasheet run, table `Small signal per corner`).
The band is shaded in the plot.

.. image:: plots/sparameters.png

.. image:: plots/nf_band.png

Large-signal performance
------------------------

The p1db bench steps a 2.44 GHz tone through 14 levels from -36 dBm and reads
the output power and the collector peak at each (datasheet run, table
`Large signal per corner`). The levels are 1.5 dB apart from -14.5 to
-2 dBm, because the gain falls slowly and then steeply as the collector
saturates, and 3 dB steps put the 1 dB point up to 0.8 dB early. The dashed
curves are the model's law at the parameters fitted at the same corner.

.. image:: plots/pout_pin.png

.. image:: plots/collector_peak.png

IIP3 comes from two tones at 2.44 and 2.45 GHz at three levels, -36, -31 and
-26 dBm a tone, fitted on the 3:1 part of the IM3 curve. At tt the IM3 slope
over the three levels is 3.006 (datasheet run), and IIP3 is -1.5 dBm. The table
gives IIP3 at the other corners too, but only the slope at tt is held to 2.7 to
3.3, so read the other corners as estimates.

Generated tables
----------------

.. include:: datasheet_tables.rst

Model
-----

model/cahow_ip.sv models the whole IP for chip simulation: the real
rtl/cahow_ctrl.sv beside model/cahow_lna.sv, a complex-baseband model of the
amplifier, so the model's rdy is the logic's own. Waves are complex envelopes
in peak volts on 50 ohm, so a wave of amplitude a carries a^2/100 W. On each
rising edge of sample_clk the amplifier model adds the input noise of its NF
over SAMPLE_RATE_HZ, compresses the amplitude by a cubic law a(1 - C3 a^2)
that holds its peak above a = 1/sqrt(3 C3), and applies the gain and phase.

Its output is zero while pd is high, and from pd falling until the fitted wake
time of the code, then it follows the law. The code is the one on t when pd
falls, and its figures come from model/cahow_lna_codes.svh, which
``make modes`` generates from the model bench at every code at tt. A change of
t while pd is low keeps the figures of the wake and is reported as an error,
because the pins forbid it. An unknown pd, or an unknown t when pd falls,
gives NaN.

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Description
   * - clk, rst_n, en, trim, rdy
     - as cahow_ctrl's ports
   * - sample_clk
     - sample clock, output registered on its rising edge
   * - rfin_i, rfin_q
     - input wave, real and imaginary parts, peak V on 50 ohm
   * - rfout_i, rfout_q
     - output wave, real and imaginary parts, peak V on 50 ohm
   * - GAIN_DB, PHASE_DEG, NF_DB, C3, WAKE_NS
     - the default code's figures at another corner, in place of the table's
       tt figures. With any of them set, a wake at another code gives NaN,
       because the table holds tt only.
   * - SAMPLE_RATE_HZ
     - rate of sample_clk, 200 MHz by default, which sets the noise bandwidth
   * - SEED
     - seed of the noise

For the default code at another corner, take the parameters from the table
`Model parameters per corner`. The model bench fits them to the extracted core
at each corner: S21 and NF from small-signal decks at 2.44 GHz, C3 from the
stepped levels below 1 dB of compression, and the wake time from a deck in
which PD falls with two cycles of precharge. It then runs the model in Icarus
at the transistors' input 1 dB point, and the output power there is within
0.13 to 0.35 dB of the transistors (table `Model error per corner`). The law is fitted below the 1 dB point and holds
its peak beyond it, so above about 3 dB of compression the model's output
power departs from the transistors' by up to about 3 dB, below them at
slow_hot and above them at fast_cold (plot above, datasheet run). Do
not use the model for blocking or saturation studies beyond that point. It has
no frequency response, no reverse transmission and no supply dependence.

Supply network
--------------

The stability and gain rows hold over the chip's supply network ahead of VCC:
0 and 2 nH in series with 0.3 ohm, with 0, 20 and 100 pF at the pin (sparam
bench, every corner, datasheet run). Over that sweep the least K is 1.129
(slow_cold, 2 nH, 20 pF), the greatest \|Delta\| 0.972 (slow_cold) and the
least S21 12.53 dB (slow_hot, 2 nH, 100 pF). With 2 nH and no pin
capacitance, the input 1 dB point is -12.3 dBm at slow_hot (p1db bench,
datasheet run).

The bypass is 50 pF so that a 100 pF pin behind 2 nH cannot ring against it
with more than about 14 ohm at VT (schematic estimate). A smaller bypass buys
stability margin at the cost of that peak and of gain. On the schematic with
estimated wire loads, with C1 and C2 solved again for each size, the least K
at slow_hot was 1.031 with 50 pF, 1.058 with 36 pF, 1.084 with 29 pF and 1.130
with 21 pF, while S21 at slow_hot fell from 12.70 to 12.53 dB and the peak at
VT rose from 14 to about 33 ohm (sparam bench, made while the bypass was sized,
not kept).

Inductors
---------

The inductors bench reads each model in place at 2.44 GHz: Q is 10.00 for Lg,
Le and Ld, and the DC resistances are 2.78, 0.77 and 1.38 ohm at the nominal
quarter of the loss (inductors bench, sign-off run). RE2 of 8.33 ohm is 11
times Le's nominal, so the emitter drops of Q1 and Q2 match at every code. At
the default code the ratio of Q1's current to IREF is 10.27 at tt, because the
three counted units draw part of IREF and RB2/RB of 16 lifts Q1 over 11 times
Q2. Over a tenth to a half of the loss, that ratio at tt moves from 10.53 to
9.88, and every bias row still holds (datasheet run).

Area
----

The core is 70,635 um2, and the bypass's seven 7.15 pF units take about
33,000 um2 of it (``signoff run signoff/cahow_core.toml`` at commit
d0f4e72). The power-down devices and the bias code fit inside the outline
that the core had without them: the code's seven units sit in a matched row
of their own, centred under the replica Q2 in Q1's pitch and orientation and
ordered T2 T2 T1 T0 T1 T2 T2, so that each group's centroid lies under Q2,
with each ballast below its unit. The core passes the kit's DRC with no error
and matches LVS (same run). Every N+ area lies within 4.15 um of a substrate tie, and
no wide-metal gap is under its rule
(``layout/rules.py``, same run).

.. image:: cahow_core.png
