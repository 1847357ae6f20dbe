* cahow replica bias

.subckt cahow_bias IREF B PD PRE VCC GND

* base feed, one rhigh unit of 5.3 kohm
* RB is about half the usual 10 kohm because Ib*RB adds to V(IREF), and at slow_cold
* (1.08 V, -20 C, rhigh 38% high) a 10 kohm feed leaves under 0.2 V of IREF headroom.
XRB F B GND rhigh w=1u l=3.5u  $ 5.3 kohm, Ib1*RB = 14 mV at tt, headroom 0.206 V at slow_cold and 210 uA

* replica base feed, 11 units of the same segment
XRB2a F n1 GND rhigh w=1u l=3.5u  $ RB2 = 11*RB, so Ib2*RB2 equals Ib1*RB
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

* base feed switch
* Both base feeds hang from F, so the switch's drop is common to B and B2 and leaves the
* ratio alone. Only base current flows in it, so it costs IREF headroom Ib*Rsw, not IREF*Rsw.
* PD high opens it, and with Q2's base held low no DC path is left from the IREF pin.
XMsw F PD IREF IREF sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ about 0.5 kohm at slow_cold, 3 uA of base current drops 1.5 mV

* base clamps
XMb B PD GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ discharges B (6.2 pF behind Cblk) in about 10 ns, 2 fF on the RF base
XMb2 B2 PD GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ Q2's base, only Cff and Q2's base to discharge

* precharge
* PRE high puts a weak bypass across RB, so B charges faster in the first cycles of a wake.
* A strong one (w=5u) drove B towards V(IREF), which floats up to VCC while PD is high, and Q1
* drew 11 to 14 times its current. This one only lowers the feed resistance, so B overshoots
* by a few mV, and the VCC current peaks at 1.012 times its settled value (wake bench, four
* corners, extracted core). Its source is F, not IREF, so that Msw also cuts it: PRE high with
* PD high would otherwise sink 33 to 102 uA from IREF into the clamped base.
XMpi PREB PRE VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter for the bypass gate, twice Mni for the PMOS mobility
XMni PREB PRE GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives only Mpre's gate, so near minimum
XMpre B PREB F IREF sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ narrow on purpose, the bypass is of the order of RB

.ends cahow_bias
