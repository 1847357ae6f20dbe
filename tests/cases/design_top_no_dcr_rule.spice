* top cell without its dcr rule, for the design tests

.subckt cahow_lna RFIN RFOUT VCC GND PD PRE IREF T2 T1 T0
XLg RFIN IN ind_q10 l=8n dcr=1
XLe E GND ind_q10 l=2n dcr=0.2
XLd VT C ind_q10 l=3.6n dcr=0.4
.ends cahow_lna
