* ==========================================================================
* seq_cosim_dclk.inc: sequencer in d_cosim, digital 32.768 kHz clock
* ==========================================================================
* Needs .param vdd18, nets PD, AREC, LOFF, OVH, OVS, and build/rtl/seq.vvp (make seq-vvp). PD must
* be high at t = 0: the flops have no power-on reset.
* CLK32K loads nothing analog in the channel (it feeds only the sequencer), so it is a d_osc
* straight into d_cosim. An analog PULSE clock's edges set ngspice's step count: 30 ms of the
* channel took 89 s with one and 6.7 s with this clock. It rises at (k + 1/2) periods.

* ---- clock ------------------------------------------------------------------
Vseq_osc seq_osc_ctl 0 1
aseq_clk seq_osc_ctl seq_clk_d seq_osc
.model seq_osc d_osc cntl_array=[0 2] freq_array=[32768 32768] duty_cycle=0.5
+ init_phase=0 rise_delay=1n fall_delay=1n

* ---- input bridges ---------------------------------------------------------
aseq_in [ PD AREC LOFF OVH OVS ] [ seq_pd_d seq_arec_d seq_loff_d seq_ovh_d seq_ovs_d ]
+       seq_in_bridge
.model seq_in_bridge adc_bridge in_low={0.5*vdd18} in_high={0.5*vdd18}
+ rise_delay=100p fall_delay=100p

* ---- RTL --------------------------------------------------------------------
* d_cosim maps the nodes onto din = {pd, arec, loff, win_hard, win_soft, clk}, first node MSB
aseq [ seq_pd_d seq_arec_d seq_loff_d seq_ovh_d seq_ovs_d seq_clk_d ]
+    [ seq_rst_d seq_ovl_d seq_ref_d ] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
+ delay=0.5n

* ---- output bridges and drive ----------------------------------------------
aseq_out [ seq_rst_d seq_ovl_d seq_ref_d ] [ RST_D OVL_D REF_D ] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd18} out_undef={0.5*vdd18}
+ input_load=1f t_rise=0.2n t_fall=0.2n

* 3 kohm stands for the output drive of the cells that hold rst, ovl and ref_clk
Rseq_drv RST_D RST 3k
Rseq_ovl OVL_D OVL 3k
Rseq_ref REF_D REF 3k
