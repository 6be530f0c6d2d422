lowcorner: lower -3 dB corner of the channel, run state, servo control pinned at its settled value
* ==========================================================================
* lowcorner.sp: lower -3 dB frequency at every corner
* ==========================================================================
* The transient settles the replica loop with REF clocked; the sweep then runs with TUNE pinned
* at its mean over the last five reference periods. The supplies start at their DC values, and
* the DC pins drop to 1e9 H for the transient: at 1e20 H the steps at REF's edges failed.
* 1e20 H is 6e17 ohm at 1 mHz, far above the servo's Rs.

.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS REF channel
.include $ROOT/benches/inc/dcpins.inc
.include $ROOT/benches/inc/ctlpin.inc

* ---- run state -----------------------------------------------------------
VPDS   pds   0    0
RPD    pds   PD   1k
VRSTS  rsts  0    0
RRST   rsts  RST  1k

* ---- differential drive --------------------------------------------------
VCM  cm  0   {vdd/2}
VD   lp  cm  dc       0   ac  0.5
ED   ln  cm  lp       cm  -1

.control
set numdgt=8

* ---- replica loop settles ------------------------------------------------
save v(vdd) v(vdd18) v(out) v(lp) v(ln) v(xdut.xl.tune) v(xdut.xl.x) v(xdut.xl.az) @m.xdut.xl.xrt.xrep0.xu0.msky130_fd_pr__pfet_01v8[id]
op
let vdd_dc = v(vdd)
let vdd18_dc = v(vdd18)
alter @vdd[pwl] = [ 0 $&vdd_dc 1 $&vdd_dc ]
alter @vdd18[pwl] = [ 0 $&vdd18_dc 1 $&vdd18_dc ]
foreach pin lpininp lpininn lpinaz lpinn1 lpinm1 lpinm2
  alter @$pin[inductance] = 1e9
end
tran 5u 60m 0 20u
let t1 = 60m
let t0 = t1 - 5/1024
meas tran vtune avg v(xdut.xl.tune) from=$&t0 to=$&t1
meas tran vx avg v(xdut.xl.x) from=$&t0 to=$&t1
meas tran vaz avg v(xdut.xl.az) from=$&t0 to=$&t1
meas tran irep avg @m.xdut.xl.xrt.xrep0.xu0.msky130_fd_pr__pfet_01v8[id] from=$&t0 to=$&t1
let tune_mv = 1000*vtune
let x_az_mv = 1000*(vx - vaz)
* the reference's mean current is the replica's: 40 devices, one of them read
let iref_pa = 40e12*abs(irep)
echo "tune_mv = $&tune_mv"
echo "x_az_mv = $&x_az_mv"
echo "iref_pa = $&iref_pa"

* ---- sweep with TUNE pinned ----------------------------------------------
foreach pin lpininp lpininn lpinaz lpinn1 lpinm1 lpinm2
  alter @$pin[inductance] = 1e20
end
alter vctlpin dc = $&vtune
alter vctlon dc = 1
ac dec 20 1m 1k
let g = mag(v(out)/(v(lp)-v(ln)))
wrdata lowcorner.dat g
.endc
.end
