pd: power-down current from VDD, bench bias included, 1.8 V domain excluded
* ==========================================================================
* pd.sp: power-down supply current
* ==========================================================================
* The bench bias source is included: with IBIAS opened it must read near zero.

.param tpd=1 arec=1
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
tran 2u 2m 0 20u uic
meas tran ivdd avg i(VDD) from=1.5m to=2m
meas tran ibb avg i(VIBM) from=1.5m to=2m
meas tran vout find v(out) at=2m
meas tran vmid find v(xdut.xl.vmid) at=2m
let i_pd_na = 1e9*abs(ivdd)
let i_pd_bench_bias_na = 1e9*abs(ibb)
let out_pd_mv = 1000*vout
let vmid_pd_mv = 1000*vmid
echo "i_pd_na = $&i_pd_na"
echo "i_pd_bench_bias_na = $&i_pd_bench_bias_na"
echo "out_pd_mv = $&out_pd_mv"
echo "vmid_pd_mv = $&vmid_pd_mv"
.endc
.end
