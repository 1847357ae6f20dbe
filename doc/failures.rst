Design failures
===============

Each failure met while the first cut was designed, with its cause and its fix.
Figures come from the schematic with estimated wire loads. Each comes from the
bench named in its entry, run with ``signoff sim`` at the corner named and with
the block as the entry describes it before the fix. Those earlier runs are not
kept in the project. The figures after each fix are those of the bias, noise,
sparam and function benches and of the design run at the last commit.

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
