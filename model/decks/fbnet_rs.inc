* ==========================================================================
* model/decks/fbnet_rs.inc: Rs I-V curve, DC sweep
* ==========================================================================
XFB vdd vss leadp leadn inp inn out az rst rst_b fbnet

* ---- every port held, run state ------------------------------------------
VVDD   vdd    0  @VDD@
VVSS   vss    0  0
VLP    leadp  0  @VCM@
VLN    leadn  0  @VCM@
VINP   inp    0  @VDD@
VINN   inn    0  @VDD@
VOUT   out    0  @VCM@
VAZ    az     0  @VCM@
VRST   rst    0  0
VRSTB  rst_b  0  @VDD18@

* The ladder's inner nodes reach the rest of the circuit through junctions alone. At the slow
* corner ngspice finds no operating point for them (a singular matrix, then its transient
* fallback, whose currents are charging currents), and model/fit.py refuses the run.
.control
* OUT about AZ: AZ's source takes the ladder's current less AZ's leakage
dc VOUT @RS_LO@ @RS_HI@ 10m
let i_rs = i(VAZ)
wrdata fbnet_rs.dat i_rs
.endc
