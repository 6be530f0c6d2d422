* ==========================================================================
* model/decks/fbnet_rs_ac.inc: Rs conductance at zero volts
* ==========================================================================
XFB vdd vss leadp leadn inp inn out az rst rst_b fbnet

* ---- every port held, run state ------------------------------------------
VVDD   vdd    0  @VDD@
VVSS   vss    0  0
VLP    leadp  0  @VCM@
VLN    leadn  0  @VCM@
VINP   inp    0  @VDD@
VINN   inn    0  @VDD@
VOUT   out    0  dc @VCM@  ac 1
VAZ    az     0  @VCM@
VRST   rst    0  0
VRSTB  rst_b  0  @VDD18@

* ---- Rs ladder pinned to OUT at DC ---------------------------------------
* For corners where fbnet_rs.inc has no DC solution: the pins impose the after-reset state of
* dcpins.inc, and at the analysed frequencies 1e30 H is open and the ladder's femtofarads are
* far above its resistance.
LPINN1  xfb.n1  out  1e30
LPINM1  xfb.m1  out  1e30
LPINM2  xfb.m2  out  1e30

.control
echo "* Rs at zero volts, ladder pinned" > fbnet_rs_ac.txt
op
let i_leak = i(VAZ)
echo "i_az0 = $&i_leak" >> fbnet_rs_ac.txt
ac lin 1 @F_LO@ @F_LO@
let g_lo = real(i(VAZ))
echo "g_lo = $&g_lo" >> fbnet_rs_ac.txt
ac lin 1 @F_HI@ @F_HI@
let g_hi = real(i(VAZ))
echo "g_hi = $&g_hi" >> fbnet_rs_ac.txt
.endc
