* ==========================================================================
* dcpins_deep.inc: DC pins that stay open down to microhertz
* ==========================================================================
* The pins of dcpins.inc at 1e30 H, for the lower-corner sweep: 6e24 ohm at 1 uHz, far above the
* servo's Rs at slow (about 4e15 ohm), where 1e20 H would read 6e14 ohm. A DC figure of a pinned
* node is not valid in a deck that includes this file.

* ---- input wells to VDD --------------------------------------------------
LPININP  xdut.xl.inp  vdd  1e30
LPININN  xdut.xl.inn  vdd  1e30

* ---- AZ and the Rs ladder to OUT -----------------------------------------
LPINAZ  xdut.xl.az      out  1e30
LPINN1  xdut.xl.xfb.n1  out  1e30

* floating wells of the ladder's elements
LPINM1  xdut.xl.xfb.m1  out  1e30
LPINM2  xdut.xl.xfb.m2  out  1e30
