Wake surge at code 7 with the code's units on F
===============================================

With the code's units on F and RB at 3.26 kohm (commit ccdb74f), the wake
bench at fast_cold and code 7 reads a peak VCC current of 1.805 times its
settled value, against the wake_surge_code row's 1.5 and the step's target of
1.3. Code 0 reads 1.037 and code 4 1.186 at the same corner. While PD is high
the IREF pin floats up to VCC and Cdec charges with it. When PD falls, F
follows IREF through Msw, and B follows F through RB and the precharge bypass
Mpre within the first 20 ns, faster than before because RB fell from 5.3 to
3.26 kohm. At code 0 the seven counted units drain Cdec at once from F. At
code 7 no unit is counted, and only Q2 drains it, once B2 has charged through
RB2, while Cff pulls B2 down as IREF falls. Q1's current peaked at 4.3 mA
against 2.37 mA settled.

Every attempt below is a copy of the project at ccdb74f with one change,
drawn and extracted, and run with ``signoff sim signoff/cahow.toml wake
--corner fast_cold --at code=7`` (the bias bench where the loop may move).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - wake_surge, fast_cold, code 7
     - Side effect
   * - 1
     - Cdec from 2.4 to 1.2 pF (w = l = 28.28 um)
     - 1.630
     - None looked for, since the surge misses
   * - 2
     - Cff from 150 to 75 fF (w = l = 7.07 um)
     - 1.001
     - The replica loop overshoots 7.66% at fast_cold, code 0, 210 uA (bias
       bench), over the step's 7% target, and the wake at slow_cold, code 0
       takes 113.5 ns
   * - 3
     - Mpre from w = 0.3 um, l = 0.13 um to w = 0.15 um, l = 0.26 um, a
       quarter of the W/L
     - 1.004
     - The wake at slow_cold, code 0 takes 112.7 ns (93.4 ns before) with
       74.8 ns of rdy margin; the loop does not move, because Mpre is off
       once PRE falls

Attempt 3's device could not be drawn beside Msw, because its narrow source
left a Metal1 stub under the kit's minimum area and spacing, so the built
bypass keeps w = 0.3 um and takes l = 0.52 um for the same W/L.

With the built bypass the wake bench reads a peak of at most 1.077 (fast_cold,
code 7) over the four corners and codes 0, 4 and 7, the wake takes at most
104.1 ns (slow_cold, code 0) and rdy rises at least 83.4 ns after the tone has
settled (extracted core).
