* Starting point for the operating point

* Fed through the chip's supply network, the first Newton step of the operating
* point finds the RB2 segment nodes singular, and ngspice falls back on gmin
* stepping at every corner. These values, the bias bench's settled ones at tt,
* let it converge directly.
.nodeset v(iref)=0.806 v(xdut.xcore.b)=0.791 v(xdut.xcore.xbias.b2)=0.791
.nodeset v(xdut.xcore.xbias.n1)=0.805 v(xdut.xcore.xbias.n2)=0.803 v(xdut.xcore.xbias.n3)=0.802
.nodeset v(xdut.xcore.xbias.n4)=0.801 v(xdut.xcore.xbias.n5)=0.799 v(xdut.xcore.xbias.n6)=0.798
.nodeset v(xdut.xcore.xbias.n7)=0.797 v(xdut.xcore.xbias.n8)=0.795 v(xdut.xcore.xbias.n9)=0.794
.nodeset v(xdut.xcore.xbias.n10)=0.793 v(xdut.xcore.xbias.e2)=0.0016 v(xdut.e)=0.0017
.nodeset v(xdut.c)={vdd-0.026} v(xdut.vt)={vdd-0.023} v(vcc)={vdd-0.001} v(ref)=0.709
