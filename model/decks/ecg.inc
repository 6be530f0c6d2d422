* ==========================================================================
* model/decks/ecg.inc: fitted model through the synthetic ECG record
* ==========================================================================
XCH vdd 0 leadp leadn out PD RST channel_fit
VDD    vdd   0     @VDD@

* ---- leads and load, as front.inc ----------------------------------------
RLP    lp    leadp  1meg
RLN    ln    leadn  1meg
CLOAD  out   0      1p
CSAMP  out   0      1p

* ---- PD falls, RST follows 34 clock periods later (1 kohm, 5 ns edges) ---
VPDS   pds   0    PWL(0 @VDD18@ @T_PD@ @VDD18@ @T_PD_END@ 0)
RPD    pds   PD   1k
VRSTS  rsts  0    PWL(0 @VDD18@ @T_RST@ @VDD18@ @T_RST_END@ 0)
RRST   rsts  RST  1k

* ---- 50 Hz common mode, 300 mV electrode offset, record split ------------
VCM    cm    0    SIN(@VCM@ @CM_PEAK@ 50)
VOFF   cmo   cm   @OFFSET@
AECG   %vd([lp cmo]) ecgsrc
.model ecgsrc filesource (file="ecg.pwl" amploffset=[0] amplscale=[0.5]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
ELN    ln    cm   lp  cmo  -1

.control
* 15 digits: around the PD and RST edges ngspice takes time points closer than 10 digits resolve
set numdgt=15
save v(out) v(lp) v(ln)
tran @STEP@ @T_END@ 0 @STEP@
let vin = v(lp)-v(ln)
wrdata ecg_record.dat v(out) vin
.endc
