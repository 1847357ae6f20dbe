* cahow-front LNA

.subckt cahow_lna RFIN RFOUT VCC GND EN IREF
XLg RFIN IN ind_q10 l=8.212n  $ design run's choice, with Cblk and Csh places the source point at B
XLe E GND ind_q10 l=2n  $ degeneration, Re(Zin) near 240 ohm at B and K above 1.17 at RFIN
XLd VCC C ind_q10 l=3.6n  $ resonates with C1, C2 and Q1 at 2.44 GHz, loaded Q 2.2 at Rtot 120 ohm
Xcore IN E C RFOUT VCC GND EN IREF cahow_core
.ends cahow_lna
