* ==========================================================================
* clock_pd.inc: bench clock and PD pulse
* ==========================================================================
* clock_pd.inc: the bench's 32.768 kHz clock and its PD pulse, each through the 1 kohm output
* resistance of a driving gate with 5 ns edges (hand-written)
* The deck sets .param tpd (the time PD falls; PD is high from t = 0 until then).
* PD rises with VDD18; the clock starts once the supplies are up (front.inc's tramp)
VCLKS clks 0 PULSE(0 {vdd18} {2*tramp} 5n 5n {0.5/32768-5n} {1/32768})
RCLK clks CLK32K 1k
VPDS pds 0 PWL(0 0 {tramp} {vdd18} {tpd} {vdd18} {tpd+5n} 0)
RPD pds PD 1k
