ds_overload: AREC low, recovery from a 50 mV input step by a PD pulse (datasheet)
* ==========================================================================
* ds_overload.sp: input overload, then recovery through PD
* ==========================================================================

.param tpd=0.5m tstep=12m tpd2on=20m tpd2=21m arec=0
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel

* ---- PD: wake-up at tpd, pulse from tpd2on to tpd2 (digital clock) -------
VPDS   pds   0       PWL(0 0 {tramp} {vdd18} {tpd} {vdd18} {tpd+5n} 0
+                        {tpd2on} 0 {tpd2on+5n} {vdd18} {tpd2} {vdd18} {tpd2+5n} 0)
RPD    pds   PD      1k
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads: 300 mV electrode offset, 50 mV differential step at tstep ----
VCM  cm  0   {vdd/2}
VLP  lp  cm  PWL(0 0.3 {tstep} 0.3 {tstep+1u} 0.35)
VLN  ln  cm  0

.control
set numdgt=15
save v(out) v(xdut.xl.vmid) @m.xdut.xl.xb.xmr1.msky130_fd_pr__nfet_01v8[id]
tran 2u 31.5m 0 20u uic
wrdata overload.dat v(out) @m.xdut.xl.xb.xmr1.msky130_fd_pr__nfet_01v8[id]

* ---- OUT before the step and while railed --------------------------------
meas tran vout_pre find v(out) at=11.9m
meas tran vout_rail find v(out) at=19.9m
meas tran vmid_rail find v(xdut.xl.vmid) at=19.9m
let out_pre_step_mv = 1000*vout_pre
let out_railed_mv = 1000*vout_rail
let out_minus_vmid_railed_mv = 1000*(vout_rail-vmid_rail)
echo "out_pre_step_mv = $&out_pre_step_mv"
echo "out_railed_mv = $&out_railed_mv"
echo "out_minus_vmid_railed_mv = $&out_minus_vmid_railed_mv"
.endc
.end
