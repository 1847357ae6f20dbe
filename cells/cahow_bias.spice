* cahow replica bias

.subckt cahow_bias IREF B E2 PD PRE T2 T1 T0 VCC GND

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
XCff IREF B2 cap_cmim w=10u l=10u  $ 150 fF, ten times Q2's base capacitance; with the code's units on B2 the loop overshoots 7.0% at fast_cold, 9.0% at code 7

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
* by a few mV. The VCC current peaked at 1.012 times its settled value before the bias code;
* the code's units load B2, which then lags B, and the peak is now 1.27 at code 4 and 1.45 at
* code 0 (wake bench, fast_cold, extracted core, sign-off run at b85db00). Its source is F,
* not IREF, so that Msw also cuts it: PRE high with PD high would otherwise sink 33 to 102 uA
* from IREF into the clamped base.
XMpi PREB PRE VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter for the bypass gate, twice Mni for the PMOS mobility
XMni PREB PRE GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives only Mpre's gate, so near minimum
XMpre B PREB F IREF sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ narrow on purpose, the bypass is of the order of RB

* bias code
* Seven equal units hang from Q2's base, each with its own ballast. A counted unit's collector
* goes to IREF and takes its share from the replica, a released one goes to VCC. Code c counts
* 7 - c units, so I(Q1)/IREF = 22/(2 + (7 - c)*f), f = Iu/I(Q2 unit), about 0.1.
* Iu follows the ballast drop, Vt*ln(I(Q2 unit)/Iu), about 55 mV, 11 uA at tt. A step is Iu over
* Q2's current at the lower code, and moves with that drop over temperature (about -11% at -20 C,
* +12% at 85 C). l = 22u put the steps at 4.5 to 6.2% over the corners, l = 19u centres them in
* 4 to 8% (5.1 to 6.8%, schematic, bias bench at every code and corner).
* The units' base current (7*Iu/beta) adds to Ib2*RB2 and lifts I(Q1) about 12% over 11*I(Q2).
* With it, code 4 (three units counted) gives 2.09 mA at tt, and code 7 2.50 mA, 3.34 mW at tt
* with the released units' 75 uA at VCC.
* Headroom is least at code 7, where Q2 carries all of IREF and the units' base current rides
* on RB2, 0.202 V at slow_cold against 0.211 V at code 4.
* One weighted cell would carry the kit's whole 10% area sigma; each ballasted unit carries
* about kT/q*0.1/(kT/q + 55 mV), 3%, so steps stay monotonic where all seven change place (3 to 4).
XQt0 C0 B2 U0 GND npn13G2 Nx=1  $ T0, one unit
XRt0 U0 GND GND rppd w=1u l=19u  $ 4.9 kohm ballast
XQt1a C1 B2 U1a GND npn13G2 Nx=1  $ T1, two units
XRt1a U1a GND GND rppd w=1u l=19u  $ every unit has the same ballast
XQt1b C1 B2 U1b GND npn13G2 Nx=1
XRt1b U1b GND GND rppd w=1u l=19u
XQt2a C2 B2 U2a GND npn13G2 Nx=1  $ T2, four units
XRt2a U2a GND GND rppd w=1u l=19u
XQt2b C2 B2 U2b GND npn13G2 Nx=1
XRt2b U2b GND GND rppd w=1u l=19u
XQt2c C2 B2 U2c GND npn13G2 Nx=1
XRt2c U2c GND GND rppd w=1u l=19u
XQt2d C2 B2 U2d GND npn13G2 Nx=1
XRt2d U2d GND GND rppd w=1u l=19u

* code steering
* PMOS switches, because the collectors sit near V(IREF), 0.2 V under VCC, where an NMOS gate
* at VCC has no overdrive. 2 um a unit keeps the drop near 20 mV at slow_cold with all seven counted.
* Tk high releases its units to VCC, Tk low counts them at IREF.
XMc0 C0 T0 IREF VCC sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit, 11 uA
XMv0 C0 T0B VCC VCC sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as wide as its Mc, so a released unit's collector stays as near VCC
XMc1 C1 T1 IREF VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ two units, twice the width
XMv1 C1 T1B VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2 C2 T2 IREF VCC sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ four units, four times the width
XMv2 C2 T2B VCC VCC sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* code inverters
XMp0 T0B T0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ static code, drives one gate, so near minimum as in the PRE inverter
XMn0 T0B T0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 T1B T1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1 T1B T1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 T2B T2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 T2B T2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends cahow_bias
