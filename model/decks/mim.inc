* ==========================================================================
* model/decks/mim.inc: the core's Miller capacitors as drawn
* ==========================================================================
* one kit MIM of each size read from the core's netlist: Cc (OUT to Y), Cc2 (OUT to YC, reset)
XMCC   ncc   0  sky130_fd_pr__cap_mim_m3_1  w=@CC_W@   l=@CC_L@
XMCC2  ncc2  0  sky130_fd_pr__cap_mim_m3_1  w=@CC2_W@  l=@CC2_L@
VCC    ncc   0  dc 0  ac 1
VCC2   ncc2  0  dc 0  ac 1

.control
ac lin 1 100 100
let cc = abs(imag(i(VCC)))/(2*pi*100)
let cc2 = abs(imag(i(VCC2)))/(2*pi*100)
echo "* core Miller capacitors (F) at 100 Hz" > mim_caps.txt
echo "cc = $&cc" >> mim_caps.txt
echo "cc2 = $&cc2" >> mim_caps.txt
.endc
