func: the whole channel in transient after wake-up, gain of a differential sine
* ==========================================================================
* func.sp: transient gain of the whole channel
* ==========================================================================

.param tpd=0.5m arec=1
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads ---------------------------------------------------------------
VCM   cm   0    {vdd/2}
VOFF  cmo  cm   0.3
VSP   lp   cmo  SIN(0 0.75m 10 10m)
VSN   ln   cm   SIN(0 -0.75m 10 10m)

.control
* 15 digits: at the reset edge ngspice takes time points closer than 10 digits resolve
set numdgt=15
save v(out) v(lp) v(ln) v(ovl)
tran 10u 130m 0 50u uic
wrdata func.dat v(out) v(lp)-v(ln)

* ---- recovery flag: stays low in the normal mode ----
meas tran ovl_hi max v(ovl) from=1m to=130m
echo "ovl_max_v = $&ovl_hi"
.endc
.end
