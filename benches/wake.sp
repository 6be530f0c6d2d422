wake: wake-up after PD falls, with a 300 mV electrode offset, the sequencer in d_cosim
* ==========================================================================
* wake.sp: wake-up and bias start-up after PD falls
* ==========================================================================

.param tpd=0.5m arec=1
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads ---------------------------------------------------------------
VCM  cm  0   {vdd/2}
VLP  lp  cm  0.3
VLN  ln  cm  0

.control
* 15 digits: at the reset edge ngspice takes time points closer than 10 digits resolve
set numdgt=15
save v(out) v(xdut.xl.vmid) v(xdut.xl.az) v(rst) @m.xdut.xl.xb.xmr1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xmc1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xma1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xmp1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xb.xdt.msky130_fd_pr__pfet_01v8_lvt[id]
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

* ---- AZ over the last 0.1 ms of reset ------------------------------------
* Read up to 5 us before RST falls, ahead of S4's release charge.
meas tran vrst_on find v(rst) at=1m
let vrst_half = 0.5*vrst_on
meas tran t_rst_fall when v(rst)=vrst_half fall=1 td=0.6m
if t_rst_fall > 0.7m
  let t_az1 = t_rst_fall - 5u
  let t_az0 = t_az1 - 0.1m
  meas tran vaz0 find v(xdut.xl.az) at=$&t_az0
  meas tran vaz1 find v(xdut.xl.az) at=$&t_az1
  let az_settle_uv = 1e6*(vaz1 - vaz0)
  let t_rst_fall_ms = 1000*(t_rst_fall - 0.5m)
  echo "t_rst_fall_ms = $&t_rst_fall_ms"
  echo "az_settle_uv = $&az_settle_uv"
else
  echo "wake: error: no falling edge of RST found after PD fell"
end
.endc
.end
