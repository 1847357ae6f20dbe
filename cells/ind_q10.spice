* Lumped inductor, Q of 10 at 2.44 GHz

.subckt ind_q10 A B l=1n
L1 A mid {l}
R1 mid B {2*3.14159265*2.44e9*l/10}  $ series loss that gives Q = 10 at 2.44 GHz, fixed over frequency
.ends ind_q10
