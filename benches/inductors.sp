cahow inductor models in place, Q at 2.44 GHz and DC resistance

.include cells/ind_q10.spice
.include cells/cahow_lna.spice
.include benches/lib/iref_mirror.spice
.include benches/lib/chip_supply.spice
.include benches/lib/op_nodeset.spice
.include benches/lib/bias_code.spice

.param iref=200u
.param lsup=1n csup=20p
.param dcrshare=0.25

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

* tone through 50 ohm, 50 ohm load
Vsrc vs 0 dc 0 ac 1
Rsrc vs rfin 50
Xdut rfin rfout vcc 0 pd pre iref t2 t1 t0 cahow_lna dcrshare={dcrshare}
Rload rfout 0 50

.control
set num_threads=1

* read the series resistance that each model puts in its DC path
op
let lg_dcr_ohm = @r.xdut.xlg.rdc[resistance]
let le_dcr_ohm = @r.xdut.xle.rdc[resistance]
let ld_dcr_ohm = @r.xdut.xld.rdc[resistance]
let rp_lg = @r.xdut.xlg.rp[resistance]
let rp_le = @r.xdut.xle.rp[resistance]
let rp_ld = @r.xdut.xld.rp[resistance]

* check the DC path against the bias current where there is one
let le_dc_check_ohm = v(xdut.e)/l.xdut.xle.l1#branch
let ld_dc_check_ohm = (v(xdut.vt) - v(xdut.c))/l.xdut.xld.l1#branch

* measure each inductor's impedance in place at 2.44 GHz
* Resistor currents are not kept in an AC run, so the current through the
* parallel resistor is taken from its voltage.
ac lin 1 2.44g 2.44g
let zlg = (v(rfin) - v(xdut.in))/(l.xdut.xlg.l1#branch + (v(xdut.xlg.mid) - v(xdut.in))/op1.rp_lg)
let zle = v(xdut.e)/(l.xdut.xle.l1#branch + v(xdut.xle.mid)/op1.rp_le)
let zld = (v(xdut.vt) - v(xdut.c))/(l.xdut.xld.l1#branch + (v(xdut.xld.mid) - v(xdut.c))/op1.rp_ld)
let lg_q = imag(zlg)/real(zlg)
let le_q = imag(zle)/real(zle)
let ld_q = imag(zld)/real(zld)
let lg_nh = imag(zlg)/(2*pi*2.44e9)*1e9
let le_nh = imag(zle)/(2*pi*2.44e9)*1e9
let ld_nh = imag(zld)/(2*pi*2.44e9)*1e9

* print figures
echo "lg_q = $&lg_q"
echo "le_q = $&le_q"
echo "ld_q = $&ld_q"
echo "lg_nh = $&lg_nh"
echo "le_nh = $&le_nh"
echo "ld_nh = $&ld_nh"
echo "lg_dcr_ohm = $&op1.lg_dcr_ohm"
echo "le_dcr_ohm = $&op1.le_dcr_ohm"
echo "ld_dcr_ohm = $&op1.ld_dcr_ohm"
echo "le_dc_check_ohm = $&op1.le_dc_check_ohm"
echo "ld_dc_check_ohm = $&op1.ld_dc_check_ohm"
.endc
.end
