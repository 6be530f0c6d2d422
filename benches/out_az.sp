out_az: OUT - AZ across the servo's Rs in steady state, every junction included
* ==========================================================================
* out_az.sp: steady-state voltage across the servo resistor
* ==========================================================================
* The network alone (fbnet, rstune, the wells' diodes) with OUT held at mid-supply. A transient
* settles the replica loop with ideal non-overlapping phases; the operating point then solves
* the network with TUNE pinned at its mean over the last five reference periods.

.include $ROOT/cir/channel.sp

* ---- network alone, run state --------------------------------------------
XFB   vdd  0  leadp  leadn  inp  inn  out  az  rst  rst_b  tune  vbo  m1  m2  n1  w1  w2  fbnet
XRT   vdd  0  az     out    x    tune vbo  p1  p2  rst   pd   pd_b  rstune
XRSW  0    vdd  out  w1  w2  x  fbnet_rs_wells
VDD    vdd    0  {vdd}
VOUT   out    0  {vdd/2}
VLP    leadp  0  {vdd/2}
VLN    leadn  0  {vdd/2}
VINP   inp    0  {vdd}
VINN   inn    0  {vdd}
VRST   rst    0  0
VRSTB  rst_b  0  {vdd18}
VPD    pd     0  0
VPDB   pd_b   0  {vdd18}

* ---- nA mirror gate: one 2.5 nA unit of bias ------------------------------
IBO   vdd  vbo  2.5n
XMB   vbo  vbo  0  0  sky130_fd_pr__nfet_01v8  w=4  l=8  ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1

* ---- reference phases: 1024 Hz, 20 ns apart, from 50 us --------------------
.param tp=0.9765625m
VP1  p1  0  PULSE(0 {vdd18} {50u+20n} 10n 10n {tp/2-40n} {tp})
VP2  p2  0  PULSE(0 {vdd18} {50u+tp/2+20n} 10n 10n {tp/2-40n} {tp})

* ---- bench-only pins ------------------------------------------------------
* X to mid-supply until 10 us into the run; TUNE open in the run, pinned for the operating point.
* 1e9 H, because at 1e20 H the run's first steps failed at fast; the operating point sees shorts.
LXPIN  xpsw  xref  1e9
VXREF  xref  0     {vdd/2}
SXPIN  x     xpsw  xon  0  pin_sw
VXON   xon   0     dc 1  PWL(0 1 10u 1 11u 0)
VCTLPIN  ctlpin  0      0
LCTLPIN  ctlpin  ctlsw  1e9
SCTLPIN  ctlsw   tune   ctlon  0  pin_sw
VCTLON   ctlon   0      0
.model pin_sw sw vt=0.5 vh=0.1 ron=1 roff=1e16

.control
set numdgt=10
save v(tune) v(x) v(az) v(out) v(m1) v(w1)
tran 5u 60m 0 20u
let t1 = 60m
let t0 = t1 - 5/1024
meas tran vtune avg v(tune) from=$&t0 to=$&t1
let tune_mv = 1000*vtune
echo "tune_mv = $&tune_mv"

alter vctlpin dc = $&vtune
alter vctlon dc = 1
op
let out_az_mv = 1000*(v(out) - v(az))
let out_az_uv_m1 = 1e6*(v(m1) - v(w1))
echo "out_az_mv = $&out_az_mv"
echo "well_offset_uv = $&out_az_uv_m1"
.endc
.end
