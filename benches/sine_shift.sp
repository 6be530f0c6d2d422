sine_shift: OUT's mean under a 150 mV-peak 10 Hz sine against its level before
* ==========================================================================
* sine_shift.sp: baseline shift under a large sine
* ==========================================================================
* Integration: Gear, largest step 100 us; make step-crossing reruns it at half.
* A servo resistor that conducted more one way than the other would rectify the sine and move
* OUT's mean by tens of millivolts within a few of the corner's time constants. The sine runs
* from ton to tend, about three time constants at 0.52 Hz.

.param tpd=0.5m arec=1 ton=100m tend=1.1
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS REF channel
.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads: 300 mV electrode offset, 1.5 mV-peak 10 Hz sine from ton to tend ----
VCM   cm   0    {vdd/2}
VOFF  cmo  cm   0.3
BSIG  sig  0    V = (time > ton && time < tend) ? 1.5m*sin(2*pi*10*(time - ton)) : 0
ESP   lp   cmo  sig  0   0.5
ESN   ln   cm   sig  0  -0.5

.options method=gear

.control
set numdgt=15
save v(out) v(ovl)
tran 100u 1.12 0 100u uic
wrdata sine_shift.dat v(out)

* ---- no recovery may run under the sine ----
meas tran ovl_hi max v(ovl) from=5m to=1.12
echo "ovl_max_v = $&ovl_hi"
.endc
.end
