* ==========================================================================
* standin.inc: resistors of known current in place of the channel
* ==========================================================================
* Same pins as channel. VDD draws exactly 80 nA at vdd = 0.7 V; IBIAS sinks the bench's bias
* at 50 mV, far inside its source's compliance, so the bias stays 5 nA; the 1.8 V domain draws
* 1 uA, which iq must not count.
.subckt iq_standin VDD VDD18 VSS LEADP LEADN OUT IBIAS PD RST
RVDD    VDD    VSS  8.75meg
RVDD18  VDD18  VSS  1.8meg
RIBIAS  IBIAS  VSS  10meg
ROUT    OUT    VSS  1g
RLEADP  LEADP  VSS  1g
RLEADN  LEADN  VSS  1g
RPD     PD     VSS  1g
RRST    RST    VSS  1g
.ends iq_standin
