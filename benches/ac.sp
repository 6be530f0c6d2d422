ac: small-signal gain, upper -3 dB frequency and supply rejection of the channel, run state
* ==========================================================================
* ac.sp: differential gain, upper corner and supply rejection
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

.control
ac dec 20 0.1 10k
let g = mag(v(out)/(v(lp)-v(ln)))
wrdata ac_gain.dat g
meas ac adm find g at=50
set adm_vv = "$&adm"

* ---- supply rejection: VDD alone, input-referred -------------------------
alter VD acmag=0
alter VDD acmag=1
ac lin 1 50 50
let gs = mag(v(out)/v(vdd))
let psrr_50hz_db = 20*log10($adm_vv/gs)
echo "psrr_50hz_db = $&psrr_50hz_db"
.endc
.end
