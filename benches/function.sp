cahow whole amplifier from power-up, -40 dBm at 2.44 GHz

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice
.include benches/lib/bias_code.spice

.param iref=200u
.param lsup=1n csup=20p
.param dcrshare=0.25
.param frequency=2.44e9
* open-circuit amplitude for -40 dBm available from 50 ohm
.param vsig={sqrt(8*50*1e-3*10**(-40/10))}
* the bench mirror needs about 120 ns to charge its gates after the supply ramp
.param start=300n stop=400n
.param en_start=30n en_rise=1n

* supply ramp at the source side of the chip's network, then PD low
Vcc vsource 0 pwl(0 0 20n {vdd})
Xsupply vsource vcc 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Vpd pd 0 pwl(0 {vdd} {en_start} {vdd} {en_start+en_rise} 0)
* precharge for two clock cycles, as the control logic does
Vpre pre 0 pwl(0 0 {en_start} 0 {en_start+en_rise} {vdd} {en_start+62.5n} {vdd} {en_start+62.5n+en_rise} 0)
Iref ref 0 pwl(0 0 20n {iref})
Xiref iref ref vcc 0 iref_mirror

* bias code, the default unless a row sets it
.param code=4
Xcode t2 t1 t0 bias_code code={code} high={vdd}

* tone through 50 ohm, 50 ohm load
Vsrc vs 0 dc 0 sin(0 {vsig} {frequency})
Rsrc vs rfin 50
Xdut rfin rfout vcc 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rload rfout 0 50

.csparam frequency={frequency} start={start} stop={stop}

.control
set num_threads=1
save v(rfout) v(vs)
tran 10p $&const.stop 0 10p

* hand the wave to the post step
set wr_singlescale
set wr_vecnames
wrdata function_wave.txt v(rfout) v(vs)
echo "frequency $&const.frequency" > function_setup.txt
echo "start $&const.start" >> function_setup.txt
echo "stop $&const.stop" >> function_setup.txt
echo "rsource 50" >> function_setup.txt
echo "rload 50" >> function_setup.txt
.endc
.end
