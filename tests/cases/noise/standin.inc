* ==========================================================================
* standin.inc: weighted sum of the channel's floating nodes
* ==========================================================================
* Nets at the channel's names (xdut.xl.inp, xdut.xl.xfb.m1, ...), each 1 Mohm to ground
* without noise. OUT is VD's lp plus a weighted sum of those nets and of RW's noise voltage,
* so each source of shot_noise.inc reaches OUT with a known gain: weight x 1 Mohm for a
* source to VDD, ground or OUT, (difference of weights) x 1 Mohm across two nets. The
* weights are in tests/test_shot_noise.py too.
.subckt standin_fb VSS
RN1  n1  VSS  1meg  noisy=0
RM1  m1  VSS  1meg  noisy=0
RM2  m2  VSS  1meg  noisy=0
.ends standin_fb

.subckt standin_split VSS
RINP  inp  VSS  1meg  noisy=0
RINN  inn  VSS  1meg  noisy=0
RAZ   az   VSS  1meg  noisy=0
XFB   VSS  standin_fb
.ends standin_split

.subckt standin VSS
XL VSS standin_split
.ends standin

XDUT  0    standin
VDD   vdd  0   0.7
VD    lp   0   dc 0 ac 1
* the devices' own noise: 4kT x 10 ohm, weight 1
RW    rw   0   10
BOUT  out  0   V = v(lp) + v(rw) + 1*v(xdut.xl.inp) + 2*v(xdut.xl.inn) + 3*v(xdut.xl.az)
+ + 3*v(xdut.xl.xfb.n1) + 1*v(xdut.xl.xfb.m1) + 1*v(xdut.xl.xfb.m2)
.options sparse
