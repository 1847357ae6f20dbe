* cahow input match

.subckt cahow_match IN B GND
* With Lg, Cblk and Csh put the source at B on 174 + j96 ohm, the stage's own optimum
* (Gamma_opt) at 2.44 GHz. The design run chose them on the extracted core,
* with B's wiring in the stage and IN's wiring in the network. Of the points that keep
* S11 at RFIN at or under -10 dB at tt, slow_hot and fast_cold and S21 at or above
* 12.5 dB at slow_hot, it gives the whole LNA the lowest noise figure.
XCblk IN B cap_cmim w=62.38u l=62.38u  $ design run's choice, 5.85 pF, with 8 fF of wiring across it a tenth of Lg's reactance, blocks DC at RFIN
XCsh B GND cap_cmim w=14.15u l=14.15u  $ design run's choice, 303 fF, steps the series branch up to 174 ohm at B
.ends cahow_match
