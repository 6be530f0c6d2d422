* ==========================================================================
* model/decks/channel_op.inc: supply current, VMID and the output clamp
* ==========================================================================
.include @ROOT@/cir/channel.sp
.include @ROOT@/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include @ROOT@/benches/inc/dcpins.inc

* ---- logic, leads at VDD/2, clamp test current ---------------------------
VPDS   pds   0    0
RPD    pds   PD   1k
VRSTS  rsts  0    0
RRST   rsts  RST  1k
VCM    cm    0    @VCM@
VLP    lp    cm   0
VLN    ln    cm   0
ICL    0     out  0

.control
echo "* channel operating points" > channel_op.txt

* ---- run -----------------------------------------------------------------
op
let i_run = abs(i(VDD)) - abs(i(VIBM))
let v_mid = v(xdut.xl.vmid)
echo "i_active = $&i_run" >> channel_op.txt
echo "vmid = $&v_mid" >> channel_op.txt

* ---- power-down: PD and RST high -----------------------------------------
alter VPDS dc=@VDD18@
alter VRSTS dc=@VDD18@
op
let i_off = abs(i(VDD)) - abs(i(VIBM))
let v_out0 = v(out)
echo "i_pd = $&i_off" >> channel_op.txt
echo "out_pd = $&v_out0" >> channel_op.txt
alter ICL dc=@ICLAMP@
op
let v_out1 = v(out)
echo "out_pd_test = $&v_out1" >> channel_op.txt
.endc
