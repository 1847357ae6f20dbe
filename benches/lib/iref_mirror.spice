* IREF feed mirror

* The output device is sized so that it leaves saturation near 0.2 V of
* source-drain voltage (2.5% low at 0.2 V and 4.4% low at 0.15 V at slow_cold),
* so an IP that leaves less IREF headroom shows it as a feed error.
.subckt iref_mirror OUT REF VCC GND
XMref REF REF VCC VCC sg13_lv_pmos w=800u l=4u ng=80 as=139.4p ad=136p ps=847.9u pd=827.2u  $ diode, takes the reference current at REF
XMout OUT REF VCC VCC sg13_lv_pmos w=800u l=4u ng=80 as=139.4p ad=136p ps=847.9u pd=827.2u  $ 1:1, knee near 0.2 V at 200 uA
XCref REF GND cparasitic c=20f  $ gate wiring
XCout OUT GND cparasitic c=20f  $ feed wiring to the IREF pin
.ends iref_mirror
