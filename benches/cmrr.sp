cmrr: common-mode rejection at 50 Hz, in transient after wake-up (mismatch samples at slow)
* ==========================================================================
* cmrr.sp: common-mode rejection at 50 Hz after wake-up
* ==========================================================================
* A transient, not an .ac, because at slow the run state has no DC solution in ngspice. The
* sequencer wakes the channel as on the chip before the drive starts.

.param tpd=0.5m arec=1
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads ---------------------------------------------------------------
VCM cm 0 {vdd/2}
BLP lp cm V = 0.3 + 0.5m*sin(2*pi*50*(time-5m))*(u(time-5m)-u(time-45m)) + 10m*sin(2*pi*50*(time-45m))*u(time-45m)
BLN ln cm V = -0.5m*sin(2*pi*50*(time-5m))*(u(time-5m)-u(time-45m)) + 10m*sin(2*pi*50*(time-45m))*u(time-45m)

.control
* 15 digits: at the reset edge ngspice takes time points closer than 10 digits resolve
set numdgt=15
save v(out) v(lp) v(ln) v(xdut.xl.vmid)
tran 10u 85m 0 50u uic
wrdata cmrr.dat v(out) v(lp)-v(ln) (v(lp)+v(ln))/2
* ---- OUT's DC level before the drive -------------------------------------
meas tran vout4 find v(out) at=4.5m
meas tran vmid4 find v(xdut.xl.vmid) at=4.5m
let out_dc_mv = 1000*(vout4-vmid4)
echo "out_dc_mv = $&out_dc_mv"
.endc
.end
