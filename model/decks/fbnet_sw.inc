* ==========================================================================
* model/decks/fbnet_sw.inc: summing node leakage and reset switches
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

* ---- Rs ladder pinned to OUT at DC ---------------------------------------
* As in dcpins.inc, so that the run state has a DC solution at every corner; nothing of the
* ladder reaches INN, whose leakage is all this part reads.
LPINN1  xfb.n1  out  1e20
LPINM1  xfb.m1  out  1e20
LPINM2  xfb.m2  out  1e20

.control
* ---- run: INN stepped below VDD (Rw, S1 off) -----------------------------
dc VINN @WELL_LO@ @VDD@ 5m
let i_well = i(VINN)
wrdata fbnet_well.dat i_well

* ---- reset: S1 from INN to VDD, S4 from OUT to AZ ------------------------
alter VRST dc=@VDD18@
alter VRSTB dc=0
dc VINN @WELL_LO@ @VDD@ 5m
let i_pin = i(VINN)
wrdata fbnet_pin.dat i_pin
dc VOUT @AZ_LO@ @AZ_HI@ 5m
let i_az = -i(VAZ)
wrdata fbnet_az.dat i_az
.endc
