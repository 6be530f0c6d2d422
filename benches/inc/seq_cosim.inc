* ==========================================================================
* seq_cosim.inc: wake-up sequencer in d_cosim
* ==========================================================================
* Needs .param vdd18, nets PD and CLK32K, and build/rtl/seq.vvp (make seq-vvp). PD must be high at
* t = 0: the flops have no power-on reset.

* ---- input bridges ---------------------------------------------------------
aseq_in [ PD CLK32K ] [ seq_pd_d seq_clk_d ] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={0.5*vdd18} in_high={0.5*vdd18}
+ rise_delay=100p fall_delay=100p

* ---- RTL --------------------------------------------------------------------
* d_cosim maps [ pd clk ] onto din = {pd, clk}, most significant bit first
aseq [ seq_pd_d seq_clk_d ] [ seq_rst_d ] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
+ delay=0.5n

* ---- output bridge and drive ------------------------------------------------
aseq_out [ seq_rst_d ] [ RST_D ] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd18} out_undef={0.5*vdd18}
+ input_load=1f t_rise=0.2n t_fall=0.2n

* 3 kohm stands for the output drive of the cell that holds rst
Rseq_drv RST_D RST 3k
