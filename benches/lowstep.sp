lowstep: lower -3 dB corner from the decay of a small step after wake-up
* ==========================================================================
* lowstep.sp: lower -3 dB frequency from a step's decay
* ==========================================================================
* Integration: Gear, largest step 50 us; make step-crossing reruns it at half.
* The corner read in the time domain, as a clocked servo resistor needs it: the channel wakes up
* with the sequencer running, and at tstep a 0.2 mV differential step at the leads moves OUT by
* about 20 mV, which decays with the corner's time constant. 20 mV keeps each element of Rs
* within about 5 mV, where its conduction is linear within a few percent. A corner far below
* 0.4 Hz decays too little in the run, and the measurement then gives no figure.

.param tpd=0.5m arec=1 tstep=80m
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads: 300 mV electrode offset, then a 0.2 mV step with a 100 us edge ----
VCM  cm  0   {vdd/2}
VLP  lp  cm  PWL(0 0.3 {tstep} 0.3 {tstep+100u} 0.3002)
VLN  ln  cm  0

.options method=gear

.control
set numdgt=15
save v(out) v(xdut.xl.vmid) v(ovl)
tran 100u 0.52 0 50u uic
wrdata lowstep.dat v(out) v(xdut.xl.vmid)

* ---- no recovery may run: it would reset the decay ----
meas tran ovl_hi max v(ovl) from=5m to=0.52
echo "ovl_max_v = $&ovl_hi"
.endc
.end
