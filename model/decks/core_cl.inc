* ==========================================================================
* model/decks/core_cl.inc: the wells' own load, loop closed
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

* ---- measured fbnet capacitors; wells and AZ as in core_ol.inc -----------
* With Cf closing the loop, OUT, X and Y move as in the channel; held at AC, OUT would swing Y
* and Miller-multiply the wells' junctions.
CTP    leadp  inp   @CIN@
CTN    leadn  inn   @CIN@
CFN    inn    out   @CF@
CFP    inp    0     @CF@
LWP    inp    vdd   1e20
LWN    inn    vdd   1e20
LAZ    out    az    1e20
CAZ    az     vmid  1

* ---- differential drive --------------------------------------------------
VCM    cm    0     @VCM@
VD     lp    cm    dc 0  ac 0.5
ED     ln    cm    lp    cm  -1

.control
echo "* core wells, loop closed: capacitance (F), conductance (S)" > core_cp.txt

* ---- what Cin feeds in and Cf does not take away, over j omega ----------
ac lin 1 10 10
let y_p = (@CIN@*(v(leadp)-v(inp)) - @CF@*v(inp))/v(inp)
let y_n = (@CIN@*(v(leadn)-v(inn)) - @CF@*(v(inn)-v(out)))/v(inn)
let cp_p = real(y_p)
let cp_n = real(y_n)
echo "cp_p = $&cp_p" >> core_cp.txt
echo "cp_n = $&cp_n" >> core_cp.txt

* the conductance (source junctions forward-biased by tens of mV) at 10 mHz, where it is not
* lost beside the capacitance
ac lin 1 0.01 0.01
let y_p = (@CIN@*(v(leadp)-v(inp)) - @CF@*v(inp))/v(inp)
let y_n = (@CIN@*(v(leadn)-v(inn)) - @CF@*(v(inn)-v(out)))/v(inn)
let gw_p = -2*pi*0.01*imag(y_p)
let gw_n = -2*pi*0.01*imag(y_n)
echo "gw_p = $&gw_p" >> core_cp.txt
echo "gw_n = $&gw_n" >> core_cp.txt
.endc
