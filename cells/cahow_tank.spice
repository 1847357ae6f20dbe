* cahow tank tap

.subckt cahow_tank C OUT VT VCC GND
* C1 and C2 tap the 50 ohm port up to about 150 ohm, which with Ld's loss and the
* bypass gives Rtot = 120 ohm at C. With Q1's output (about 206 fF and 310 ohm at tt,
* taken from an AC probe at C) and Cvt's -j1.2 ohm in Ld's return, Im(Yc) is zero at
* 2.44 GHz with the nominal supply network.
XC1 C OUT cap_cmim w=37.43u l=37.43u  $ 2.108 pF, series arm of the tap
XC2 OUT GND cap_cmim w=30.19u l=30.19u  $ 1.372 pF, shunt arm of the tap

* tank supply node
* Ld returns to VT, which the bypass holds at RF ground, and Rf feeds VT from VCC.
* Rf damps any resonance of the chip's supply network with the bypass. It must not
* sit in series with the bypass, because that is the tank's RF return.
XRf VCC VT GND rppd w=20u l=0.5u  $ about 10 ohm, 22 mV at 2.2 mA

* bypass, 50 pF in seven equal units, because the PCell stops at 8 pF
* With 2 nH and 100 pF at the pin, 20 pF would leave 35 ohm at VT near 0.33 GHz, and
* 50 pF brings the peak down to 14 ohm.
XCvt1 VT GND cap_cmim w=69u l=69u  $ 7.15 pF, unit 1 of 7
XCvt2 VT GND cap_cmim w=69u l=69u  $ unit 2 of 7
XCvt3 VT GND cap_cmim w=69u l=69u  $ unit 3 of 7
XCvt4 VT GND cap_cmim w=69u l=69u  $ unit 4 of 7
XCvt5 VT GND cap_cmim w=69u l=69u  $ unit 5 of 7
XCvt6 VT GND cap_cmim w=69u l=69u  $ unit 6 of 7
XCvt7 VT GND cap_cmim w=69u l=69u  $ unit 7 of 7
.ends cahow_tank
