* cahow tank tap

.subckt cahow_tank C OUT VT VCC GND
* C1 and C2 tap the 50 ohm port up to 153 ohm, which with Ld's 557 ohm of loss gives
* Rtot = 120 ohm at C; together with Q1's own output capacitance they resonate Ld at 2.44 GHz
XC1 C OUT cap_cmim w=35.77u l=35.77u  $ 1.925 pF, series arm of the tap
XC2 OUT GND cap_cmim w=27.97u l=27.97u  $ 1.178 pF, shunt arm of the tap
XCout OUT GND cparasitic c=10f         $ run from the tap to the OUT pin

* tank supply node
* Ld returns to VT, which the bypass holds at RF ground, and Rf feeds VT from VCC.
* Rf damps any resonance of the chip's supply network with the bypass. It must not
* sit in series with the bypass, because that is the tank's RF return.
XRf VCC VT GND rppd w=20u l=0.5u  $ about 10 ohm, 25 mV at 2.4 mA
XCvt VT GND cap_cmim w=100u l=100u  $ about 15 pF, first guess
.ends cahow_tank
