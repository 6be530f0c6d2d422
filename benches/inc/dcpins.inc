* ==========================================================================
* dcpins.inc: bench-only DC pins of the channel's floating nodes
* ==========================================================================
* The run state has no DC solution in ngspice at slow, so these 1e20 H inductors pin the
* floating nodes to the state that reset leaves. They are open at every analysed frequency, and
* a DC figure of a pinned node is not valid in a deck that includes this file.

* ---- input wells to VDD --------------------------------------------------
LPININP  xdut.xl.inp  vdd  1e20
LPININN  xdut.xl.inn  vdd  1e20

* ---- AZ and the Rs ladder to OUT -----------------------------------------
LPINAZ  xdut.xl.az      out  1e20
LPINN1  xdut.xl.xfb.n1  out  1e20

* floating wells of the ladder's elements
LPINM1  xdut.xl.xfb.m1  out  1e20
LPINM2  xdut.xl.xfb.m2  out  1e20
