func: the whole channel in transient after wake-up, gain of a differential sine
* ==========================================================================
* func.sp: transient gain of the whole channel
* ==========================================================================
* The sequencer in d_cosim wakes the channel (PD falls at 0.5 ms, reset released about 1.05 ms
* later) with a 300 mV electrode offset on LEADP; a 10 Hz differential sine of 1.5 mV peak
* (150 mV peak at OUT, the channel's full swing budget) starts at 10 ms, split between the two
* leads. post: meas.sinefit fits the sine to OUT and to lp - ln over 30-130 ms (one period) and
* prints gain_db and OUT's fitted offset.
.param tpd=0.5m
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST channel
.include $ROOT/benches/inc/clock_pd.inc
.include $ROOT/benches/inc/seq_cosim.inc
VCM cm 0 {vdd/2}
VOFF cmo cm 0.3
VSP lp cmo SIN(0 0.75m 10 10m)
VSN ln cm SIN(0 -0.75m 10 10m)
.control
* 15 digits: at the reset edge ngspice takes time points closer than 10 digits resolve
set numdgt=15
save v(out) v(lp) v(ln)
tran 10u 130m 0 50u uic
wrdata func.dat v(out) v(lp)-v(ln)
.endc
.end
