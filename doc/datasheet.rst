cahow-front datasheet
=====================

cahow-front is a single-stage 2.44 GHz low-noise amplifier on IHP SG13G2. Q1,
22 unit npn13G2 devices with 2 nH of emitter degeneration, drives a 3.6 nH tank
whose capacitive tap matches the 50 ohm output. A two-unit replica sets Q1's
current to 11 times IREF. Every figure on this page comes from the schematic
with estimated wire loads, because the core is not drawn yet. The inductors are
lumped models with a Q of 10 at 2.44 GHz.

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

Bias
----

Q1's collector current and the supply power come from the bias bench, a
transient from a supply ramp with IREF fed from a PMOS mirror
(``signoff sim signoff/cahow.toml bias --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - I(Q1)
     - I(Q1)/IREF
     - Supply power
     - VCC - V(IREF)
     - Off current
   * - tt
     - 2.19 mA
     - 11.00
     - 2.87 mW
     - 0.389 V
     - 0.003 uA
   * - slow_hot
     - 2.12 mA
     - 10.72
     - 2.50 mW
     - 0.295 V
     - 0.32 uA
   * - fast_cold
     - 2.24 mA
     - 11.17
     - 3.22 mW
     - 0.480 V
     - 0.00003 uA
   * - slow_cold
     - 2.14 mA
     - 10.95
     - 2.52 mW
     - 0.208 V
     - 0.002 uA

The supply power includes the reference current. Over 300 fixed-seed mismatch
samples at tt (``make mismatch``) it has a mean of 2.87 mW and a sigma of
0.116 mW, so the mean plus 2.5 sigma is 3.16 mW, and the largest sample is
3.30 mW. The mirror ratio has a sigma of 0.49 over those samples.

Source point
------------

The source reflection at Q1's base is placed on the stage's noise optimum,
Gamma_S = 0.687 at 7.6 degrees (Zs = 240 + j83 ohm). There the base-plane
noise figure is NFmin, 0.61 dB, and the available gain is 14.7 dB, against a
maximum of 15.8 dB. The chart shows the stage's noise circles, available-gain
circles and stability circles at 2.44 GHz at tt, with the candidates that the
design run simulated (``python3 design/select_source.py``). Points on the
NFmin + 0.3 dB circle had S11 of -3 to -7.7 dB at RFIN at slow_hot or
fast_cold, so only the optimum met the -10 dB target there. Lg of 8.21 nH,
Cblk of 5.18 pF and Csh of 346 fF place the point. The tank loads the collector
with 120.5 ohm at a loaded Q of 2.18.

.. image:: source_point.png

Performance
-----------

From the sparam, noise, p1db and function benches at each corner
(``signoff sim signoff/cahow.toml BENCH --corner CORNER``). NF and S11 are the
worst over 2.400 to 2.4835 GHz, K is the least from 0.1 to 10 GHz, and the
function gain is the transducer gain of a -40 dBm tone after power-up.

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
     - 13.67 dB
     - -19.6 dB
     - 1.62 dB
     - 1.205
     - -11.1 dBm
     - 1.88 V
     - 13.65 dB
   * - slow_hot
     - 12.76 dB
     - -16.0 dB
     - 2.02 dB
     - 1.237
     - -14.3 dBm
     - 1.49 V
     - 12.74 dB
   * - fast_cold
     - 14.24 dB
     - -13.2 dB
     - 1.37 dB
     - 1.177
     - -7.9 dBm
     - 2.41 V
     - 14.23 dB
   * - slow_cold
     - 13.29 dB
     - -17.8 dB
     - 1.39 dB
     - 1.215
     - -13.5 dBm
     - 1.56 V
     - 13.26 dB

IIP3 at tt is -2.1 dBm, from two tones of -32 dBm at 2.44 and 2.45 GHz (iip3
bench). Note that the collector swings above the 1.6 V that the kit's card
gives as vce_max when the input nears its 1 dB point at the fast and typical
corners. The compression levels are 3 dB apart near the 1 dB point, so the
input P1dB is read to about 0.5 dB.

Area
----

The core is not drawn yet, so no area is given.
