cahow-front datasheet
=====================

cahow-front is a single-stage 2.44 GHz low-noise amplifier on IHP SG13G2. Q1,
22 unit npn13G2 devices with 2 nH of emitter degeneration, drives a 3.6 nH tank
whose capacitive tap matches the 50 ohm output. A two-unit replica sets Q1's
current to 11 times IREF. The tank returns to its own supply node VT, which a
50 pF bypass holds at RF ground and a 10 ohm rppd feeds from VCC. The inductors
sit outside the drawn core and are lumped models with a Q of 10 at 2.44 GHz.

Unless a figure says otherwise, it comes from the extracted core between the
lumped inductors, with VCC fed through the nominal chip supply network (1 nH,
0.3 ohm, 20 pF at the pin) and IREF from a PMOS mirror. The figures were made by
one ``signoff run signoff/cahow.toml`` at commit b685948, and each names its
bench. You can rerun one with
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
   * - EN
     - high amplifies, low turns Q1 and Q2 off
   * - Source and load
     - 50 ohm
   * - Chip supply network ahead of VCC
     - up to 2 nH with 0.3 ohm, and 0 to 100 pF at the pin
   * - Inductors (off-core)
     - Lg 7.2 nH, Le 2.0 nH, Ld 3.6 nH, each with a Q of at least 10 at
       2.44 GHz and a DC resistance from a tenth to a half of its 2.44 GHz
       loss

Bias
----

Q1's collector current and the supply power come from the bias bench, a
transient from a supply ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - I(Q1)
     - I(Q1)/IREF
     - Supply power
     - VCC - V(IREF)
     - Collector DC
   * - tt
     - 2.19 mA
     - 11.00
     - 2.87 mW
     - 0.394 V
     - 1.17 V
   * - slow_hot
     - 2.11 mA
     - 10.66
     - 
     - 0.299 V
     - 1.05 V
   * - fast_cold
     - 2.27 mA
     - 11.33
     - 
     - 0.484 V
     - 1.29 V
   * - slow_cold
     - 2.12 mA
     - 10.85
     - 
     - 0.213 V
     - 1.05 V

The supply power includes the reference current, and the specification sets
it at tt only. With IREF at 210 uA it is 3.01 mW, and with the inductors' DC
resistance at a tenth of their loss it is 2.93 mW, because the mirror ratio
rises to 11.25 when Le's resistance falls below the nominal that RE2 follows.

Over 300 fixed-seed mismatch samples of the bias at tt (``make mismatch``), the
supply power has a mean of 2.87 mW and a sigma of 0.127 mW, so the mean plus
2.5 sigma is 3.19 mW, and the largest sample is 3.29 mW. The mirror ratio has a
mean of 11.03 and a sigma of 0.53. The kit gives every npn13G2 instance a 10%
area sigma, which the two-unit replica averages only in part.

Off state
---------

With EN low, Mpd pulls BIAS low and Q1 and Q2 carry at most 0.32 uA (slow_hot,
IREF 210 uA). The IP still sinks the whole IREF through Mpd,
210.0 to 212.9 uA over the corners, so the chip must gate IREF for a true
power-down. The VCC pin then draws at most 0.30 uA (slow_hot).

Source point
------------

The source reflection at Q1's base is placed on the stage's NFmin + 0.01 dB
noise circle, at Gamma_S = 0.640 at 15.8 degrees (Zs = 166 + j98 ohm). The
design run (``make design``) simulates the stage two-port at B on the extracted
core, draws its noise, available-gain and stability circles, takes 85
candidates on nine noise circles where they meet the gain circles, and
cascades the input network (Lg at Q = 10 with Cblk and Csh) with the stage to
get NF, S11 and G_T at RFIN. It then simulates the whole amplifier for each
candidate at tt, slow_hot and fast_cold. The cascade agreed with the
simulation to 0.009 dB of NF and 0.17 dB of S11 over every candidate at tt.
The chosen point has the lowest worst-case NF of the 13 candidates with S11 at
most -10 dB at the three corners and S21 at least 12.5 dB at slow_hot. Lg of
7.20 nH, Cblk of 5.90 pF and Csh of 293 fF place it.

The chart shows the base-plane circles at tt and the RFIN noise figure of
every candidate from the cascade. The lowest RFIN noise figure over the whole
source plane is 1.35 dB, which the input network's Q of 10 sets, but there S11
at RFIN is only -5.9 dB. The chosen point reads 1.52 dB by the cascade.

.. image:: source_point.png

The chosen point meets its own -10 dB S11 target only just, at 2.400 GHz at
fast_cold. Its neighbours trade as follows (design run on the extracted core,
NF and S11 worst over tt, slow_hot and fast_cold):

.. list-table::
   :header-rows: 1

   * - Candidate
     - Lg
     - NF
     - S11
     - S21 at slow_hot
     - Against the rule
   * - chosen, NFmin + 0.01 dB circle
     - 7.20 nH
     - 1.92 dB
     - -10.0 dB
     - 12.73 dB
     - meets
   * - same circle, one step up in gain
     - 7.39 nH
     - 1.94 dB
     - -9.9 dB
     - 12.80 dB
     - misses S11 at fast_cold
   * - same circle, one step down in gain
     - 7.14 nH
     - 1.92 dB
     - -10.7 dB
     - 12.64 dB
     - meets
   * - NFmin + 0.02 dB circle, nearest point
     - 6.82 nH
     - 1.88 dB
     - -8.9 dB
     - 12.73 dB
     - misses S11 at fast_cold
   * - lowest NF of all candidates
     - 5.17 nH
     - 1.77 dB
     - -6.4 dB
     - 12.31 dB
     - misses S11 and S21

The design run's own figures are in its output (``make design``), which
printed every candidate beside its cascade.

Performance
-----------

From the sparam, noise, p1db and function benches. NF and S11 are the worst
over 2.400 to 2.4835 GHz, K is the least from 0.1 to 10 GHz, and the function
gain is the transducer gain of a -40 dBm tone after power-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21
     - S11
     - NF
     - K
     - Input P1dB
     - Collector peak at P1dB
     - Function gain
   * - tt
     - 13.55 dB
     - -13.7 dB
     - 1.54 dB
     - 1.100
     - -10.0 dBm
     - 1.92 V
     - 13.52 dB
   * - slow_hot
     - 12.73 dB
     - -18.6 dB
     - 1.92 dB
     - 1.084
     - -13.9 dBm
     - 1.48 V
     - 12.71 dB
   * - fast_cold
     - 14.02 dB
     - -10.0 dB
     - 1.29 dB
     - 1.138
     - -7.7 dBm
     - 2.34 V
     - 14.01 dB
   * - slow_cold
     - 13.30 dB
     - -18.1 dB
     - 1.32 dB
     - 1.080
     - -12.4 dBm
     - 1.59 V
     - 13.25 dB

IIP3 at tt is +2.5 dBm, from one level of two tones of -32 dBm at 2.44 and
2.45 GHz (iip3 bench). A single level is not a reliable intercept for this
stage, and the three-level measurement is not built yet. Note that the
collector swings above the 1.6 V that the kit's card gives as vce_max when the
input nears its 1 dB point at the fast and typical corners. The compression
levels are 3 dB apart near the 1 dB point, so the input P1dB is read to about
0.5 dB.

Supply network
--------------

The stability and gain rows hold over the chip's supply network ahead of VCC:
0 and 2 nH in series with 0.3 ohm, with 0, 20 and 100 pF at the pin (sparam
bench, every corner). Over that sweep the least K is 1.094 (slow_cold, 2 nH,
20 pF), the greatest \|Delta\| 0.977 and the least S21 12.73 dB (slow_hot).
With 2 nH and no pin capacitance, the input 1 dB point is -13.9 dBm at
slow_hot (p1db bench).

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
Le and Ld, and the DC resistances are 2.76, 0.77 and 1.38 ohm at the nominal
quarter of the loss. RE2 of 8.33 ohm is 11 times Le's nominal, so the ratio is
11.00 at tt. Over a tenth to a half of the loss, the ratio at tt moves from
11.25 to 10.61, and every bias row still holds.

Area
----

The core is 226.7 um wide and 311.9 um high, 70,703 um2, and the bypass's
seven 7.15 pF units take about 33,000 um2 of it (``layout/plot_core.py`` on
the core drawn by ``make layout``). It passes the kit's DRC with no error and
matches LVS (``signoff run signoff/cahow_core.toml``). Every N+ area lies
within 4.2 um of a substrate tie, and no wide-metal gap is under its rule
(``layout/rules.py``).

.. image:: cahow_core.png
