* cahow core

.include cahow_stage.spice
.include cahow_bias.spice
.include cahow_match.spice
.include cahow_tank.spice

.subckt cahow_core IN E C VT OUT VCC GND PD PRE IREF T2 T1 T0
Xstage C B E GND cahow_stage
* E2, Q2's emitter, is a net of the core so that the bias bench reads it by one
* name in the schematic and in the extracted core.
Xbias IREF B E2 PD PRE T2 T1 T0 VCC GND cahow_bias
Xmatch IN B GND cahow_match
Xtank C OUT VT VCC GND cahow_tank
.ends cahow_core
