* ==========================================================================
* clock_pd.inc: bench clock and PD pulse
* ==========================================================================
* The deck sets .param tpd, the time PD falls.

* ---- clock and PD through 1 kohm of gate drive ---------------------------
* PD rises with VDD18, and the clock starts once the supplies are up
VCLKS  clks  0       PULSE(0 {vdd18} {2*tramp} 5n 5n {0.5/32768-5n} {1/32768})
RCLK   clks  CLK32K  1k
VPDS   pds   0       PWL(0 0 {tramp} {vdd18} {tpd} {vdd18} {tpd+5n} 0)
RPD    pds   PD      1k
