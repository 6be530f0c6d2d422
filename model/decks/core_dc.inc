* ==========================================================================
* model/decks/core_dc.inc: output swing of the core, AZ at VMID
* ==========================================================================
.include @ROOT@/benches/inc/front.inc
XSW  vdd18 0 PD RST pd_t pd_b rst_t rst_b vdd 0 0 ovh ovs swdrv
XB   vdd 0 ibias pd_t pd_b vb vbp2 iba vmid out vbo bias
XC   vdd 0 inp inn vb az vmid iba vbp2 out rst_t core

* ---- run state -----------------------------------------------------------
VPDS   pds   0    0
RPD    pds   PD   1k
VRSTS  rsts  0    0
RRST   rsts  RST  1k

* ---- wells and AZ held; leads idle ---------------------------------------
VWP    inp   0     @VDD@
VWN    inn   0     @VDD@
VAZ    az    vmid  0
VLP    lp    0     0
VLN    ln    0     0

.control
* INN across VDD: OUT runs from one limit to the other
dc VWN @SWING_LO@ @SWING_HI@ 0.5m
wrdata core_dc.dat v(out)
.endc
