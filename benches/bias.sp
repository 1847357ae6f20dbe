* cahow bias testbench

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice
.include benches/lib/bias_code.spice

.param iref=200u
.param ioff=210u
.param lsup=1n csup=20p
.param dcrshare=0.25

* ramp the supply at the source side of the chip's network, then wake with two clock cycles of precharge
Vcc vsource 0 PWL(0 0 10n 0 110n {vdd})
Xsupply vsource vcc 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Vpd pd 0 PWL(0 {vdd} 150n {vdd} 151n 0 1000n 0 1001n {vdd})
* PRE rises again late in the off state, where it must not open a path from IREF
Vpre pre 0 PWL(0 0 150n 0 151n {vdd} 212.5n {vdd} 213.5n 0 1550n 0 1551n {vdd})

* bias code, the default unless a row sets it
.param code=4
Xcode t2 t1 t0 bias_code code={code} high={vdd}
.csparam code={code}

* feed the LNA from the chip's mirror at the pin, with ammeters at VCC and IREF
Vsupply vcc vcc_pin 0
Vfeed iref_out iref 0
Iref ref 0 PWL(0 0 10n 0 110n {iref} 850n {iref} 860n {ioff})
Xmirror iref_out ref vcc 0 iref_mirror
Xdut rfin rfout vcc_pin 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rs rfin 0 50
Rl rfout 0 50

* The 10% IREF step goes straight into the pin, because the mirror's own rise time
* (about 50 ns) would round it off.
Istep vcc iref PWL(0 0 550n 0 551n {0.1*iref} 850n {0.1*iref} 851n 0)

* feed a second LNA from an ideal source, behind its own copy of the network
* It is never powered down, because an ideal source into an open IREF pin has no solution.
Vcc2 vsource2 0 PWL(0 0 10n 0 110n {vdd})
Xsupply2 vsource2 vcc2 0 chip_supply lsup={lsup} rsup=0.3 csup={csup}
Iideal vcc2 iref2 PWL(0 0 10n 0 110n {iref})
Vlow low 0 0
Xideal rfin2 rfout2 vcc2 0 low low iref2 t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rs2 rfin2 0 50
Rl2 rfout2 0 50

* save what the measures use
.save v(vcc) v(iref) v(xdut.c) i(vsupply) i(vfeed)
.save l.xdut.xld.l1#branch l.xdut.xle.l1#branch l.xideal.xld.l1#branch
.save v(xdut.xcore.e2) v(re2copy)

* Q2's two units are merged and renumbered in the extracted core, so its emitter
* current is read as V(E2) over a copy of RE2 (same rppd size) that carries 1 mA at
* the same corner. E2 is a net of the core itself, so it has one name in the
* schematic and in the extracted core, and the bench runs in both views.
Ire2copy 0 re2copy 1m
XRE2copy re2copy 0 0 rppd w=24u l=0.5u

.control
set num_threads=1

* run power-up, step, power-down and PRE while off, at most 1 ns a step
tran 0.5n 1700n 0 1n

* measure settled with PD low
meas tran vcc_on avg v(vcc) from=450n to=500n
meas tran icc_on avg i(vsupply) from=450n to=500n
meas tran iin_on avg i(vfeed) from=450n to=500n
meas tran ic_on avg l.xdut.xld.l1#branch from=450n to=500n
meas tran ic_ideal avg l.xideal.xld.l1#branch from=450n to=500n
meas tran vc_on avg v(xdut.c) from=450n to=500n
meas tran vbias_on avg v(iref) from=450n to=500n

* measure the IREF step
meas tran vbias_before avg v(iref) from=500n to=549n
meas tran vbias_after avg v(iref) from=800n to=849n
meas tran vbias_peak max v(iref) from=551n to=849n

* measure Q1 and Q2, IREF and VCC with PD high and 210 uA asked of the mirror
let iq1q2 = l.xdut.xle.l1#branch + v(xdut.xcore.e2)/(v(re2copy)/1m)
meas tran ioff_q avg iq1q2 from=1400n to=1500n
meas tran iref_off avg i(vfeed) from=1400n to=1500n
meas tran icc_off avg i(vsupply) from=1400n to=1500n

* measure IREF with PD and PRE high
meas tran iref_off_pre avg i(vfeed) from=1600n to=1700n

* print figures
let supply_power_mw = vcc_on*(icc_on + iin_on)*1e3
let ic_ma = ic_on*1e3
let mirror_ratio = ic_on/iin_on
let vc_dc_v = vc_on
let iref_headroom_v = vcc_on - vbias_on
let overshoot = 100*(vbias_peak - vbias_after)/(vbias_after - vbias_before)
let step_overshoot_pct = overshoot*(overshoot gt 0)
let ic_feed_error_pct = 100*abs(ic_on - ic_ideal)/ic_ideal
let off_current_ua = ioff_q*1e6
let off_iref_ua = iref_off*1e6
let off_vcc_ua = icc_off*1e6
let off_iref_pre_ua = iref_off_pre*1e6
echo "supply_power_mw = $&supply_power_mw"
echo "ic_ma = $&ic_ma"
echo "mirror_ratio = $&mirror_ratio"
echo "vc_dc_v = $&vc_dc_v"
echo "iref_headroom_v = $&iref_headroom_v"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "ic_feed_error_pct = $&ic_feed_error_pct"
echo "off_current_ua = $&off_current_ua"
echo "off_iref_ua = $&off_iref_ua"
echo "off_vcc_ua = $&off_vcc_ua"
echo "off_iref_pre_ua = $&off_iref_pre_ua"

* rerun the power-up at the next code, which code 7 has not, and print the step
* The run keeps its mismatch across alterparam and reset, so the step is the same sample's.
if code < 7
  let next = code + 1
  set ic_first = $&ic_on
  alterparam code = $&next
  reset
  tran 0.5n 500n 0 1n
  meas tran ic_next avg l.xdut.xld.l1#branch from=450n to=500n
  let trim_step_pct = 100*(ic_next/$ic_first - 1)
  echo "trim_step_pct = $&trim_step_pct"
end
.endc
