Default current with the code's units on F
==========================================

The code's units hang from F, the common top of RB and RB2, so that their base
current no longer rides on RB2 and costs no IREF headroom. That base current
also lifted Q1's base over Q2's and I(Q1) about 12% over 11 times I(Q2), so the
lift has to come from RB's side instead: V(B) - V(B2) = Ib2*RB2 - Ib1*RB, with
RB lowered against RB2. The units' emitters also sit Ib2*RB2 higher on F than
on B2, so their ballasts grow to keep the steps in 4 to 8%. The attempts below
chose RB, RB2 and the ballast.

Every attempt was a scratch copy of the bias cell, run as a DC operating point
at every code with an ideal 200 uA source at IREF (scratch deck, schematic,
which gives the same DC as the extracted core because the extraction adds
capacitance only). The ideal source reads up to 2.5% above the bias bench's
mirror-fed figure at slow_cold, where the chip's mirror nears its knee. None
of the missed attempts is built.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure that missed
     - Side effect
   * - 1
     - Units on F, RB one rhigh segment of l = 2.4 um, RB2 as built (11 of
       l = 3.5 um), ballasts as built (l = 19 um)
     - default current 1.945 mA at tt (2.0 to 2.4 mA asked)
     - Steps 8.96 to 9.80% at slow_hot, since the ballasts now carry Ib2*RB2
       more
   * - 2
     - RB l = 1.9 um, ballasts l = 25 um
     - default current 2.306 mA at slow_cold (at most 2.211 mA asked)
     - Steps up to 8.27% at slow_hot
   * - 3
     - RB and RB2 of one segment size, l = 2 um, RB one segment and RB2 19,
       ballasts l = 29 um
     - default current 2.318 mA at slow_cold
     - Steps 4.94 to 7.32% over the corners
   * - 4
     - As 3 with RB2 17 segments
     - default current 2.213 mA at slow_cold with the ideal source; about
       2.16 mA expected from the mirror
     - The row of 20 rhigh units (with the dummies) pushed Cff so far right
       that the layout script found no Q1 column for the clamps and the
       bypass (CannotDraw), so it was not drawn

The built form uses longer segments (l = 4.3 um, 6.5 kohm at tt), two of them
in parallel for RB and eight in series for RB2, with ballasts of l = 29 um.
The ideal-source run gives 2.038 to 2.167 mA at code 4 over the corners and
steps of 4.83 to 6.88%, and the row is two units shorter than the one it
replaces.
