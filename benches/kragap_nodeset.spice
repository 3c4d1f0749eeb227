* Starting guesses for the operating point, the same at every corner: the design's
* own levels, PMOS-side nodes taken from VDD. Under signoff, meas/seeded.tcl puts
* the end of a power-up transient at the same corner and sample in place of this
* file (doc/failures.rst). They guide the first iteration only.
.nodeset v(xdut.pg)={vdd-1.22} v(xdut.va)=0.66 v(xdut.vb)=0.66 v(xdut.xcore.qb2)=0.62 v(xdut.xcore.qb3)=0.66
.nodeset v(xdut.vrefi)=1.04 v(vref)=1.04 v(xdut.vtempi)=0.5 v(vtemp)=0.5
.nodeset v(xdut.nb)=0.88 v(xdut.iptat)=0.88 v(xdut.pb)={vdd-1.05} v(xdut.xstart.kick)=0
.nodeset v(xdut.xota.n1)=0.75 v(xdut.xota.nz)=0.75 v(xdut.xota.d1)=0.8 v(xdut.xota.tail)=1.85
.nodeset v(xdut.xbufref.n1)=1.17 v(xdut.xbufref.nz)=1.17 v(xdut.xbufref.d1)=1.3 v(xdut.xbufref.tail)=1.75
.nodeset v(xdut.xbuftemp.n1)=0.75 v(xdut.xbuftemp.nz)=0.75 v(xdut.xbuftemp.d1)=1.05 v(xdut.xbuftemp.tail)=1.65
