* typed-in extracted core for the design tests, in the form that signoff extract writes
.subckt cahow_core IN E C VT OUT VCC GND PD PRE IREF T2 T1 T0
X0 OUT GND cap_cmim l=30.19u w=30.19u
X1 IN b cap_cmim l=60u w=60u
X2 C b E GND npn13g2 nx=1
X3 C b E GND npn13g2 nx=1
X4 b GND cap_cmim l=16u w=16u
X5 b IREF GND rhigh l=3.5u w=1u b=0
X6 C OUT cap_cmim l=37.43u
+ w=37.43u
X7 VT GND cap_cmim l=69u w=69u
X8 VCC VT GND rppd l=0.5u w=20u b=0
X9 GND PD IREF IREF sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
Cw0 GND IN 1.0e-14
Cw1 IN b 7.5e-15
Cw2 C b 4e-16
Cw3 GND b 7.7e-14
Cw4 E IN 2e-16
Cw5 E b 1.5e-14
Rfloat0 net_7_27_n18_25 0 1e15
.ends cahow_core
