cahow two-tone intercept, 2.44 and 2.45 GHz, three stepped levels

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice
.include benches/lib/op_nodeset.spice
.include benches/lib/bias_code.spice

.param iref=200u
.param lsup=1n csup=20p
.param dcrshare=0.25
.param f1=2.44e9 f2=2.45e9

* available power of each tone (dBm) at the three levels, on the part where IM3 rises 3 dB per dB
.param p0=-36 p1=-31 p2=-26
.param a0={sqrt(0.4*10**(p0/10))} a1={sqrt(0.4*10**(p1/10))} a2={sqrt(0.4*10**(p2/10))}

* Each level is measured over the last 100 ns of its dwell, which holds whole periods of both
* tones and of the 10 MHz spacing. Q1's bias moves with the level and settles through RB and
* Cblk (about 30 ns), so 80 ns pass after each step. A window that opens earlier leaks the
* drift into the IM3 bins. The first window opens at 120 ns.
.param start=40n dwell=180n settle=80n edge=2n
.param t1={start+dwell} t2={start+2*dwell} tend={start+3*dwell}

* The IM3 product at the lowest level is about 70 dB below the tones. The global reltol=1e-4
* read it 0.5 dB low at -38 dBm and 3 dB low at -44 dBm, so this deck tightens reltol.
.options reltol=1e-5

* supply and IREF on and PD low from time zero, so the transient starts at the operating point
* After a power-up ramp the bias still drifted at 400 ns and moved the IM3 product at -36 dBm
* by 0.2 dB. From the operating point the product settles within 0.05 dB in 80 ns.
Vcc vsource 0 dc {vdd}
Xsupply vsource vcc 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Vpd pd 0 dc 0
Vpre pre 0 dc 0
Iref ref 0 dc {iref}
Xiref iref ref vcc 0 iref_mirror

* bias code, the default unless a row sets it
.param code=4
Xcode t2 t1 t0 bias_code code={code} high={vdd}

* two tones of equal open-circuit amplitude, stepped between levels with a 2 ns edge
Vamp amp 0 pwl(0 {a0} {t1} {a0} {t1+edge} {a1} {t2} {a1} {t2+edge} {a2} {tend} {a2})
Bsrc vs 0 V = v(amp)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))
Rsrc vs rfin 50
Xdut rfin rfout vcc 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rload rfout 0 50

.csparam f1={f1} f2={f2} start={start} dwell={dwell} settle={settle} tend={tend}
.csparam p0={p0} p1={p1} p2={p2}

.control
set num_threads=1
save v(rfout) v(vs)
tran 5p $&const.tend 0 5p

* hand the wave to the post step
set wr_singlescale
set wr_vecnames
wrdata iip3_wave.txt v(rfout) v(vs)
echo "f1 $&const.f1" > iip3_setup.txt
echo "f2 $&const.f2" >> iip3_setup.txt
echo "start $&const.start" >> iip3_setup.txt
echo "dwell $&const.dwell" >> iip3_setup.txt
echo "settle $&const.settle" >> iip3_setup.txt
echo "rsource 50" >> iip3_setup.txt
echo "rload 50" >> iip3_setup.txt
echo "levels $&const.p0 $&const.p1 $&const.p2" >> iip3_setup.txt
.endc
.end
