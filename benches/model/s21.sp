cahow model fit, S21 at 2.44 GHz on the extracted core

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice
.include benches/lib/op_nodeset.spice
.include benches/lib/bias_code.spice

.param iref=200u
.param lsup=1n csup=20p
.param dcrshare=0.25

* supply through the chip's network, PD and PRE low, and the IREF feed at the pin
Vcc vsource 0 {vdd}
Xsupply vsource vcc 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Vpd pd 0 0
Vpre pre 0 0
Iref ref 0 {iref}
Xiref iref ref vcc 0 iref_mirror

* bias code, the default unless a row sets it
.param code=4
Xcode t2 t1 t0 bias_code code={code} high={vdd}

* 50 ohm ports at RFIN and RFOUT
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
Xdut rfin rfout vcc 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}

.control
set num_threads=1

* complex S21 at the carrier
* three points, so that the vectors can be indexed (lin 2 gave one); the first is the carrier
sp lin 3 2.44G 2.46G
let s21_re = real(s_2_1[0])
let s21_im = imag(s_2_1[0])
echo "s21_re $&s21_re" > s21.txt
echo "s21_im $&s21_im" >> s21.txt
.endc
.end
