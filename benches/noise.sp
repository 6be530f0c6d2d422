noise: input-referred noise of the channel, 0.5-250 Hz, source resistors included (.noise estimate)
* The channel in its run state; the differential source VD sits between the two leads, each
* behind its 1 Mohm (whose thermal noise is included); noise is referred to VD. ngspice's
* devices and BSIM4 junctions are noiseless in transient and the junctions are noiseless in
* .noise too: the well-junction shot noise is a hand estimate (doc/review.md, DR8).
* post: meas.noise integrates the PSD over 0.5-250 Hz.
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST channel
VPDS pds 0 0
RPD pds PD 1k
VRSTS rsts 0 0
RRST rsts RST 1k
VCM ln 0 {vdd/2}
VD lp ln dc 0 ac 1
* KLU breaks .noise
.options sparse
.control
noise v(out) VD dec 20 0.1 10k
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end
