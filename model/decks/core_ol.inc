* ==========================================================================
* model/decks/core_ol.inc: open-loop response of the core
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

* ---- wells: measured Cin from the leads, held at VDD at DC ---------------
CTP    leadp  inp  @CIN@
CTN    leadn  inn  @CIN@
LWP    inp    vdd  1e20
LWN    inn    vdd  1e20

* ---- OUT: Cf's load beside front.inc's 2 pF; AZ held or driven -----------
* AZ follows OUT at DC through 1e20 H, so the aux pair servos OUT to VMID; 1 F holds it at AC
CFL    out   0     @CF@
LAZ    out   az    1e20
CAZ    az    azd   1
VAZ    azd   vmid  dc 0  ac 0

* ---- differential drive --------------------------------------------------
VCM    cm    0     @VCM@
VD     lp    cm    dc 0  ac 0.5
ED     ln    cm    lp    cm  -1

.control
* ---- OUT over the wells' difference --------------------------------------
ac dec 20 0.01 100meg
let a_ol = v(out)/(v(inp)-v(inn))
wrdata core_ol.dat a_ol

* ---- aux pair: OUT over AZ -----------------------------------------------
alter VD acmag=0
alter VAZ acmag=1
ac dec 10 0.1 10
let a_az = v(out)/v(az)
wrdata core_aux.dat a_az
.endc
