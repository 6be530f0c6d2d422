iq: active supply current after wake-up, bench bias excluded
* ==========================================================================
* iq.sp: active supply current after wake-up
* ==========================================================================
* The whole channel with the sequencer in d_cosim: PD falls at 0.2 ms, the sequencer releases
* reset about 1.05 ms later; the mean VDD current is taken over 3-5 ms, after the servo and
* bias have settled (an idle current from a transient, not from an operating point), less the
* bench's 5 nA bias source, which is drawn from VDD too.
.param tpd=0.2m
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST channel
.include $ROOT/benches/inc/clock_pd.inc
.include $ROOT/benches/inc/seq_cosim.inc
VCM cm 0 {vdd/2}
VLP lp cm 0
VLN ln cm 0
.control
tran 2u 5m 0 20u uic
.endc
.include $ROOT/benches/inc/iq_meas.inc
.end
