* cahow input match

.subckt cahow_match IN B GND
* With Lg, Cblk and Csh put the source at B on 240 + j83 ohm, the stage's noise optimum at
* 2.44 GHz, where S11 at RFIN also stays at or under -13 dB at every corner
XCblk IN B cap_cmim w=58.72u l=58.72u  $ design run's choice, 5.18 pF, a tenth of Lg's reactance, blocks DC at RFIN
XCsh B GND cap_cmim w=15.13u l=15.13u  $ design run's choice, 346 fF, steps the 62 ohm series branch up to 240 ohm at B
XCin IN GND cparasitic c=10f  $ TopMetal run from the IN pin to Cblk
.ends cahow_match
