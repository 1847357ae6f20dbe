* cahow input match

.subckt cahow_match IN B GND
* With Lg, Cblk and Csh put the source at B on 166 + j101 ohm, a point of the stage's
* NFmin + 0.01 dB circle at 2.44 GHz. The design run chose them on the extracted core,
* with B's wiring in the stage and IN's wiring in the network. Of the points that keep
* S11 at RFIN at or under -10 dB at tt, slow_hot and fast_cold and S21 at or above
* 12.5 dB at slow_hot, it gives the whole LNA the lowest noise figure.
XCblk IN B cap_cmim w=62.30u l=62.30u  $ design run's choice, 5.83 pF, with 8 fF of wiring across it a tenth of Lg's reactance, blocks DC at RFIN
XCsh B GND cap_cmim w=13.78u l=13.78u  $ design run's choice, 287 fF, steps the 63 ohm series branch up to 166 ohm at B
.ends cahow_match
