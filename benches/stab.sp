stab: loop gain of the channel's feedback loop (run) and of the auto-zero loop (reset)
* ==========================================================================
* stab.sp: phase margins of the run and auto-zero loops
* ==========================================================================
* The loop is broken at the OTA's output, between channel_split's OUTA and OUT.

.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
* wrapper: inner nets stay at xdut.xl.NET
.subckt channel_probed VDD VDD18 VSS LEADP LEADN OUT OUTA IBIAS PD RST
XL VDD VDD18 VSS LEADP LEADN OUT OUTA IBIAS PD RST OVH OVS channel_split
.ends channel_probed
XDUT vdd vdd18 0 leadp leadn out outa ibias PD RST channel_probed
.include $ROOT/benches/inc/dcpins.inc

* ---- Tian probe at the OTA's output --------------------------------------
.subckt tianprobe a b
Vi  x  a  dc  0  ac  0
Ii  0  x  dc  0  ac  0
Vb  b  x  0
.ends tianprobe
Xlg outa out tianprobe

* ---- run or reset state --------------------------------------------------
VPDS  pds  0   0
RPD   pds  PD  1k
.param vrst=0
VRSTS  rsts  0    {vrst*vdd18}
RRST   rsts  RST  1k

* ---- leads ---------------------------------------------------------------
VCM  cm  0   {vdd/2}
VLP  lp  cm  0
VLN  ln  cm  0

.control
* ---- run state -----------------------------------------------------------
alter v.xlg.vi acmag=1
alter i.xlg.ii acmag=0
ac dec 20 0.1 1meg
wrdata run_vinj.dat v(xlg.x) i(v.xlg.vi)
alter v.xlg.vi acmag=0
alter i.xlg.ii acmag=1
ac dec 20 0.1 1meg
wrdata run_iinj.dat v(xlg.x) i(v.xlg.vi)

* ---- reset state ---------------------------------------------------------
alterparam vrst=1
reset
alter v.xlg.vi acmag=1
alter i.xlg.ii acmag=0
ac dec 20 0.1 1meg
wrdata reset_vinj.dat v(xlg.x) i(v.xlg.vi)
alter v.xlg.vi acmag=0
alter i.xlg.ii acmag=1
ac dec 20 0.1 1meg
wrdata reset_iinj.dat v(xlg.x) i(v.xlg.vi)
.endc
.end
