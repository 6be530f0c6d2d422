core_ol: open-loop differential gain of the core at 10 Hz, channel loads
* ==========================================================================
* core_ol.sp: open-loop gain of the core alone, run state
* ==========================================================================
* The 1e20 H inductors hold DC levels and are open at every analysed frequency.

XDUT vdd 0 inp inn vb az vmid iba vbp2 out rst core

* ---- supplies and bench bias ---------------------------------------------
VDD   vdd   0     {vdd}
VMID  vmid  0     {vdd/2}
VRST  rst   0     0
* IBC and IBA sunk as in the channel; VBP2 from one stage-2 load unit fed with 5 nA
IBC   vb    0     10n
IBA   iba   0     5n
XPM   vp2   vbp2  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=4  nf=1  ad=0.58  pd=4.58   as=0.58  ps=4.58
XPC   vbp2  vbp2  vp2      vdd  sky130_fd_pr__pfet_01v8_lvt  w=6  l=1  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
IBP   vbp2  0     5n

* ---- wells: DC hold and differential drive -------------------------------
VWELL  well  0     {vdd-0.045}
LWP    inp   well  1e20
LWN    inn   well  1e20
VCM    cm    0     0
VD     lp    cm    dc           0   ac  0.5
ED     ln    cm    lp           cm  -1
CINP   lp    inp   10p
CINN   ln    inn   10p

* ---- output: sampling loads and Cf; DC servo loop through AZ -------------
CL1  out  0     1p
CL2  out  0     1p
CF   out  0     100f
LAZ  out  az    1e20
CAZ  az   vmid  1

.control
ac dec 10 1 100
let gain_db = db(v(out) / (v(inp) - v(inn)))
meas ac a_10hz_db find gain_db at=10
.endc
.end
