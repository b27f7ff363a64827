# rx_seq parasitic extraction

read_db $::env(SEQ_ODB)

# Extract the routed wires with the platform's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX_RULES)
write_spef $::env(SEQ_SPEF)

# Count signal nets that connect pins but carry no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts "seq_extract: unrouted net [$net getName]"
        incr unrouted
    }
}
puts "seq_extract: result unrouted=$unrouted"
