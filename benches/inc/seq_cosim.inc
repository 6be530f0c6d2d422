* ==========================================================================
* seq_cosim.inc: sequencer in d_cosim, analog clock
* ==========================================================================
* Needs .param vdd18, nets PD, CLK32K, AREC, LOFF, OVH, OVS, and build/rtl/seq.vvp (make seq-vvp).
* PD must be high at t = 0: the flops have no power-on reset.

* ---- input bridges ---------------------------------------------------------
aseq_in [ PD AREC LOFF OVH OVS CLK32K ]
+       [ seq_pd_d seq_arec_d seq_loff_d seq_ovh_d seq_ovs_d seq_clk_d ] seq_in_bridge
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
