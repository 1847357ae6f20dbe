cahow S-parameters from 0.1 to 10 GHz

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice
.include benches/lib/op_nodeset.spice
.include benches/lib/bias_code.spice

.param iref=200u
.param lsup=1n csup=20p
.param dcrshare=0.25
.csparam Rbase=50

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

* sweep in 10 MHz steps so that 2.44 GHz is a point
sp lin 991 0.1G 10G
wrs2p cahow_lna.s2p
.endc
.end
