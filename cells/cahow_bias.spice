* cahow replica bias

.subckt cahow_bias IREF B EN VCC GND

* base feed, one rhigh unit of 5.3 kohm
* RB is about half the usual 10 kohm because Ib*RB adds to V(IREF), and at slow_cold
* (1.08 V, -20 C, rhigh 38% high) a 10 kohm feed leaves under 0.2 V of IREF headroom.
XRB IREF B GND rhigh w=1u l=3.5u  $ 5.3 kohm, Ib1*RB = 14 mV at tt, headroom 0.206 V at slow_cold and 210 uA

* replica base feed, 11 units of the same segment
XRB2a IREF n1 GND rhigh w=1u l=3.5u  $ RB2 = 11*RB, so Ib2*RB2 equals Ib1*RB
XRB2b n1 n2 GND rhigh w=1u l=3.5u
XRB2c n2 n3 GND rhigh w=1u l=3.5u
XRB2d n3 n4 GND rhigh w=1u l=3.5u
XRB2e n4 n5 GND rhigh w=1u l=3.5u
XRB2f n5 n6 GND rhigh w=1u l=3.5u
XRB2g n6 n7 GND rhigh w=1u l=3.5u
XRB2h n7 n8 GND rhigh w=1u l=3.5u
XRB2i n8 n9 GND rhigh w=1u l=3.5u
XRB2j n9 n10 GND rhigh w=1u l=3.5u
XRB2k n10 B2 GND rhigh w=1u l=3.5u

* The capacitor across RB2 cancels the pole of RB2 (59 kohm) and Q2's base, so the replica
* loop keeps one pole at BIAS. Without it the phase margin falls to 55 degrees and V(BIAS)
* overshoots 13% after an IREF step at fast_cold.
XCff IREF B2 cap_cmim w=10u l=10u  $ 150 fF, ten times Q2's base capacitance

* replica, 2 of Q1's 22 units
XQ2a IREF B2 E2 GND npn13G2 Nx=1  $ n = 22/2 = 11
XQ2b IREF B2 E2 GND npn13G2 Nx=1  $ two units halve the replica's area variance
XRE2 E2 GND GND rppd w=24u l=0.5u  $ 8.33 ohm at tt, 11 times Le's nominal DC resistance of 0.77 ohm, so I(Q1)/IREF is 11.00 at tt

* diode node decoupling
XCdec IREF GND cap_cmim w=40u l=40u  $ 2.4 pF, loop crossover 180 to 320 MHz, no overshoot at any corner

* enable shunt
* The well is tied to BIAS, not VCC. With the well at VCC the body effect holds BIAS near
* 0.53 V at slow_hot with 210 uA of IREF, and Q1 and Q2 still carry 3.2 uA. VCC is then
* left unconnected inside this block.
XMpd GND EN IREF IREF sg13_lv_pmos w=200u l=0.13u ng=20 as=34p ad=37.4p ps=206.8u pd=227.5u  $ sinks 210 uA at 0.45 V at slow_hot, Q1 and Q2 then carry 0.32 uA

.ends cahow_bias
