* Chip supply network ahead of VCC

* Package and rail inductance with its resistance, then the chip's decoupling at
* the IP's VCC pin. lsup and csup may be zero.
.subckt chip_supply SOURCE PIN GND lsup=1n rsup=0.3 csup=20p
Lsup SOURCE mid {lsup}
Rsup mid PIN {rsup}
Csup PIN GND {csup}
.ends chip_supply
