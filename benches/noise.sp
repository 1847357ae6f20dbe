cahow noise figure over 2.400 to 2.4835 GHz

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
.csparam tkelvin={tcorner+273.15}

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

* amplifier: 50 ohm source held at 290 K, noiseless 50 ohm load
Vsrc vs 0 dc 0 ac 1
Rsrc vs rfin 50 dtemp={16.85-tcorner}
Xdut rfin rfout vcc 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rload rfout 0 50 noisy=0

* calibration pad: matched 3 dB T pad (loss exactly 2) at the circuit temperature
Vpad pvs 0 dc 0 ac 1
Rpsrc pvs pin 50 dtemp={16.85-tcorner}
Rpad1 pin pmid 8.578644
Rpad2 pmid 0 141.421356
Rpad3 pmid pout 8.578644
Rpload pout 0 50 noisy=0

.control
set num_threads=1
let boltzmann = 1.380649e-23

* noise of the amplifier
noise v(rfout) vsrc lin 18 2.400G 2.4835G
setplot noise1
let factor = inoise_spectrum^2/(4*boltzmann*290*50)
let nf = 10*log10(factor)
let nf_max = vecmax(nf)
let nf_min = vecmin(nf)
echo "nf_db = $&nf_max"
echo "nf_best_db = $&nf_min"

* write NF over the band for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata nf_band.txt nf

* noise of the pad, against 1 + (L-1) T/290 with L = 2
noise v(pout) vpad lin 3 2.400G 2.4835G
* each noise run makes a spectrum plot and an integrated one, so the pad's spectrum is noise3
setplot noise3
let pad = 10*log10(inoise_spectrum^2/(4*boltzmann*290*50))
let expected = 10*log10(1 + const.tkelvin/290)
let pad_error = vecmax(abs(pad - expected))
let pad_first = pad[0]
echo "pad_nf_db = $&pad_first"
echo "pad_expected_db = $&expected"
echo "pad_error_db = $&pad_error"
.endc
.end
