cahow model fit, noise figure at 2.44 GHz on the extracted core

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice
.include benches/lib/op_nodeset.spice
.include benches/lib/bias_code.spice

.param iref=200u
.param lsup=1n csup=20p
.param dcrshare=0.25
* KLU breaks .noise
.options sparse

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

* 50 ohm source held at 290 K, noiseless 50 ohm load
Vsrc vs 0 dc 0 ac 1
Rsrc vs rfin 50 dtemp={16.85-tcorner}
Xdut rfin rfout vcc 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rload rfout 0 50 noisy=0

.control
set num_threads=1
let boltzmann = 1.380649e-23

* noise figure at the carrier
* three points, so that the vectors can be indexed (lin 2 gave one); the first is the carrier
noise v(rfout) vsrc lin 3 2.44G 2.46G
setplot noise1
let nf = 10*log10(inoise_spectrum[0]^2/(4*boltzmann*290*50))
echo "nf_db $&nf" > nf.txt
.endc
.end
