rc: 1 ms RC charged from {vdd}, read at one time constant
* ==========================================================================
* rc.sp: RC step response, coarse steps
* ==========================================================================

VIN  in   0  PWL(0 0 1u {vdd})
R1   in   out  1k
C1   out  0    1u

.control
tran 10u 5m 0 400u
meas tran v_tau find v(out) at=1m
meas tran v_end find v(out) at=5m
let v_tau_mv = 1e3 * v_tau
let v_end_mv = 1e3 * v_end
print v_tau_mv v_end_mv
.endc
.end
