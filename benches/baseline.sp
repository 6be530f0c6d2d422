baseline: a 1.5 mV electrode step parks OUT inside the hard window, AREC high
* ==========================================================================
* baseline.sp: parked baseline brought back by the soft window
* ==========================================================================
* Integration: Gear, largest step 100 us; make step-crossing reruns it at half.
* Gear, because the floating wells drift by an integration error that grows with the step.

.param tpd=0.5m tstep=5m arec=1
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads: 300 mV electrode offset, 1.5 mV step at tstep ----------------
VCM  cm  0   {vdd/2}
VLP  lp  cm  PWL(0 0.3 {tstep} 0.3 {tstep+1u} 0.3015)
VLN  ln  cm  0

.options method=gear

.control
set numdgt=15
save v(out) v(xdut.xl.vmid) v(ovl) v(vdd18)
tran 100u 2.105 0 100u uic
wrdata baseline.dat v(out) v(xdut.xl.vmid) v(ovl) v(vdd18)
.endc
.end
