* top cell with a dcr rule of a third, for the design tests

.func rloss(l) {2*3.14159265*2.44e9*l/10}

.subckt cahow_lna RFIN RFOUT VCC GND PD PRE IREF T2 T1 T0 dcrshare=0.3333
XLg RFIN IN ind_q10 l=6n dcr={dcrshare*rloss(6n)}
XLe E GND ind_q10 l=2n dcr={dcrshare*rloss(2n)}
XLd VT C ind_q10 l=3.6n dcr={dcrshare*rloss(3.6n)}
.ends cahow_lna
