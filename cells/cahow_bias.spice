* cahow replica bias

.subckt cahow_bias IREF B E2 PD PRE T2 T1 T0 VCC GND

* base feeds
* RB and RB2 are one row of identical rhigh segments, so that their ratio holds over the
* corners. Both stay small because Ib2*RB2 adds to V(IREF), and at slow_cold (1.08 V, -20 C,
* rhigh 38% high) every 10 kohm of RB2 costs 3 mV of IREF headroom.
XRBa F B GND rhigh w=1u l=4.3u  $ RB = 2 segments in parallel, 3.26 kohm at tt; RB2/RB = 16 sets the default current (see the code's block)
XRBb F B GND rhigh w=1u l=4.3u

* replica base feed
XRB2a F n1 GND rhigh w=1u l=4.3u  $ RB2 = 8 segments, 52 kohm at tt
XRB2b n1 n2 GND rhigh w=1u l=4.3u
XRB2c n2 n3 GND rhigh w=1u l=4.3u
XRB2d n3 n4 GND rhigh w=1u l=4.3u
XRB2e n4 n5 GND rhigh w=1u l=4.3u
XRB2f n5 n6 GND rhigh w=1u l=4.3u
XRB2g n6 n7 GND rhigh w=1u l=4.3u
XRB2h n7 B2 GND rhigh w=1u l=4.3u

* The capacitor across RB2 cancels the pole of RB2 and Q2's base, so the replica loop keeps
* one pole at BIAS. Without it the phase margin falls to 55 degrees and V(BIAS) overshoots 13%
* after an IREF step at fast_cold (RB2 of 59 kohm, before the bias code).
XCff IREF B2 cap_cmim w=10u l=10u  $ 150 fF, ten times Q2's base capacitance; with only Q2 on B2 the loop overshoots at most 3.0% at fast_cold, every code and IREF end (bias bench, extracted core, ccdb74f)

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
* by a few mV. With the code's units on B2, B2 lagged B and the VCC current peaked at 1.45
* times its settled value at code 0 (wake bench, fast_cold, extracted core, sign-off run at
* b85db00). With the units on F, counted units drain IREF as soon as F rises and B2 carries
* only Q2 and Cff. RB is 3.26 kohm now, though, and with the former bypass (w=0.3u, l=0.13u)
* B followed F's first rise, while Cdec still held the charge of the off state near VCC: the
* peak reached 1.81 at code 7, where no unit is counted to drain it (wake bench, fast_cold,
* extracted core, ccdb74f). A quarter of that W/L brings it to 1.08 at most over the corners
* and codes 0, 4 and 7 (wake bench, extracted core).
* Its source is F, not IREF, so that Msw also cuts it: PRE high with PD high would otherwise
* sink 33 to 102 uA from IREF into the clamped base.
XMpi PREB PRE VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter for the bypass gate, twice Mni for the PMOS mobility
XMni PREB PRE GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives only Mpre's gate, so near minimum
XMpre B PREB F IREF sg13_lv_pmos w=0.3u l=0.52u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ narrow and long on purpose, a quarter of the W/L of the former bypass, which was of the order of the 5.3 kohm RB

* bias code
* Seven equal units hang from F, the top of both base feeds, each with its own ballast. A
* counted unit's collector goes to IREF and takes its share from the replica, a released one
* goes to VCC. Code c counts 7 - c units, so I(Q1)/IREF = 22/(2 + (7 - c)*f) times the lift
* below, f = Iu/I(Q2 unit), about 0.1.
*
* The headroom is V(IREF) = Vbe(Q2) + I(Q2)*RE2 + Ib2*RB2 + Ib*Rsw. With the units on B2 their
* base current, 7*Iu/beta, rode on RB2 and took 8.7 mV of it at slow_cold, code 7, 210 uA
* (scratch DC run of the earlier cell). On F it passes Msw alone, so the term is gone: at that
* case Ib2*RB2 is 21.9 mV and Ib*Rsw 1.8 mV (scratch DC run of this cell), and the headroom is
* 0.2114 V against 0.1996 V before (bias bench, extracted core, ccdb74f).
*
* The same base current on RB2 lifted B over B2 and I(Q1) about 12% over 11*I(Q2); a scratch DC
* run of the earlier cell with the units' bases held at V(B2) gave 1.83 mA at tt, code 4. The
* lift now comes from RB's side, V(B) - V(B2) = Ib2*RB2 - Ib1*RB, with RB2/RB = 16 instead of
* 11: 10.98 - 8.22 = 2.76 mV at tt, code 4 (scratch DC run). RB is not in Q2's path, so the lift
* costs no headroom. It is a difference of two base-current drops on matched segments, so it
* follows rhigh over beta as the old lift did; 8 segments of RB2 and 2 in parallel for RB hold
* code 4 at 2.03 to 2.11 mA over the corners (bias bench, extracted core, ccdb74f).
*
* A unit's emitter now sits Ib2*RB2 (11 mV at tt) higher than on B2. The ballast drop,
* Vt*ln(I(Q2 unit)/Iu) + Ib2*RB2, is about 72 mV, 9.6 uA at tt, and l = 29u brings the steps
* back to 4.8 to 6.9% over the corners (bias bench, extracted core, ccdb74f). A step is Iu over
* Q2's current at the lower code.
* At code 7 (no unit counted) the released units draw 72 uA at VCC at tt.
* One weighted cell would carry the kit's whole 10% area sigma; each ballasted unit carries
* about kT/q*0.1/(kT/q + 72 mV), 2.6%, so steps stay monotonic where all seven change place (3 to 4).
XQt0 C0 F U0 GND npn13G2 Nx=1  $ T0, one unit
XRt0 U0 GND GND rppd w=1u l=29u  $ 7.5 kohm ballast at tt
XQt1a C1 F U1a GND npn13G2 Nx=1  $ T1, two units
XRt1a U1a GND GND rppd w=1u l=29u  $ every unit has the same ballast
XQt1b C1 F U1b GND npn13G2 Nx=1
XRt1b U1b GND GND rppd w=1u l=29u
XQt2a C2 F U2a GND npn13G2 Nx=1  $ T2, four units
XRt2a U2a GND GND rppd w=1u l=29u
XQt2b C2 F U2b GND npn13G2 Nx=1
XRt2b U2b GND GND rppd w=1u l=29u
XQt2c C2 F U2c GND npn13G2 Nx=1
XRt2c U2c GND GND rppd w=1u l=29u
XQt2d C2 F U2d GND npn13G2 Nx=1
XRt2d U2d GND GND rppd w=1u l=29u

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
