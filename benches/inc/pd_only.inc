* ==========================================================================
* pd_only.inc: PD pulse for the benches with the digital clock
* ==========================================================================
* The deck sets .param tpd, the time PD falls. The clock is seq_cosim_dclk.inc's.

VPDS  pds  0   PWL(0 0 {tramp} {vdd18} {tpd} {vdd18} {tpd+5n} 0)
RPD   pds  PD  1k
