ovl: window detector edges, hysteresis, current and 1.8 V flags, run state and power-down
* ==========================================================================
* ovl.sp: window detector on a slow sweep of OUT
* ==========================================================================
* OUT is swept from VSS + 50 mV to VDD - 50 mV and back at 1.5 mV/ms, then again with PD high.
* meas.window finds the flags' edges against OUT - VMID.

.include $ROOT/cir/bias.sp
.include $ROOT/cir/swdrv.sp
.include $ROOT/cir/ovl.sp

* ---- supplies ------------------------------------------------------------
VDD    vdd    0      {vdd}
VDD18  vdd18  0      {vdd18}
* ammeters of the detector's own VDD pins
VAMO   vdd    vddo   0
VAMS   vdd    vdds   0

* ---- bench bias: 5 nA from VDD, PMOS-like compliance ---------------------
BIB vdd ibias I=5n*(1-exp(-max(V(vdd)-V(ibias),0)/0.025))

* ---- blocks --------------------------------------------------------------
XSW  vdd18  0  PD  RST  pd_t  pd_b  rst_t  rst_b  vdds  oh  os  ovh  ovs  swdrv
XB   vdd    0  ibias    pd_t  pd_b  ibc   vbp2   iba  vmid  out  vbo  bias
XO   vddo   0  out      vmid  vbo   pd_t  pd_b   oh   os    ovl

* IBC and IBA sink from the core in the channel: here from VDD, outside the ammeters
VIBC  vdd  ibc  0
VIBA  vdd  iba  0

* ---- OUT: bench source behind the OTA's output resistance ----------------
.param tmid=20m tlow=30m tup=440m tdn=850m tback=870m tpd=890m tpdl=910m tpdh=960m tend=1000m
VOS  outs  0  PWL(0 {vdd/2}  {tmid} {vdd/2}  {tlow} 0.05  {tlow+10m} 0.05
+                {tup} {vdd-0.05}  {tup+10m} {vdd-0.05}  {tdn} 0.05  {tdn+10m} 0.05
+                {tback} {vdd/2}  {tpd} {vdd/2}  {tpdl} 0.05  {tpdh} {vdd-0.05}  {tend} {vdd/2})
ROUT  outs  out  1meg
CLOAD out   0    1p
CSAMP out   0    1p

* ---- PD: low, then high from tpd on --------------------------------------
VPD   PD   0  PWL(0 0  {tpd-1u} 0  {tpd} {vdd18})
VRST  RST  0  0

* Gear: in power-down the detector's nodes float on fA, and trapezoidal steps shrink to us
.options method=gear

.control
set numdgt=15
tran 20u 1000m 0 100u
let dv = v(out) - v(vmid)
let iovl = i(VAMO) + i(VAMS)
wrdata ovl_sweep.dat dv v(ovh) v(ovs) iovl v(vdd18)
.endc
.end
