drift: OUT's DC level from 10 ms to 2 s after wake-up, no signal
* ==========================================================================
* drift.sp: OUT - VMID and OUT - AZ over two seconds after wake-up
* ==========================================================================
* Integration: Gear, largest step 20 us; make step-crossing reruns it at half.
* The clock runs throughout, with AREC high: the run is also two seconds of the normal mode with
* no signal, in which no recovery may start.

.param tpd=0.5m arec=1
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel

.include $ROOT/benches/inc/pd_only.inc
.include $ROOT/benches/inc/modes.inc
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* ---- leads ---------------------------------------------------------------
VCM  cm  0   {vdd/2}
VLP  lp  cm  0.3
VLN  ln  cm  0

.options method=gear
* Gear and 20 us steps, because the floating wells drift by an integration charge error that
* grows with the step. The slow figure still moves by about 3.5 mV between 20 and 10 us steps.

.control
set numdgt=15
save v(out) v(xdut.xl.vmid) v(xdut.xl.az) v(ovl)
tran 10u 2 0 20u uic
wrdata drift_out.dat v(out)

* ---- worst of 10 ms to 2 s -----------------------------------------------
let tw = time - 0.5m
let dout = 1000*(v(out) - v(xdut.xl.vmid))
let drs = 1000*(v(out) - v(xdut.xl.az))
meas tran out_hi max dout from=10.5m to=2
meas tran out_lo min dout from=10.5m to=2
meas tran rs_hi max drs from=10.5m to=2
meas tran rs_lo min drs from=10.5m to=2
meas tran out_end find dout at=2
meas tran rs_end find drs at=2
if abs(out_hi) > abs(out_lo)
  let out_dc_worst_mv = out_hi
else
  let out_dc_worst_mv = out_lo
end
if abs(rs_hi) > abs(rs_lo)
  let rs_dc_worst_mv = rs_hi
else
  let rs_dc_worst_mv = rs_lo
end
echo "out_dc_worst_mv = $&out_dc_worst_mv"
echo "out_dc_2s_mv = $&out_end"
echo "rs_dc_worst_mv = $&rs_dc_worst_mv"
echo "rs_dc_2s_mv = $&rs_end"

* ---- recovery flag: stays low with no signal ----
meas tran ovl_hi max v(ovl) from=2m to=2
echo "ovl_max_v = $&ovl_hi"
.endc
.end
