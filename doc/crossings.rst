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
supply network (1 nH, 0.3 ohm and 20 pF at the VCC pin) and the nominal
inductor DC resistance. They were made by one ``make crossings`` at commit
b8e9e78. The S-parameter figures come from the sparam bench, NF from the noise
bench, and the rest from the bias bench, each in the run of its crossing.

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
     - 13.50
     - 13.39
     - 13.83
     - 13.18
   * - S11 over the band (dB)
     - at most -7
     - -10.44
     - -17.51
     - -13.70
     - -13.24
   * - least K, 0.1 to 10 GHz
     - above 1
     - 1.130
     - 1.092
     - 1.079
     - 1.135
   * - greatest \|Delta\|
     - below 1
     - 0.971
     - 0.976
     - 0.981
     - 0.967
   * - NF over the band (dB)
     - at most 3.5
     - 1.88
     - 1.32
     - 1.44
     - 1.69
   * - supply power (mW)
     - at most 3.6 at tt
     - 2.57
     - 3.17
     - 2.89
     - 2.82
   * - collector DC (V)
     - at most 1.6
     - 1.056
     - 1.292
     - 1.173
     - 1.176
   * - IREF headroom (V)
     - at least 0.2
     - 0.347
     - 0.452
     - 0.405
     - 0.381
   * - off current (uA)
     - at most 1
     - 0.0071
     - 0.0017
     - 0.0036
     - 0.0022

Over the supply networks (0 and 2 nH with 0, 20 and 100 pF at the pin), the
least K is 1.142 at fast_hot_low, 1.106 at slow_cold_high, 1.094 at
rc_slow_hbt_fast and 1.145 at rc_fast_hbt_slow, and S21 stays at 13.17 dB or
more. Over the IREF tolerance, S21 stays at 13.14 dB or more and NF at
1.89 dB or less. The supply power peaks at 3.33 mW at slow_cold_high with
210 uA, and at 3.24 mW there with the inductors' DC resistance at a tenth of
their loss.

Every row holds at every crossing, so no block was mended and no crossing was
added to the sign-off rows. The least K of all, 1.079 at rc_slow_hbt_fast, is
the thinnest margin at the crossings, as slow_cold's 1.080 is at the sign-off
corners.

An earlier run of the crossings, on the schematic with estimated wire loads
and the source point chosen before the core was drawn, also met every row. Its
least K was 1.023 at rc_slow_hbt_fast near 1.17 GHz.
