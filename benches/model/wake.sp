cahow model fit, wake from PD falling, -40 dBm at 2.44 GHz on the extracted core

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
* PD falls once the bench mirror has charged its gates, about 120 ns after the supply ramp
.param pd_fall=250n edge=1n
* settled window, well past the slowest corner's wake
.param ref_start=500n stop=600n

* supply ramp at the source side of the chip's network
Vcc vsource 0 pwl(0 0 20n {vdd})
Xsupply vsource vcc 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Iref ref 0 pwl(0 0 20n {iref})
Xiref iref ref vcc 0 iref_mirror

* PD falls, with the precharge for two cycles of the 32 MHz clock, as the control logic does
Vpd pd 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall+edge} 0)
Vpre pre 0 pwl(0 0 {pd_fall} 0 {pd_fall+edge} {vdd} {pd_fall+62.5n} {vdd} {pd_fall+62.5n+edge} 0)

* bias code, the default unless a row sets it
.param code=4
Xcode t2 t1 t0 bias_code code={code} high={vdd}

* tone through 50 ohm, 50 ohm load
Vsrc vs 0 dc 0 sin(0 {vsig} {frequency})
Rsrc vs rfin 50
Xdut rfin rfout vcc 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rload rfout 0 50

.csparam frequency={frequency} vdd={vdd} ref_start={ref_start} stop={stop}

.control
set num_threads=1
save v(rfout) v(pd)
tran 10p $&const.stop 0 10p

* hand the wave to the model bench
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(rfout) v(pd)
echo "frequency $&const.frequency" > wake_setup.txt
echo "vdd $&const.vdd" >> wake_setup.txt
echo "ref_start $&const.ref_start" >> wake_setup.txt
echo "stop $&const.stop" >> wake_setup.txt
.endc
.end
