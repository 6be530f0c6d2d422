* ==========================================================================
* model/decks/fbnet.inc: capacitors of fbnet alone
* ==========================================================================
XFB vdd vss leadp leadn inp inn out az rst rst_b fbnet

* ---- every port held, run state ------------------------------------------
VVDD   vdd    0  @VDD@
VVSS   vss    0  0
VLP    leadp  0  dc @VCM@  ac 0
VLN    leadn  0  dc @VCM@  ac 0
VINP   inp    0  dc @VDD@  ac 0
VINN   inn    0  dc @VDD@  ac 0
VOUT   out    0  dc @VCM@  ac 0
VAZ    az     0  dc @VCM@  ac 0
VRST   rst    0  0
VRSTB  rst_b  0  @VDD18@

* At the slow corner the operating point below is ngspice's transient fallback (the Rs ladder has
* no DC solution there); MIMs and junction capacitances hardly move with it, so it serves here.
.control
echo "* fbnet capacitances (F) at 100 Hz" > fbnet_caps.txt

* ---- Cin: LEADP to INP, LEADN to INN -------------------------------------
alter VLP acmag=1
ac lin 1 100 100
let cin_p = abs(imag(i(VINP)))/(2*pi*100)
echo "cin_p = $&cin_p" >> fbnet_caps.txt
alter VLP acmag=0
alter VLN acmag=1
ac lin 1 100 100
let cin_n = abs(imag(i(VINN)))/(2*pi*100)
echo "cin_n = $&cin_n" >> fbnet_caps.txt
alter VLN acmag=0

* ---- whole summing nodes ---------------------------------------------------
alter VINP acmag=1
ac lin 1 100 100
let cnode_p = abs(imag(i(VINP)))/(2*pi*100)
echo "cnode_p = $&cnode_p" >> fbnet_caps.txt
alter VINP acmag=0
alter VINN acmag=1
ac lin 1 100 100
let cnode_n = abs(imag(i(VINN)))/(2*pi*100)
echo "cnode_n = $&cnode_n" >> fbnet_caps.txt
alter VINN acmag=0

* ---- Cf: OUT to INN ------------------------------------------------------
alter VOUT acmag=1
ac lin 1 100 100
let cf_n = abs(imag(i(VINN)))/(2*pi*100)
echo "cf_n = $&cf_n" >> fbnet_caps.txt
alter VOUT acmag=0

* ---- Cs: AZ to VDD and to VSS --------------------------------------------
alter VAZ acmag=1
ac lin 1 100 100
let cs_vdd = abs(imag(i(VVDD)))/(2*pi*100)
let cs_vss = abs(imag(i(VVSS)))/(2*pi*100)
echo "cs_vdd = $&cs_vdd" >> fbnet_caps.txt
echo "cs_vss = $&cs_vss" >> fbnet_caps.txt
.endc
