cahow wake-up and power-down under cahow_ctrl, -40 dBm at 2.44 GHz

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

* 32 MHz clock, first rising edge at 5.5 ns
.param period=31.25n clk_delay=5n
* EN's edges start at odd times, so they cross half of VDD 8.2 and 30.2 cycles after a clock edge
.param reset_release=150n
.param en_on=261.9n en_off=950.1n
* settled window before EN falls, and the off state's last 100 ns
.param ref_start=800n ref_stop=940n
.param stop=1600n
* pulses up to the first rising edge after EN falls, then the clock stays low
.param clk_pulses={floor((en_off - clk_delay)/period) + 2}

* supply ramp at the source side of the chip's network, ammeter at the VCC pin
Vcc vsource 0 pwl(0 0 20n {vdd})
Xsupply vsource vcc 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Vsupply vcc vcc_pin 0

* IREF from the chip's mirror, ammeter at the IREF pin
Iref ref 0 pwl(0 0 20n {iref})
Xmirror iref_out ref vcc 0 iref_mirror
Vfeed iref_out iref 0

* logic inputs, trim at the default code unless a row sets it
.param code=4
Xtrim trim2 trim1 trim0 bias_code code={code} high={vdd}
Vclk clk 0 pulse(0 {vdd} {clk_delay} 1n 1n {period/2 - 1n} {period} {clk_pulses})
Vreset rst_n 0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {vdd})
Ven en 0 pwl(0 0 {en_on} 0 {en_on + 1n} {vdd} {en_off} {vdd} {en_off + 1n} 0)
Atologic [clk rst_n en trim2 trim1 trim0] [d_clk d_rst_n d_en d_trim2 d_trim1 d_trim0] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}

* control logic, compiled by make from rtl/cahow_ctrl.sv and benches/wake_ctrl.sv
Actrl [d_clk d_rst_n d_en d_trim2 d_trim1 d_trim0] [d_pd d_pre d_t2 d_t1 d_t0 d_rdy] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cahow_ctrl_wake.vvp"]

* PD, PRE and the code with the edges of a small logic driver, rdy for the post step
Atoanalog [d_pd d_pre d_t2 d_t1 d_t0 d_rdy] [pd pre t2 t1 t0 rdy] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* tone through 50 ohm, 50 ohm load
Vsrc vs 0 dc 0 sin(0 {vsig} {frequency})
Rsrc vs rfin 50
Xdut rfin rfout vcc_pin 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rload rfout 0 50

.csparam frequency={frequency} vdd={vdd}
.csparam ref_start={ref_start} ref_stop={ref_stop} stopped_start={stop - 100n} stop={stop}

.save v(rfout) i(vsupply) i(vfeed) l.xdut.xld.l1#branch
.save v(clk) v(en) v(pd) v(pre) v(rdy)

.control
set num_threads=1

tran 10p $&const.stop 0 10p

* hand the waves to the post step
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(rfout) i(vsupply) i(vfeed) l.xdut.xld.l1#branch v(clk) v(en) v(pd) v(pre) v(rdy)
echo "frequency $&const.frequency" > wake_setup.txt
echo "vdd $&const.vdd" >> wake_setup.txt
echo "ref_start $&const.ref_start" >> wake_setup.txt
echo "ref_stop $&const.ref_stop" >> wake_setup.txt
echo "stopped_start $&const.stopped_start" >> wake_setup.txt
echo "stop $&const.stop" >> wake_setup.txt
.endc
.end
