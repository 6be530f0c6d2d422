noise: input-referred noise of the channel, 0.5-250 Hz, source resistors and junction shot noise included (.noise estimate)
* ==========================================================================
* noise.sp: input-referred noise with junction shot noise
* ==========================================================================
* The channel in its run state; the differential source VD sits between the two leads, each
* behind its 1 Mohm (whose thermal noise is included); noise is referred to VD.
* BSIM4's junctions are noiseless in ngspice, in .noise too: their shot noise is added by
* shot_noise.inc from currents read here off bench-level replicas, the kit's devices with the
* drawn W, L, nf and diffusions and with gate, drain and source tied, so that only their
* junctions conduct, under the run's models, corner and temperature. No core device is
* addressed by name, so the bench runs unchanged on the extracted core.
* post: meas.noise integrates noise.dat (irn_uvrms, shot noise included) and noise_devices.dat
* (irn_devices_uvrms, devices and resistors alone).

.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc

* ---- channel and drive -------------------------------------------------------
XDUT vdd vdd18 0 leadp leadn out ibias PD RST channel
.include $ROOT/benches/inc/dcpins.inc
VPDS   pds   0    0
RPD    pds   PD   1k
VRSTS  rsts  0    0
RRST   rsts  RST  1k
VCM    ln    0    {vdd/2}
VD     lp    ln   dc 0 ac 1
* KLU breaks .noise
.options sparse

* ---- junction replicas --------------------------------------------------------
* Sizes as drawn in ota, cmfb and fbnet; how many of each sit on a node is in the count table
* of the .control block. The twins on jrevp and jrevn are reverse-biased by vrev and give Is;
* those on jaz sit at AZ's operating point, copied by an E source so that AZ is not loaded.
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
XJBAL   0    0    0    jrevp  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1  ad=0.118  pd=1.40   as=0.118  ps=1.40
XJS4Q   jaz  jaz  jaz  0      sky130_fd_pr__nfet_01v8      w=0.42  l=0.37  nf=1  ad=0.122  pd=1.42   as=0.122  ps=1.0
XJS4DQ  jaz  jaz  jaz  0      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.001  pd=0.43   as=0.122  ps=1.42
XJBALQ  jaz  jaz  jaz  vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1  ad=0.118  pd=1.40   as=0.118  ps=1.40
* Rs: an element's outer diffusion (drain) in its own well
XJRS    0    0    0    jrevp  sky130_fd_pr__pfet_01v8      w=3.4   l=1     nf=1  ad=0.986  pd=7.38   as=0.493  ps=3.69
* Rs: the precharge switch's and its dummy's diffusions beside each outer diffusion (three)
XJPRE   0    0    0    jrevp  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.122  pd=1.42   as=0.122  ps=1.42

.control
op

* ---- counts: units on each input well (4 in ota, 1 in cmfb) ----
let units_per_well = 5

* ---- junction currents (ibd, ibs: positive forward) ----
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

* ---- shot-equivalent currents: a junction gives 2q (I + 2 Is) ----
* The DC pins hold the wells at VDD, which is not where they settle. Were a well's junctions
* alone, the sum of I + 2 Is at its settled level would be 2 sum(Is) whatever the biases; the
* p+ on the well and the channels feeding it from VDD only lower it, and between that level
* and VDD it stays at or below 2 sum(Is), which is taken. AZ's junctions are reverse-biased
* by about VDD/2, so AZ's pinned level serves; the ladder's sit at zero bias.
let jshot_well = 2*(units_per_well*(is_m1 + is_m2) + is_s1 + is_rw)
let jshot_az   = (i_s4 + 2*is_s4) + (i_s4d + 2*is_s4d) + (i_bal + 2*is_bal)
let jshot_rs   = 2*(is_rs + 3*is_pre)
.endc
.include $ROOT/benches/inc/shot_noise.inc
.end
