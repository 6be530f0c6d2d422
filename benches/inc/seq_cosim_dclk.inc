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
+ delay=2n

* ---- output bridges and drive ----------------------------------------------
aseq_out [ seq_rst_d seq_ovl_d seq_ref_d ] [ RST_D OVL_D REF_D ] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd18} out_undef={0.5*vdd18}
+ input_load=1f t_rise=0.2n t_fall=0.2n

* 3 kohm stands for the output drive of the cells that hold rst, ovl and ref_clk
Rseq_drv RST_D RST 3k
Rseq_ovl OVL_D OVL 3k
Rseq_ref REF_D REF 3k

* ---- breakpoints at ref_clk's edges -----------------------------------------
* d_cosim runs the RTL only at accepted analog steps. An output inside a long step makes it cut
* the step back, and a retry that ngspice shortens further leaves Icarus ahead of SPICE (time
* reversal). Icarus keeps time in 1 ns ticks, so it reports an output up to a tick late. A
* breakpoint 1.5 ns after each clock edge that moves ref_clk, inside d_cosim's 2 ns delay, ends a
* step where the output is already out and still in time. A copy of ref_clk delayed by 15.5
* periods and sampled by the clock marks every edge after the first. The sampling holds the marks
* on the clock, as a copy delayed from ref_clk alone drifts later with every late output.
* ref_clk first rises 17 periods after the first clock edge that sees PD low, so PD sampled by
* the clock and delayed by 17 periods marks that edge. The bridged nodes load nothing.
aseq_ref_early   seq_ref_d                   seq_ref_early_d            seq_ref_early
.model seq_ref_early d_buffer rise_delay={15.5/32768} fall_delay={15.5/32768} input_load=1f

aseq_ref_next    seq_ref_early_d  seq_clk_d  NULL  NULL  seq_ref_next_d  NULL  seq_mark
aseq_first       seq_pd_d         seq_clk_d  NULL  NULL  seq_first_q     NULL  seq_mark
.model seq_mark d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=0.5n fall_delay=0.5n
+ data_load=1f clk_load=1f ic=1

aseq_first_late  seq_first_q                 seq_first_d                seq_first_late
.model seq_first_late d_buffer rise_delay={17/32768} fall_delay={17/32768} input_load=1f

aseq_bkpt [ seq_ref_next_d seq_first_d ] [ seq_ref_next_bkpt seq_first_bkpt ] seq_out_bridge
