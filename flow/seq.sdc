# ==============================================================================================
# flow/seq.sdc: constraints of the sequencer
# ==============================================================================================

current_design seq

# ---- clock ------------------------------------------------------------------------------------
set clock_period 30517.578
create_clock -name CLK32K -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks CLK32K]

# ---- derate -----------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports ------------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd arec loff win_hard win_soft}]
set_load 0.01 [get_ports {rst ovl ref_clk}]
set_output_delay -clock CLK32K -max [expr {0.2 * $clock_period}] [get_ports {rst ovl ref_clk}]
set_output_delay -clock CLK32K -min 0.0 [get_ports {rst ovl ref_clk}]

# PD is asynchronous and has no launching clock. Its release can change only the synchroniser's
# first flop, whose D differs from its Q; the others hold D equal to Q until the release has been
# re-timed, so its recovery and removal checks are waived.
set_false_path -from [get_ports pd]

# The other inputs are asynchronous levels, each read only through a two-flop synchroniser.
set_false_path -from [get_ports {arec loff win_hard win_soft}]
