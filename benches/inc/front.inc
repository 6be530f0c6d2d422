* ==========================================================================
* front.inc: supplies, bias, leads and load around the channel
* ==========================================================================

* ---- supplies ------------------------------------------------------------
* transient benches run with uic from the ramp, PD held high while it lasts
.param tramp=50u
VDD    vdd    0      dc  {vdd}    PWL(0 0 {tramp} {vdd})
VDD18  vdd18  0      dc  {vdd18}  PWL(0 0 {tramp} {vdd18})

* ---- bench bias: 5 nA from VDD, PMOS-like compliance ---------------------
* The source stops as IBIAS nears VDD, as when the macro opens IBIAS in power-down. VIBM is its
* ammeter.
VIBM   vdd    ibsrc  0
BIB ibsrc ibias I=5n*(1-exp(-max(V(ibsrc)-V(ibias),0)/0.025))

* ---- electrode source resistances ----------------------------------------
RLP    lp   leadp  1meg
RLN    ln   leadn  1meg

* ---- load: wiring and pad, converter's sampling capacitor ----------------
CLOAD  out  0      1p
CSAMP  out  0      1p
