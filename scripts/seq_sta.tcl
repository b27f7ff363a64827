# rx_seq timing at one Liberty corner

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# Derate cells and nets by 5% on both sides
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Refuse a corner with no constrained path
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {abs($setup) > 1e-3 || abs($hold) > 1e-3} {
    error "seq_sta: no constrained path (setup $setup, hold $hold)"
}

puts [format "seq_sta: result setup=%.4f hold=%.4f slew=%d cap=%d fanout=%d" \
    [expr {$setup * 1e9}] [expr {$hold * 1e9}] \
    [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] \
    [sta::max_fanout_violation_count]]
