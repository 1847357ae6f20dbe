* Lumped inductor, Q of 10 at 2.44 GHz

* The spiral's DC resistance dcr sits in series, and a resistor across the
* inductance supplies the rest of the loss, so that the series form at 2.44 GHz
* is exactly l with wl/10 whatever dcr is (dcr must stay below wl/10).
.subckt ind_q10 A B l=1n dcr=0.1
.param xs={2*3.14159265*2.44e9*l}
.param rx={xs/10 - dcr}
.param rp={(rx*rx + xs*xs)/rx}
.param lp={(rx*rx + xs*xs)/(xs*2*3.14159265*2.44e9)}
Rdc A mid {dcr}
L1 mid B {lp}
Rp mid B {rp}
.ends ind_q10
