cahow two-tone intercept, 2.44 and 2.45 GHz

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice

.param iref=200u
.param lsup=1n csup=20p
.param dcrshare=0.25
.param f1=2.44e9 f2=2.45e9
* available power of each tone (dBm), well below compression
.param ptone=-32
.param vtone={sqrt(0.4*10**(ptone/10))}
* the 100 ns window holds whole periods of both tones and of the 10 MHz spacing, and
* starts after the bench mirror has charged its gates
.param start=250n stop=350n

* supply ramp at the source side of the chip's network, then EN
Vcc vsource 0 pwl(0 0 20n {vdd})
Xsupply vsource vcc 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Ven en 0 pwl(0 0 30n 0 31n {vdd})
Iref ref 0 pwl(0 0 20n {iref})
Xiref iref ref vcc 0 iref_mirror

* two tones in series behind 50 ohm
Vtone1 vs mid dc 0 sin(0 {vtone} {f1})
Vtone2 mid 0 dc 0 sin(0 {vtone} {f2})
Rsrc vs rfin 50
Xdut rfin rfout vcc 0 en iref cahow_lna dcrshare={dcrshare}
Rload rfout 0 50

.csparam f1={f1} f2={f2} start={start} stop={stop} ptone={ptone}

.control
set num_threads=1
save v(rfout) v(vs)
tran 5p $&const.stop 0 5p

* hand the wave to the post step
set wr_singlescale
set wr_vecnames
wrdata iip3_wave.txt v(rfout) v(vs)
echo "f1 $&const.f1" > iip3_setup.txt
echo "f2 $&const.f2" >> iip3_setup.txt
echo "start $&const.start" >> iip3_setup.txt
echo "stop $&const.stop" >> iip3_setup.txt
echo "rsource 50" >> iip3_setup.txt
echo "rload 50" >> iip3_setup.txt
echo "pin_dbm $&const.ptone" >> iip3_setup.txt
.endc
.end
