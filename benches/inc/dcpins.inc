* ==========================================================================
* dcpins.inc: bench-only DC pins of the channel's floating nodes
* ==========================================================================
* The run state has no DC solution in ngspice at the slow corner: the input wells and, apart
* from them, AZ with the servo's Rs ladder have only sub-picosiemens paths to the rest of the
* circuit. These 1e20 H inductors are shorts at DC and above 6e19 ohm at 0.1 Hz, so they pin
* the operating point to the state that reset leaves (wells at VDD, AZ and the ladder at OUT)
* and are open at every analysed frequency. A DC figure of a pinned node (a well's distance
* below VDD, OUT - AZ) is therefore not valid in a deck that includes this file.
* Include after the XDUT line (channel or channel_split on nets vdd and out).

* ---- input wells to VDD ----------------------------------------------------
LPININP  xdut.xl.inp      vdd  1e20
LPININN  xdut.xl.inn      vdd  1e20

* ---- AZ and the Rs ladder to OUT --------------------------------------------
LPINAZ   xdut.xl.az       out  1e20
LPINN1   xdut.xl.xfb.n1   out  1e20
LPINN2   xdut.xl.xfb.n2   out  1e20
LPINN3   xdut.xl.xfb.n3   out  1e20

* floating wells of the ladder's elements
LPINM1   xdut.xl.xfb.m1   out  1e20
LPINM2   xdut.xl.xfb.m2   out  1e20
LPINM3   xdut.xl.xfb.m3   out  1e20
LPINM4   xdut.xl.xfb.m4   out  1e20
