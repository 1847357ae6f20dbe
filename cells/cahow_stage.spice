* cahow gain stage

.subckt cahow_stage C B E GND
* Q1 is written as unit instances because m= would give every unit one shared
* mismatch draw. 22 units in parallel give rb + re near 6 ohm and Cbc near 40 fF.
XQ1a C B E GND npn13G2 Nx=1  $ unit 1 of 22, 0.1 mA
XQ1b C B E GND npn13G2 Nx=1  $ unit 2 of 22, 0.1 mA
XQ1c C B E GND npn13G2 Nx=1  $ unit 3 of 22, 0.1 mA
XQ1d C B E GND npn13G2 Nx=1  $ unit 4 of 22, 0.1 mA
XQ1e C B E GND npn13G2 Nx=1  $ unit 5 of 22, 0.1 mA
XQ1f C B E GND npn13G2 Nx=1  $ unit 6 of 22, 0.1 mA
XQ1g C B E GND npn13G2 Nx=1  $ unit 7 of 22, 0.1 mA
XQ1h C B E GND npn13G2 Nx=1  $ unit 8 of 22, 0.1 mA
XQ1i C B E GND npn13G2 Nx=1  $ unit 9 of 22, 0.1 mA
XQ1j C B E GND npn13G2 Nx=1  $ unit 10 of 22, 0.1 mA
XQ1k C B E GND npn13G2 Nx=1  $ unit 11 of 22, 0.1 mA
XQ1l C B E GND npn13G2 Nx=1  $ unit 12 of 22, 0.1 mA
XQ1m C B E GND npn13G2 Nx=1  $ unit 13 of 22, 0.1 mA
XQ1n C B E GND npn13G2 Nx=1  $ unit 14 of 22, 0.1 mA
XQ1o C B E GND npn13G2 Nx=1  $ unit 15 of 22, 0.1 mA
XQ1p C B E GND npn13G2 Nx=1  $ unit 16 of 22, 0.1 mA
XQ1q C B E GND npn13G2 Nx=1  $ unit 17 of 22, 0.1 mA
XQ1r C B E GND npn13G2 Nx=1  $ unit 18 of 22, 0.1 mA
XQ1s C B E GND npn13G2 Nx=1  $ unit 19 of 22, 0.1 mA
XQ1t C B E GND npn13G2 Nx=1  $ unit 20 of 22, 0.1 mA
XQ1u C B E GND npn13G2 Nx=1  $ unit 21 of 22, 0.1 mA
XQ1v C B E GND npn13G2 Nx=1  $ unit 22 of 22, 0.1 mA

* The wiring comes from the drawn core's extraction. Each fF from B to C costs about
* 0.1 dB of S21 at slow_hot through Miller feedback, so the base and collector buses
* run side by side and never cross.
.ends cahow_stage
