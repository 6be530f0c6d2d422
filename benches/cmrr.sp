cmrr: common-mode rejection at 50 Hz, in transient after wake-up (mismatch samples at slow)
* ==========================================================================
* cmrr.sp: common-mode rejection at 50 Hz after wake-up
* ==========================================================================
* A transient, not an .ac: at slow (ss, 0 C) the run state has no DC solution in ngspice (the
* input wells and Cs hold what reset left on them, through conductances near 1e-19 S), so the
* state is reached the way the chip reaches it: the sequencer in d_cosim wakes the channel (PD
* falls at 0.5 ms, reset released about 1.05 ms later) with the 300 mV electrode offset on
* LEADP. Then, through the 1 Mohm leads, a 1 mV-peak differential 50 Hz sine from 5 to 45 ms,
* and a 10 mV-peak common-mode 50 Hz sine from 45 to 85 ms (each starts and stops at a zero
* crossing). post: meas.cmrr fits the second period of each (25-45 ms, 65-85 ms) and prints
* adm_db, acm_db and cmrr_50hz_db; the deck prints OUT - VMID at 4.5 ms (out_dc_mv). signoff
* draws the capacitors' and transistors' mismatch for each sample. ngspice's devices are
* noiseless in transient, so the fits see only the drive.
.param tpd=0.5m
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST channel
.include $ROOT/benches/inc/clock_pd.inc
.include $ROOT/benches/inc/seq_cosim.inc
VCM cm 0 {vdd/2}
BLP lp cm V = 0.3 + 0.5m*sin(2*pi*50*(time-5m))*(u(time-5m)-u(time-45m)) + 10m*sin(2*pi*50*(time-45m))*u(time-45m)
BLN ln cm V = -0.5m*sin(2*pi*50*(time-5m))*(u(time-5m)-u(time-45m)) + 10m*sin(2*pi*50*(time-45m))*u(time-45m)
.control
* 15 digits: at the reset edge ngspice takes time points closer than 10 digits resolve
set numdgt=15
save v(out) v(lp) v(ln) v(xdut.xl.vmid)
tran 10u 85m 0 50u uic
wrdata cmrr.dat v(out) v(lp)-v(ln) (v(lp)+v(ln))/2
* OUT's DC level in each sample, before the differential drive starts (design review DR2)
meas tran vout4 find v(out) at=4.5m
meas tran vmid4 find v(xdut.xl.vmid) at=4.5m
let out_dc_mv = 1000*(vout4-vmid4)
echo "out_dc_mv = $&out_dc_mv"
.endc
.end
