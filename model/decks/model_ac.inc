* ==========================================================================
* model/decks/model_ac.inc: fitted model's gain, ac bench drive
* ==========================================================================
XCH vdd 0 leadp leadn out PD RST channel_fit
VDD    vdd   0     @VDD@

* ---- leads and load, as front.inc ----------------------------------------
RLP    lp    leadp  1meg
RLN    ln    leadn  1meg
CLOAD  out   0      1p
CSAMP  out   0      1p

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
wrdata model_gain.dat g
.endc
