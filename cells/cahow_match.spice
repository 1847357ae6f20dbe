* cahow input match

.subckt cahow_match IN B GND
* With Lg, Cblk and Csh put the source at B on 202 + j66 ohm, a point of the stage's
* NFmin + 0.01 dB circle at 2.44 GHz. Of the points that keep S11 at RFIN at or under
* -10 dB at every corner, it gives the whole LNA the lowest noise figure.
XCblk IN B cap_cmim w=62.72u l=62.72u  $ design run's choice, 5.91 pF, a tenth of Lg's reactance, blocks DC at RFIN
XCsh B GND cap_cmim w=15.65u l=15.65u  $ design run's choice, 370 fF, steps the 63 ohm series branch up to 202 ohm at B
.ends cahow_match
