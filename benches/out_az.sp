out_az: OUT - AZ across the servo's Rs in steady state, junction leakage included
* ==========================================================================
* out_az.sp: steady-state voltage across the servo resistor
* ==========================================================================
* A long run, not an operating point: at slow the ladder's nodes carry under 1e-17 A and
* ngspice finds no DC solution for them (doc/failures.md, 13 and 31). The network starts from
* the state that reset leaves (every ladder node and AZ at OUT) with OUT held at mid-supply,
* and runs for 1e6 s, about 30 Rs Cs at slow and far more at typ and fast. The change over the
* second half of the run is printed to show that the figure has settled.

.include $ROOT/cir/channel.sp

* ---- network alone, run state --------------------------------------------
XFB  vdd  0  leadp  leadn  inp  inn  out  az  rst  rst_b  fbnet
XRSW 0  xfb.m1  xfb.m2  fbnet_rs_wells
VDD    vdd    0  {vdd}
VOUT   out    0  {vdd/2}
VLP    leadp  0  {vdd/2}
VLN    leadn  0  {vdd/2}
VINP   inp    0  {vdd}
VINN   inn    0  {vdd}
VRST   rst    0  0
VRSTB  rst_b  0  {vdd18}

* ---- start from the end of reset -----------------------------------------
.ic v(az)={vdd/2} v(xfb.n1)={vdd/2} v(xfb.m1)={vdd/2} v(xfb.m2)={vdd/2}

.options method=gear

.control
set numdgt=15
save v(out) v(az) v(xfb.m1) v(xfb.m2)
tran 1 1e6 0 2e4 uic
meas tran vout_end find v(out) at=1e6
meas tran vaz_end  find v(az)  at=1e6
meas tran vaz_half find v(az)  at=5e5
let out_az_mv       = 1000*(vout_end - vaz_end)
let out_az_drift_uv = 1e6*(vaz_end - vaz_half)
echo "out_az_mv = $&out_az_mv"
echo "out_az_drift_uv = $&out_az_drift_uv"
.endc
.end
