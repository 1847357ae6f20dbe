* cahow core

.include cahow_stage.spice
.include cahow_bias.spice
.include cahow_match.spice
.include cahow_tank.spice

.subckt cahow_core IN E C VT OUT VCC GND PD PRE IREF T2 T1 T0
Xstage C B E GND cahow_stage
Xbias IREF B PD PRE T2 T1 T0 VCC GND cahow_bias
Xmatch IN B GND cahow_match
Xtank C OUT VT VCC GND cahow_tank
.ends cahow_core
