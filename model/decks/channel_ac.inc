* ==========================================================================
* model/decks/channel_ac.inc: transistor channel's gain, ac bench drive
* ==========================================================================
.include @ROOT@/cir/channel.sp
.include @ROOT@/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include @ROOT@/benches/inc/dcpins.inc

* ---- run state -----------------------------------------------------------
VPDS   pds   0    0
RPD    pds   PD   1k
VRSTS  rsts  0    0
RRST   rsts  RST  1k

* ---- differential drive --------------------------------------------------
VCM    cm    0     @VCM@
VD     lp    cm    dc 0  ac 0.5
ED     ln    cm    lp    cm  -1

.control
ac dec 50 0.1 10k
let g = mag(v(out)/(v(lp)-v(ln)))
wrdata channel_gain.dat g
.endc
