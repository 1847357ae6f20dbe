* cahow tank tap

.subckt cahow_tank C OUT GND
* C1 and C2 tap the 50 ohm port up to 153 ohm, which with Ld's 557 ohm of loss gives
* Rtot = 120 ohm at C; together with Q1's own output capacitance they resonate Ld at 2.44 GHz
XC1 C OUT cap_cmim w=35.77u l=35.77u  $ 1.925 pF, series arm of the tap
XC2 OUT GND cap_cmim w=27.97u l=27.97u  $ 1.178 pF, shunt arm of the tap
XCout OUT GND cparasitic c=10f         $ run from the tap to the OUT pin
.ends cahow_tank
