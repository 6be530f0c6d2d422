stab: loop gain of the channel's feedback loop (run) and of the auto-zero loop (reset)
* ==========================================================================
* stab.sp: phase margins of the run and auto-zero loops
* ==========================================================================
* The loop is broken in this bench only, at the OTA's output: the bench instantiates the channel
* as channel_split (cir/channel.sp), whose core output OUTA (with the Miller capacitor on the OTA
* side) is apart from the net OUT that fbnet, the bias clamp and the load hang on, and puts a
* Tian probe between them. Tian's two injections (voltage, then current) at each state; post:
* meas.pm prints pm_deg (run: PD and RST low) and pm_reset_deg (reset: RST high, S1, S2 and S4
* closed, Cs on OUT, Cc2 added). dcpins.inc gives the run state an operating point at every
* corner; in reset the switches already hold the pinned nodes where the pins do.
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
* the wrapper keeps the channel's inner nets at xdut.xl.NET, as in the other channel benches
.subckt channel_probed VDD VDD18 VSS LEADP LEADN OUT OUTA IBIAS PD RST
XL VDD VDD18 VSS LEADP LEADN OUT OUTA IBIAS PD RST channel_split
.ends channel_probed
XDUT vdd vdd18 0 leadp leadn out outa ibias PD RST channel_probed
.include $ROOT/benches/inc/dcpins.inc
.subckt tianprobe a b
Vi x a dc 0 ac 0
Ii 0 x dc 0 ac 0
Vb b x 0
.ends tianprobe
Xlg outa out tianprobe
VPDS pds 0 0
RPD pds PD 1k
.param vrst=0
VRSTS rsts 0 {vrst*vdd18}
RRST rsts RST 1k
VCM cm 0 {vdd/2}
VLP lp cm 0
VLN ln cm 0
.control
alter v.xlg.vi acmag=1
alter i.xlg.ii acmag=0
ac dec 20 0.1 1meg
wrdata run_vinj.dat v(xlg.x) i(v.xlg.vi)
alter v.xlg.vi acmag=0
alter i.xlg.ii acmag=1
ac dec 20 0.1 1meg
wrdata run_iinj.dat v(xlg.x) i(v.xlg.vi)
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
