* input match without its wire load on IN

.subckt cahow_match IN B GND
XCblk IN B cap_cmim w=58.72u l=58.72u
XCsh B GND cap_cmim w=15.13u l=15.13u
.ends cahow_match
