* Starting point for the operating point

* Fed through the chip's supply network, the first Newton step of the operating
* point found the bias nodes singular and ngspice fell back on gmin stepping at every
* corner. These values, the bias bench's settled ones at tt, let it converge
* directly. The names are the extracted core's (the RB2 segment joints are left out,
* because their extracted names follow the drawing). E2 is a net of the core in both views.
.nodeset v(iref)=0.806 v(xdut.xcore.b)=0.791 v(xdut.xcore.xbias_b2)=0.791
.nodeset v(xdut.xcore.e2)=0.0016 v(xdut.e)=0.0017
.nodeset v(xdut.c)={vdd-0.026} v(xdut.vt)={vdd-0.023} v(vcc)={vdd-0.001} v(ref)=0.709
