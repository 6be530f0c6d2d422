# ==============================================================================================
# flow/sta.tcl: routed sequencer timed at one Liberty corner
# ==============================================================================================
# Run by flow/seq_flow.py once a corner, with SEQ_ODB, SEQ_SPEF, SEQ_SDC and SEQ_LIB set.

# ---- design -----------------------------------------------------------------------------------
read_db      $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc     $::env(SEQ_SDC)
read_spef    $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

# ---- reports ----------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

# ---- figures ----------------------------------------------------------------------------------
# Parsed by flow/seq_flow.py, in ns.
puts "seq_sta: endpoints = [llength [sta::endpoints]]"
puts "seq_sta: setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "seq_sta: hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
