noise: input-referred noise of the channel, 0.5-250 Hz, source resistors and junction shot noise included (.noise estimate)
* ==========================================================================
* noise.sp: input-referred noise with junction shot noise
* ==========================================================================
* BSIM4's junctions are noiseless in ngspice, .noise included. shot_noise.inc adds their shot
* noise from currents read here off bench-level replicas of the drawn junctions.

.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc

* ---- channel and drive ---------------------------------------------------
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/dcpins.inc
VPDS   pds   0    0
RPD    pds   PD   1k
VRSTS  rsts  0    0
RRST   rsts  RST  1k
VCM    ln    0    {vdd/2}
VD     lp    ln   dc       0  ac  1
* KLU breaks .noise
.options sparse

* ---- junction replicas ---------------------------------------------------
* replicas on jrevp and jrevn give Is; those on jaz copy AZ's operating point without loading it
.param vrev=0.3
VJREVP  jrevp  0  {vrev}
VJREVN  jrevn  0  {-vrev}
EJAZ    jaz    0  xdut.xl.az  0  1

* input wells: self-cascode unit, main and cascode (ota XM1*/XM2*, cmfb XMR/XMC)
XJM1    0    0    0    jrevp  sky130_fd_pr__pfet_01v8_lvt  w=5     l=4     nf=2  ad=0.73   pd=5.58   as=1.45   ps=11.16
XJM2    0    0    0    jrevp  sky130_fd_pr__pfet_01v8_lvt  w=20    l=1     nf=2  ad=2.9    pd=20.58  as=5.8    ps=41.16
* input wells: p+ on INx in a VDD well (fbnet S1/S2 and RWN/RWP drains)
XJS1    0    0    0    jrevp  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.061  pd=0.71   as=0.122  ps=1.42
XJRW    0    0    0    jrevp  sky130_fd_pr__pfet_01v8      w=0.42  l=4     nf=1  ad=0.061  pd=0.71   as=0.122  ps=1.42
* AZ: S4's source and S4D's two diffusions (n+ to substrate), BAL's two (p+ in a VDD well)
XJS4    0    0    0    jrevn  sky130_fd_pr__nfet_01v8      w=0.42  l=0.37  nf=1  ad=0.122  pd=1.42   as=0.122  ps=1.0
XJS4D   0    0    0    jrevn  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.001  pd=0.43   as=0.122  ps=1.42
XJBAL   0    0    0    jrevp  sky130_fd_pr__pfet_01v8      w=0.56  l=0.15  nf=1  ad=0.162  pd=1.70   as=0.162  ps=1.70
XJS4Q   jaz  jaz  jaz  0      sky130_fd_pr__nfet_01v8      w=0.42  l=0.37  nf=1  ad=0.122  pd=1.42   as=0.122  ps=1.0
XJS4DQ  jaz  jaz  jaz  0      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.001  pd=0.43   as=0.122  ps=1.42
XJBALQ  jaz  jaz  jaz  vdd    sky130_fd_pr__pfet_01v8      w=0.56  l=0.15  nf=1  ad=0.162  pd=1.70   as=0.162  ps=1.70
* Rs: an element's outer diffusion (drain) in its own well
XJRS    0    0    0    jrevp  sky130_fd_pr__pfet_01v8      w=1.7   l=1     nf=1  ad=0.493  pd=4.0    as=0.247  ps=2.0
* Rs: the precharge switch's and its dummy's diffusions beside each outer diffusion (three)
XJPRE   0    0    0    jrevp  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.122  pd=1.42   as=0.122  ps=1.42
* n-well to substrate, reverse-biased: an input's two wells (channel.sp) and one Rs well
DJINW   0    jrevp  sky130_fd_pr__model__parasitic__diode_ps2nw  area=1234.96  pj=211.26
DJRSW   0    jrevp  sky130_fd_pr__model__parasitic__diode_ps2nw  area=11       pj=13

.control
op

* ---- units on each input well --------------------------------------------
let units_per_well = 5

* ---- junction currents, positive forward ---------------------------------
let is_m1  = -(@m.xjm1.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xjm1.msky130_fd_pr__pfet_01v8_lvt[ibs])
let is_m2  = -(@m.xjm2.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xjm2.msky130_fd_pr__pfet_01v8_lvt[ibs])
let is_s1  = -@m.xjs1.msky130_fd_pr__pfet_01v8_lvt[ibd]
let is_rw  = -@m.xjrw.msky130_fd_pr__pfet_01v8[ibd]
let is_s4  = -@m.xjs4.msky130_fd_pr__nfet_01v8[ibs]
let is_s4d = -(@m.xjs4d.msky130_fd_pr__nfet_01v8[ibd] + @m.xjs4d.msky130_fd_pr__nfet_01v8[ibs])
let is_bal = -(@m.xjbal.msky130_fd_pr__pfet_01v8[ibd] + @m.xjbal.msky130_fd_pr__pfet_01v8[ibs])
let i_s4   = @m.xjs4q.msky130_fd_pr__nfet_01v8[ibs]
let i_s4d  = @m.xjs4dq.msky130_fd_pr__nfet_01v8[ibd] + @m.xjs4dq.msky130_fd_pr__nfet_01v8[ibs]
let i_bal  = @m.xjbalq.msky130_fd_pr__pfet_01v8[ibd] + @m.xjbalq.msky130_fd_pr__pfet_01v8[ibs]
let is_rs  = -@m.xjrs.msky130_fd_pr__pfet_01v8[ibd]
let is_pre = -@m.xjpre.msky130_fd_pr__pfet_01v8_lvt[ibd]
let is_inw = -@djinw[id]
let is_rsw = -@djrsw[id]

* ---- shot-equivalent currents, 2q (I + 2 Is) a junction ------------------
* The DC pins hold the wells at VDD, not where they settle, so each well takes 2 sum(Is), the
* bound of I + 2 Is between its settled level and VDD.
* The n-well junctions sit reverse-biased by about VDD, so each takes Is alone.
let jshot_well = 2*(units_per_well*(is_m1 + is_m2) + is_s1 + is_rw) + is_inw
let jshot_az   = (i_s4 + 2*is_s4) + (i_s4d + 2*is_s4d) + (i_bal + 2*is_bal)
let jshot_rs   = 2*(is_rs + 3*is_pre)
let jshot_rsw  = is_rsw
.endc
.include $ROOT/benches/inc/shot_noise.inc
.end
