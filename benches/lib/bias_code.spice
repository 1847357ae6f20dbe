* bias code pins

* drive T2, T1 and T0 with the bits of code, held for the whole run
.subckt bias_code T2 T1 T0 code=4 high=1.2
Vt2 T2 0 {high*floor(code/4)}
Vt1 T1 0 {high*(floor(code/2) - 2*floor(code/4))}
Vt0 T0 0 {high*(code - 2*floor(code/2))}
.ends bias_code
