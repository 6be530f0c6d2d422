ds_lowcorner: gain of the channel from 1 mHz to 1 kHz, run state (datasheet)
* ==========================================================================
* ds_lowcorner.sp: lower -3 dB corner, drive down to 1 mHz
* ==========================================================================

.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/dcpins.inc

* ---- run state -----------------------------------------------------------
VPDS   pds   0    0
RPD    pds   PD   1k
VRSTS  rsts  0    0
RRST   rsts  RST  1k

* ---- differential drive --------------------------------------------------
VCM  cm  0   {vdd/2}
VD   lp  cm  dc       0   ac  0.5
ED   ln  cm  lp       cm  -1

* The DC pins' 1e20 H still read 6e17 ohm at 1 mHz, over a hundred times the servo's Rs at
* the slow corner, so they stay out of the measured corner.
.control
ac dec 20 1m 1k
let g = mag(v(out)/(v(lp)-v(ln)))
wrdata lowcorner.dat g
.endc
.end
