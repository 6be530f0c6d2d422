* ==========================================================================
* seq_cosim.inc: wake-up sequencer in d_cosim
* ==========================================================================
* seq_cosim.inc: the wake-up sequencer (rtl/seq.sv) in the bench's own
* ngspice run, through XSPICE bridges and d_cosim with Icarus Verilog.
*
* Needs
*   .param vdd18      the 1.8 V domain's supply value (logic levels below)
*   net CLK32K        32.768 kHz clock, 0/VDD18 logic
*   net PD            power-down, 0/VDD18 logic, high = off; high at t = 0
*                     (the flops have no power-on reset: PD high sets them)
*   build/rtl/seq.vvp from `make seq-vvp`, found through $ROOT
* Gives
*   net RST           reset, 0/VDD18, high while PD is high and for N = 32
*                     clock periods after the synchronised release of PD;
*                     driven through 3 kohm, the output drive of the standard
*                     cell that holds it
*   net RST_D         the ideal logic level before that resistance
* Internal digital nodes: seq_pd_d, seq_clk_d, seq_rst_d.
*
* Timing: inputs are read at VDD18/2 with 100 ps of input-buffer delay; the
* RTL's output changes 0.5 ns after its clock edge (the flop's clock to Q);
* RST_D ramps 0 <-> VDD18 in 0.2 ns. rst falls 34 to 35 clock periods
* (1.04 to 1.07 ms) after PD falls.
*
* Use: .include $ROOT/benches/inc/seq_cosim.inc

aseq_in [ PD CLK32K ] [ seq_pd_d seq_clk_d ] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={0.5*vdd18} in_high={0.5*vdd18}
+ rise_delay=100p fall_delay=100p

* d_cosim maps [ pd clk ] onto din = {pd, clk} and [ rst ] onto dout.
aseq [ seq_pd_d seq_clk_d ] [ seq_rst_d ] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
+ delay=0.5n

aseq_out [ seq_rst_d ] [ RST_D ] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd18} out_undef={0.5*vdd18}
+ input_load=1f t_rise=0.2n t_fall=0.2n

Rseq_drv RST_D RST 3k
