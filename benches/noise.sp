noise: input-referred noise of the channel, 0.5-250 Hz, source resistors and junction shot noise included (.noise estimate)
* ==========================================================================
* noise.sp: input-referred noise with junction shot noise
* ==========================================================================
* BSIM4's junctions are noiseless in ngspice, .noise included. shot_noise.inc adds their shot
* noise from currents read here off bench-level replicas of the drawn junctions.

.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc

* ---- channel and drive ---------------------------------------------------
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS REF channel
.include $ROOT/benches/inc/dcpins.inc
.include $ROOT/benches/inc/ctlpin.inc
.include $ROOT/benches/inc/ctlsettle.inc
VPDS   pds   0    0
RPD    pds   PD   1k
VRSTS  rsts  0    0
RRST   rsts  RST  1k
VCM    ln    0    {vdd/2}
VD     lp    ln   dc       0  ac  1
* KLU breaks .noise
.options sparse

* ---- junction replicas ---------------------------------------------------
* replicas reverse-biased on jrevp and jrevn give each junction's Is
.param vrev=0.3
VJREVP  jrevp  0  {vrev}
VJREVN  jrevn  0  {-vrev}

* input wells: self-cascode unit, main and cascode (ota XM1*/XM2*, cmfb XMR/XMC)
XJM1    0    0    0    jrevp  sky130_fd_pr__pfet_01v8_lvt  w=5     l=4     nf=2  ad=0.73   pd=5.58   as=1.45   ps=11.16
XJM2    0    0    0    jrevp  sky130_fd_pr__pfet_01v8_lvt  w=20    l=1     nf=2  ad=2.9    pd=20.58  as=5.8    ps=41.16
* input wells: p+ on INx in a VDD well (fbnet S1/S2 and RWN/RWP drains)
XJS1    0    0    0    jrevp  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.061  pd=0.71   as=0.122  ps=1.42
XJRW    0    0    0    jrevp  sky130_fd_pr__pfet_01v8      w=0.42  l=4     nf=1  ad=0.061  pd=0.71   as=0.122  ps=1.42
* AZ: S4's source and S4D's two diffusions, n+ in S4's p-well, which sits at OUT
XJS4    0    0    0    jrevn  sky130_fd_pr__nfet_01v8      w=0.42  l=0.37  nf=1  ad=0.122  pd=1.42   as=0.122  ps=1.0
XJS4D   0    0    0    jrevn  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.001  pd=0.43   as=0.122  ps=1.42
* Rs: an element's outer diffusion (drain) in its well
XJRS    0    0    0    jrevp  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   nf=1  ad=0.122  pd=1.42   as=0.061  ps=0.71
* n-well to substrate, reverse-biased: an input's two wells (channel.sp) and one Rs well
DJINW   0    jrevp  sky130_fd_pr__model__parasitic__diode_ps2nw  area=1234.96  pj=211.26
DJRSW   0    jrevp  sky130_fd_pr__model__parasitic__diode_ps2nw  area=6        pj=10

.control
op

* ---- units on each input well --------------------------------------------
let units_per_well = 5

* ---- junction saturation currents ----------------------------------------
let is_m1  = -(@m.xjm1.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xjm1.msky130_fd_pr__pfet_01v8_lvt[ibs])
let is_m2  = -(@m.xjm2.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xjm2.msky130_fd_pr__pfet_01v8_lvt[ibs])
let is_s1  = -@m.xjs1.msky130_fd_pr__pfet_01v8_lvt[ibd]
let is_rw  = -@m.xjrw.msky130_fd_pr__pfet_01v8[ibd]
let is_s4  = -@m.xjs4.msky130_fd_pr__nfet_01v8[ibs]
let is_s4d = -(@m.xjs4d.msky130_fd_pr__nfet_01v8[ibd] + @m.xjs4d.msky130_fd_pr__nfet_01v8[ibs])
let is_rs  = -@m.xjrs.msky130_fd_pr__pfet_01v8[ibd]
let is_inw = -@djinw[id]
let is_rsw = -@djrsw[id]

* ---- shot-equivalent currents, 2q (I + 2 Is) a junction ------------------
* The DC pins hold the wells at VDD, not where they settle, so each well takes 2 sum(Is), the
* bound of I + 2 Is between its settled level and VDD.
* S4's and the Rs elements' diffusions sit at their wells' potential in the run (I = 0), so
* each takes 2 Is; the n-well junctions sit reverse-biased by about VDD and take Is alone.
let jshot_well = 2*(units_per_well*(is_m1 + is_m2) + is_s1 + is_rw) + is_inw
let jshot_az   = 2*(is_s4 + is_s4d)
let jshot_rs   = 2*is_rs
let jshot_rsw  = is_rsw
.endc
.include $ROOT/benches/inc/shot_noise.inc
.end
