drift: OUT's DC level from 10 ms to 2 s after wake-up, no signal
* ==========================================================================
* drift.sp: OUT - VMID and OUT - AZ over two seconds after wake-up
* ==========================================================================
* The clock stops after 100 periods (3 ms): the sequencer is idle once reset ends, and 65,000
* clock periods would cost more time steps than the rest of the run.

.param tpd=0.5m
.include $ROOT/cir/channel.sp
.include $ROOT/benches/inc/front.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST OVH OVS channel

* ---- clock: 100 periods, PD as in clock_pd.inc ---------------------------
VCLKS  clks  0       PULSE(0 {vdd18} {2*tramp} 5n 5n {0.5/32768-5n} {1/32768} 100)
RCLK   clks  CLK32K  1k
VPDS   pds   0       PWL(0 0 {tramp} {vdd18} {tpd} {vdd18} {tpd+5n} 0)
RPD    pds   PD      1k
.include $ROOT/benches/inc/seq_cosim.inc

* ---- leads ---------------------------------------------------------------
VCM  cm  0   {vdd/2}
VLP  lp  cm  0.3
VLN  ln  cm  0

.options method=gear
* Gear and 20 us steps, because the floating wells drift by an integration charge error that
* grows with the step. The slow figure still moves by about 3.5 mV between 20 and 10 us steps.

.control
set numdgt=15
save v(out) v(xdut.xl.vmid) v(xdut.xl.az)
tran 10u 2 0 20u uic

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
.endc
.end
