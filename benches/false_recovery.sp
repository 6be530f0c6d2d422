false_recovery: a 150 mV-peak sine for two frames, then 2 s of ECG beats, AREC high; the sine's shift of OUT's mean
* ==========================================================================
* false_recovery.sp: no recovery with a full-scale sine or a beat train
* ==========================================================================
* Integration: trapezoidal (ngspice's default), largest step 250 us; make step-crossing reruns it at half.
* The beat train is the datasheet record's sum of Gaussians at 72 beats a minute, 1 mV R
* waves, written as a source of time. The sine runs from ton to tecg, ten whole cycles. A servo
* resistor that conducted more one way than the other would rectify it and move OUT's mean, which
* sine_shift.dat gives against OUT's level before ton.

.param tpd=0.5m ton=0.1 tecg=1.1 beat=0.8333333333
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.param arec=1
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads: 300 mV electrode offset, signal split between the leads ------
VCM   cm   0    {vdd/2}
VOFF  cmo  cm   0.3
BSIG  sig  0    V = time < ton ? 0 : (time < tecg ? 1.5m*sin(2*pi*10*(time - ton)) : ecg_mv(time - tecg)*1m)
ESP   lp   cmo  sig  0   0.5
ESN   ln   cm   sig  0  -0.5

* ---- one beat: P, Q, R, S, T (centre from R s, amplitude mV, width s) ----
.func gw(x, c, w) {exp(-0.5*((x - c)/w)*((x - c)/w))}
.func phase(u) {(u/beat - floor(u/beat) - 0.5)*beat}
.func ecg_mv(u) {0.15*gw(phase(u), -0.2, 0.025) - 0.12*gw(phase(u), -0.025, 0.01)
+ + 1.0*gw(phase(u), 0, 0.01) - 0.25*gw(phase(u), 0.025, 0.01) + 0.3*gw(phase(u), 0.25, 0.04)}

.control
set numdgt=15
save v(out) v(xdut.xl.vmid) v(ovl) v(vdd18)
tran 100u 3.1 0 250u uic
wrdata false_recovery.dat v(out) v(xdut.xl.vmid) v(ovl) v(vdd18)
wrdata sine_shift.dat v(out)
.endc
.end
