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
of the ``make crossings`` command, with eight ngspice runs at once in place of
two, at commit a2f5dec. The S-parameter figures come from the sparam bench, NF
from the noise bench, and the rest from the bias bench, each in the run of its
crossing.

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
     - 13.39
     - 13.41
     - 13.77
     - 13.20
   * - S11 over the band (dB)
     - at most -7
     - -10.36
     - -18.01
     - -13.95
     - -13.47
   * - least K, 0.1 to 10 GHz
     - above 1
     - 1.097
     - 1.090
     - 1.062
     - 1.123
   * - greatest \|Delta\|
     - below 1
     - 0.974
     - 0.977
     - 0.982
     - 0.969
   * - NF over the band (dB)
     - at most 3.5
     - 1.90
     - 1.33
     - 1.46
     - 1.69
   * - supply power (mW)
     - at most 3.6 at tt
     - 2.33
     - 3.27
     - 2.76
     - 2.81
   * - Q1 current (mA)
     - 1.961 to 2.211 at the sign-off corners
     - 1.904
     - 2.240
     - 2.059
     - 2.097
   * - collector DC (V)
     - at most 1.6
     - 1.059
     - 1.292
     - 1.175
     - 1.177
   * - IREF headroom (V)
     - at least 0.2
     - 0.352
     - 0.450
     - 0.407
     - 0.380
   * - least and greatest code step (%)
     - 4 to 8 at the sign-off corners
     - 7.57 to 8.20
     - 4.92 to 5.39
     - 5.78 to 6.36
     - 6.53 to 7.17
   * - supply power at code 7 (mW)
     - at most 3.6 at tt
     - 2.89
     - 3.78
     - 3.26
     - 3.40

Over the supply networks (0 and 2 nH with 0, 20 and 100 pF at the pin), the
least K is 1.114 at fast_hot_low, 1.104 at slow_cold_high, 1.078 at
rc_slow_hbt_fast and 1.135 at rc_fast_hbt_slow, and S21 stays at 13.17 dB or
more. Over the IREF tolerance, S21 stays at 13.14 dB or more and NF at
1.91 dB or less. The supply power at the default code peaks at 3.44 mW at
slow_cold_high with 210 uA, and at 3.33 mW there with the inductors' DC
resistance at a tenth of their loss. IREF headroom stays at 0.34 V or more at
every code and both ends of the IREF tolerance.

Every locked row of the three benches holds at every crossing. Three rows of the bias code, which
the project sets for the sign-off corners, are missed at the crossings:

* The default current moves from -8.7% (fast_hot_low, 1.904 mA) to +7.4%
  (slow_cold_high) of its tt figure, outside the 6% that
  default_current_corners holds at the sign-off corners.
* The step from code 0 to 1 is 8.20% at fast_hot_low, and two more steps
  there exceed 8%. The code stays monotonic at every crossing.
* Code 7 draws 3.78 mW at slow_cold_high (1.32 V), where the specification
  sets no power limit, because it sets supply power at tt.

No block was mended for them and no crossing was added to the sign-off rows.
The datasheet gives the first two as limits of the bias code at these
crossings. The least K of all, 1.062 at rc_slow_hbt_fast, is the thinnest
margin at the crossings, below slow_cold's 1.078 at the sign-off corners.

An earlier run of the crossings, on the schematic with estimated wire loads
and the source point chosen before the core was drawn, also met every row. Its
least K was 1.023 at rc_slow_hbt_fast near 1.17 GHz. A run at commit b8e9e78,
before the bias code, met every row with a least K of 1.079.
