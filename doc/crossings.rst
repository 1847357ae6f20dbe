Crossings
=========

The amplifier is signed off at four corners: tt, slow_hot, fast_cold and
slow_cold. The specification's ranges also allow corners where process,
supply, temperature and the passives meet in less usual ways. These crossings
are run once, outside CI, before the corners count as closed.

You run them with ``make crossings``. It runs the bias, sparam and noise
benches at the four crossings below, with every row of the sign-off
configuration that those benches feed, including the IREF, supply-network and
inductor DC-resistance sweeps. The crossings are corners of
``benches/crossings.toml``, which includes ``signoff/cahow.toml`` and adds
them. It stays out of ``signoff/`` because CI runs every configuration there.
Each run's deck and log are left in ``build/crossings/spec/BENCH/CORNER``.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors and capacitors
     - HBT
     - VCC
     - Temperature
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.08 V
     - 85 C
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - 1.32 V
     - -20 C
   * - rc_slow_hbt_fast
     - tt
     - wcs
     - bcs
     - 1.2 V
     - 27 C
   * - rc_fast_hbt_slow
     - tt
     - bcs
     - wcs
     - 1.2 V
     - 27 C

Slow and cold at 1.08 V is the sign-off corner slow_cold, so it is not
repeated here.

Results
-------

Every figure is from the extracted core, with IREF at 200 uA, the nominal
supply network (1 nH, 0.3 ohm and 20 pF at the VCC pin), the nominal
inductor DC resistance and the default bias code 4. They were made by one run
of the ``make crossings`` command at commit d0f4e72, on the bias cell with the
code's units hung from F. The S-parameter figures come from the sparam bench,
NF from the noise bench, and the rest from the bias bench, each in the run of
its crossing.

.. list-table:: Figures at each crossing (extracted)
   :header-rows: 1

   * - Figure
     - Limit
     - fast_hot_low
     - slow_cold_high
     - rc_slow_hbt_fast
     - rc_fast_hbt_slow
   * - S21 at 2.44 GHz (dB)
     - at least 11
     - 13.18
     - 13.26
     - 13.61
     - 12.96
   * - S11 over the band (dB)
     - at most -7
     - -11.57
     - -19.89
     - -15.19
     - -14.87
   * - least K, 0.1 to 10 GHz
     - above 1
     - 1.181
     - 1.127
     - 1.116
     - 1.177
   * - greatest \|Delta\|
     - below 1
     - 0.964
     - 0.971
     - 0.975
     - 0.960
   * - NF over the band (dB)
     - at most 3.5
     - 2.08
     - 1.41
     - 1.56
     - 1.84
   * - supply power (mW)
     - at most 3.6 at tt
     - 2.33
     - 3.21
     - 2.76
     - 2.70
   * - Q1 current (mA)
     - 1.961 to 2.169 at the sign-off corners
     - 1.913
     - 2.196
     - 2.063
     - 2.007
   * - collector DC (V)
     - at most 1.6
     - 1.059
     - 1.293
     - 1.174
     - 1.178
   * - IREF headroom (V)
     - at least 0.2
     - 0.355
     - 0.460
     - 0.411
     - 0.389
   * - least and greatest code step (%)
     - 4 to 8 at the sign-off corners
     - 6.18 to 6.55
     - 5.18 to 5.25
     - 4.97 to 5.24
     - 6.32 to 6.42
   * - supply power at code 7 (mW)
     - at most 3.6 at tt
     - 2.78
     - 3.72
     - 3.18
     - 3.23

Over the supply networks (0 and 2 nH with 0, 20 and 100 pF at the pin), the
least K is 1.188 at fast_hot_low, 1.140 at slow_cold_high, 1.132 at
rc_slow_hbt_fast and 1.184 at rc_fast_hbt_slow, and S21 stays at 12.94 dB or
more. Over the IREF tolerance, S21 stays at 12.90 dB or more and NF at
2.09 dB or less. The supply power at the default code peaks at 3.39 mW at
slow_cold_high with 210 uA, and at 3.28 mW there with the inductors' DC
resistance at a tenth of their loss. IREF headroom stays at 0.345 V or more
at every code and both ends of the IREF tolerance.

Every locked row of the three benches holds at every crossing. Two rows of the
bias code, which the project sets for the sign-off corners, are missed at the
crossings:

* The default current moves from -6.5% (fast_hot_low, 1.913 mA) to +7.4%
  (slow_cold_high, 2.196 mA) of its tt figure of 2.046 mA, outside the 6% that
  default_current_corners holds at the sign-off corners, and under the 2.0 mA
  of default_current at fast_hot_low.
* Code 7 draws 3.72 mW at slow_cold_high (1.32 V), where the specification
  sets no power limit, because it sets supply power at tt.

The steps stay within 4 to 8% at every crossing, where the cell with the units
on B2 reached 8.20% at fast_hot_low. No block was mended for the two misses
and no crossing was added to the sign-off rows. The datasheet gives them as
limits of the bias code at these crossings.

Earlier runs of the crossings: on the schematic with estimated wire loads and
the source point chosen before the core was drawn, every row was met with a
least K of 1.023 at rc_slow_hbt_fast. At commit b8e9e78, before the bias code,
every row was met with a least K of 1.079. At commit a2f5dec, with the code's
units on B2, every locked row was met, the default current moved by -8.7% to
+7.4%, three steps at fast_hot_low exceeded 8%, and code 7 drew 3.78 mW at
slow_cold_high.
