iq: active supply current after wake-up, bench bias excluded
* ==========================================================================
* iq.sp: active supply current after wake-up
* ==========================================================================
* The bench bias source draws its 5 nA from VDD too: iq_meas.inc takes it off.

.param tpd=0.2m arec=1
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads ---------------------------------------------------------------
VCM  cm  0   {vdd/2}
VLP  lp  cm  0
VLN  ln  cm  0

.control
tran 2u 5m 0 20u uic
.endc
.include $ROOT/benches/inc/iq_meas.inc
.end
