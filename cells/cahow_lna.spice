* cahow-front LNA

* series loss of a Q = 10 inductor at 2.44 GHz; dcrshare is the part of it seen at DC
.func rloss(l) {2*3.14159265*2.44e9*l/10}

.subckt cahow_lna RFIN RFOUT VCC GND PD PRE IREF T2 T1 T0 dcrshare=0.25
XLg RFIN IN ind_q10 l=7.265n dcr={dcrshare*rloss(7.265n)}  $ design run's choice, with Cblk and Csh places the source point at B
XLe E GND ind_q10 l=2n dcr={dcrshare*rloss(2n)}  $ degeneration, sets Re(Zin) at B and keeps K above 1.08 at RFIN on the extracted core
XLd VT C ind_q10 l=3.6n dcr={dcrshare*rloss(3.6n)}  $ resonates with C1, C2 and Q1 at 2.44 GHz, loaded Q 2.2 at Rtot 120 ohm
Xcore IN E C VT RFOUT VCC GND PD PRE IREF T2 T1 T0 cahow_core
.ends cahow_lna
