wake: wake-up after PD falls, with a 300 mV electrode offset, the sequencer in d_cosim
* ==========================================================================
* wake.sp: wake-up and bias start-up after PD falls
* ==========================================================================

.param tpd=0.5m
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/clock_pd.inc
.include $ROOT/benches/inc/seq_cosim.inc

* ---- leads ---------------------------------------------------------------
VCM  cm  0   {vdd/2}
VLP  lp  cm  0.3
VLN  ln  cm  0

.control
* 15 digits: at the reset edge ngspice takes time points closer than 10 digits resolve
set numdgt=15
save v(out) v(xdut.xl.vmid) @m.xdut.xl.xb.xmr1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xmc1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xma1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xmp1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xdt.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2u 10.8m 0 20u uic
wrdata wake.dat v(out) @m.xdut.xl.xb.xmr1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xmc1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xma1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xmp1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xdt.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran vout10 find v(out) at=10.5m
meas tran vmid10 find v(xdut.xl.vmid) at=10.5m
let out_10ms_mv = 1000*vout10
let vmid_10ms_mv = 1000*vmid10
let out_minus_vmid_10ms_mv = 1000*(vout10-vmid10)
echo "out_10ms_mv = $&out_10ms_mv"
echo "vmid_10ms_mv = $&vmid_10ms_mv"
echo "out_minus_vmid_10ms_mv = $&out_minus_vmid_10ms_mv"
.endc
.end
