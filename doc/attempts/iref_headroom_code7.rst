IREF headroom at code 7 with IREF at 210 uA
===========================================

At slow_cold (1.08 V, -20 C) with every code unit released (code 7) and the
chip's mirror asked for 210 uA, VCC - V(IREF) is 0.1996 V on the extracted
core, against 0.2 V. At 200 uA the same corner leaves 0.2023 V, and code 6 at
210 uA 0.2028 V. The loss against the core without the code (0.2115 V at code 4
and 200 uA) is the code units' base current on RB2 and the larger base current
of Q1 at the highest code, both of which pass the feed switch Msw.

Every attempt below was a scratch copy of the bias cell, run with
``signoff sim signoff/cahow.toml bias --schematic --corner slow_cold --at code=7
--at iref=210u`` at commit ea137f3 (the base case reads 0.19964 V there as on the
extracted core). None is built.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - VCC - V(IREF), code 7, 210 uA
     - Side effect
   * - 1
     - Cff from 150 fF to 660 fF (w = l = 21 um), for the seven more bases on
       B2
     - 0.1947 V
     - No DC effect was expected. Q1 read 2.99 mA instead of 2.63 mA in the
       bench's settled window, so the larger Cff slows the replica loop's
       settling, and the attempt was dropped.
   * - 2
     - Msw from 10 to 30 um
     - 0.2000 V
     - None seen at the default code.
   * - 3
     - Msw 30 um and the code's ballasts from l = 19u to 20u
     - 0.2003 V
     - Steps at slow_cold fall to 4.72% (code 6 to 7, 210 uA).

Attempt 3 meets the row with 0.3 mV to spare on the schematic, which the
drawn Msw and ballasts must keep. It needs Msw redrawn at three times its
width and the code row's ballasts lengthened, and it moves every figure of
the datasheet run, so it was left for the next change of the core.

How it was closed
-----------------

None of the attempts was built. The row was closed by removing the term
instead of trimming it. The code's units now hang from F, the common top of
RB and RB2, so their base current passes only Msw and no longer rides on RB2.
At slow_cold, code 7 and 210 uA that term was 8.7 mV, and RB2 also fell from
58.7 to 52.2 kohm at tt (eight segments of 6.5 kohm). The mirror's lift over
11 times I(Q2), which the units' base current on RB2 used to give, now comes
from RB, two of the same segments in parallel (doc/attempts/default_current_lift.rst
records how RB, RB2 and the ballasts were chosen). On the extracted core the
bias bench reads 0.2114 V at slow_cold, code 7 and 210 uA, the least over
every code, both IREF ends and the four corners, with the default current at
2.031 to 2.113 mA over the corners and the steps at 4.81 to 6.87%
(``signoff sim signoff/cahow.toml bias --corner C --at code=0,1,2,3,4,5,6,7
--at iref=190u,200u,210u`` at each corner, at commit ccdb74f).
