* ==========================================================================
* front.inc: supplies, bias, leads and load around the channel
* ==========================================================================
* front.inc: the bench around the channel, shared by the channel benches (hand-written)
*
* Supplies from {vdd} and {vdd18}; the 5 nA bench bias; the electrode leads' 1 Mohm source
* resistances from the bench's lead nets lp, ln to the macro's LEADP, LEADN; the load on out.
* The deck that includes this file instantiates the macro (XDUT, on nets vdd vdd18 0 leadp leadn
* out ibias PD RST), drives lp, ln, PD and RST (or CLK32K and PD with the sequencer) and names
* the analyses.
*
* Bench bias: 5 nA drawn from VDD into IBIAS with the compliance of a PMOS current source: the
* current falls to zero as IBIAS rises to within a few kT/q of VDD (so it stops when the macro
* opens IBIAS in power-down). VIBM is its ammeter: iq subtracts this current, pd counts it.
* supplies: DC values for the operating point; transient benches run with uic from a ramp
* (PD held high by clock_pd.inc while the supplies come up, the power-up rule)
.param tramp=50u
VDD   vdd   0  dc {vdd}    PWL(0 0 {tramp} {vdd})
VDD18 vdd18 0  dc {vdd18}  PWL(0 0 {tramp} {vdd18})
VIBM vdd ibsrc 0
BIB ibsrc ibias I=5n*(1-exp(-max(V(ibsrc)-V(ibias),0)/0.025))
* electrode source resistances
RLP lp leadp 1meg
RLN ln leadn 1meg
* load: 1 pF of wiring and pad plus the converter's 1 pF sampling capacitor
CLOAD out 0 1p
CSAMP out 0 1p
