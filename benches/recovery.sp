recovery: automatic recovery from a 50 mV differential step at the leads, AREC high
* ==========================================================================
* recovery.sp: 50 mV input step, railed OUT, recovery reset
* ==========================================================================
* Integration: trapezoidal (ngspice's default), largest step 50 us; make step-crossing reruns it at half.

.param tpd=0.5m tstep=5m arec=1
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads: 300 mV electrode offset, 50 mV step at tstep -----------------
VCM  cm  0   {vdd/2}
VLP  lp  cm  PWL(0 0.3 {tstep} 0.3 {tstep+1u} 0.35)
VLN  ln  cm  0

.control
set numdgt=15
save v(out) v(xdut.xl.vmid) v(ovl) v(vdd18)
tran 10u 225m 0 50u uic
wrdata recovery.dat v(out) v(xdut.xl.vmid) v(ovl) v(vdd18)
.endc
.end
