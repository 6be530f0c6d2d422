ac: small-signal gain, upper -3 dB frequency and supply rejection of the channel, run state
* ==========================================================================
* ac.sp: differential gain, upper corner and supply rejection
* ==========================================================================
* The channel in its run state (PD and RST low from the bench), driven differentially through
* the two 1 Mohm leads around a common mode of VDD/2; the floating nodes are pinned to their
* after-reset state (dcpins.inc). post: meas.f3db (gain at 10 and 100 Hz, upper -3 dB
* frequency). A second sweep drives VDD alone; psrr_50hz_db is the differential gain over the
* gain from VDD at 50 Hz (input-referred).
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST channel
.include $ROOT/benches/inc/dcpins.inc

* ---- run state: logic levels through the 1 kohm of a driving gate
VPDS  pds   0  0
RPD   pds   PD 1k
VRSTS rsts  0  0
RRST  rsts  RST 1k

* ---- differential drive, split by the bench: lp - ln = 1 (ac)
VCM  cm  0   {vdd/2}
VD   lp  cm  dc 0 ac 0.5
ED   ln  cm  lp cm -1

.control
ac dec 20 0.1 10k
let g = mag(v(out)/(v(lp)-v(ln)))
wrdata ac_gain.dat g
meas ac adm find g at=50
set adm_vv = "$&adm"

* ---- supply rejection: VDD alone
alter VD acmag=0
alter VDD acmag=1
ac lin 1 50 50
let gs = mag(v(out)/v(vdd))
let psrr_50hz_db = 20*log10($adm_vv/gs)
echo "psrr_50hz_db = $&psrr_50hz_db"
.endc
.end
