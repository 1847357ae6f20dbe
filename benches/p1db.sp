cahow input 1 dB compression at 2.44 GHz, stepped levels

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice
.include benches/lib/bias_code.spice

.param iref=200u
.param lsup=1n csup=20p
.param dcrshare=0.25
.param frequency=2.44e9
* the bench mirror needs about 120 ns to charge its gates after the supply ramp
.param start=250n dwell=100n settle=40n edge=2n

* available power of each level (dBm): two for small-signal gain, then steps of about
* 1.5 dB across the 1 dB points of every corner (-14 to -8 dBm)
.param p0=-36 p1=-26 p2=-21 p3=-18 p4=-16 p5=-14.5 p6=-13 p7=-11.5 p8=-10
.param p9=-8.5 p10=-7 p11=-5.5 p12=-4 p13=-2
.param a0={sqrt(0.4*10**(p0/10))} a1={sqrt(0.4*10**(p1/10))} a2={sqrt(0.4*10**(p2/10))}
.param a3={sqrt(0.4*10**(p3/10))} a4={sqrt(0.4*10**(p4/10))} a5={sqrt(0.4*10**(p5/10))}
.param a6={sqrt(0.4*10**(p6/10))} a7={sqrt(0.4*10**(p7/10))} a8={sqrt(0.4*10**(p8/10))}
.param a9={sqrt(0.4*10**(p9/10))} a10={sqrt(0.4*10**(p10/10))} a11={sqrt(0.4*10**(p11/10))}
.param a12={sqrt(0.4*10**(p12/10))} a13={sqrt(0.4*10**(p13/10))}
.param t1={start+dwell} t2={start+2*dwell} t3={start+3*dwell} t4={start+4*dwell}
.param t5={start+5*dwell} t6={start+6*dwell} t7={start+7*dwell} t8={start+8*dwell}
.param t9={start+9*dwell} t10={start+10*dwell} t11={start+11*dwell} t12={start+12*dwell}
.param t13={start+13*dwell} tend={start+14*dwell}

* supply ramp at the source side of the chip's network, then PD low
Vcc vsource 0 pwl(0 0 20n {vdd})
Xsupply vsource vcc 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Vpd pd 0 pwl(0 {vdd} 30n {vdd} 31n 0)
* precharge for two clock cycles, as the control logic does
Vpre pre 0 pwl(0 0 30n 0 31n {vdd} 92.5n {vdd} 93.5n 0)
Iref ref 0 pwl(0 0 20n {iref})
Xiref iref ref vcc 0 iref_mirror

* bias code, the default unless a row sets it
.param code=4
Xcode t2 t1 t0 bias_code code={code} high={vdd}

* open-circuit amplitude steps between levels with a 2 ns edge
Vamp amp 0 pwl(0 {a0} {t1} {a0} {t1+edge} {a1} {t2} {a1} {t2+edge} {a2}
+ {t3} {a2} {t3+edge} {a3} {t4} {a3} {t4+edge} {a4} {t5} {a4} {t5+edge} {a5}
+ {t6} {a5} {t6+edge} {a6} {t7} {a6} {t7+edge} {a7} {t8} {a7} {t8+edge} {a8}
+ {t9} {a8} {t9+edge} {a9} {t10} {a9} {t10+edge} {a10} {t11} {a10} {t11+edge} {a11}
+ {t12} {a11} {t12+edge} {a12} {t13} {a12} {t13+edge} {a13} {tend} {a13})
Bsrc vs 0 V = v(amp)*sin(2*pi*frequency*time)
Rsrc vs rfin 50
Xdut rfin rfout vcc 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rload rfout 0 50

.csparam frequency={frequency} start={start} dwell={dwell} settle={settle} tend={tend}
.csparam p0={p0} p1={p1} p2={p2} p3={p3} p4={p4} p5={p5} p6={p6} p7={p7} p8={p8}
.csparam p9={p9} p10={p10} p11={p11} p12={p12} p13={p13}

.control
set num_threads=1
save v(rfout) v(vs) v(xdut.c)
tran 10p $&const.tend 0 10p

* hand the wave to the post step
set wr_singlescale
set wr_vecnames
wrdata p1db_wave.txt v(rfout) v(vs) v(xdut.c)
echo "frequency $&const.frequency" > p1db_setup.txt
echo "rsource 50" >> p1db_setup.txt
echo "rload 50" >> p1db_setup.txt
echo "start $&const.start" >> p1db_setup.txt
echo "dwell $&const.dwell" >> p1db_setup.txt
echo "settle $&const.settle" >> p1db_setup.txt
echo "levels $&const.p0 $&const.p1 $&const.p2 $&const.p3 $&const.p4 $&const.p5 $&const.p6 $&const.p7 $&const.p8 $&const.p9 $&const.p10 $&const.p11 $&const.p12 $&const.p13" >> p1db_setup.txt
.endc
.end
