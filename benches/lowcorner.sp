lowcorner: lower -3 dB corner of the channel, run state, sweep from 1 uHz
* ==========================================================================
* lowcorner.sp: lower -3 dB frequency at every corner
* ==========================================================================
* The sweep starts at 1 uHz so that the corner is found at slow too (near 0.2 mHz). Should it
* still lie below, meas.flow prints the sweep's lowest frequency as a bound, flagged.

.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/dcpins_deep.inc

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
ac dec 20 1u 1k
let g = mag(v(out)/(v(lp)-v(ln)))
wrdata lowcorner.dat g
.endc
.end
