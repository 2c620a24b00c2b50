# Routed sequencer at one corner

# load the routed block with one corner's cells
read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX)
write_spef $::env(SEQUENCER_SPEF)
read_spef $::env(SEQUENCER_SPEF)
report_parasitic_annotation

# report the worst slacks
puts "corner $::env(SEQUENCER_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# report every analog control against its budget
set controls [get_ports {smp lrst shrt cclk park[*] up[*] up_n[*] ctrim[*] btrim[*]}]
puts "analog controls"
report_checks -path_delay max -to $controls -group_path_count 1000 -endpoint_path_count 1 -format end -digits 4
puts "comparator clock"
report_checks -path_delay max -from [get_ports clk] -to [get_ports cclk] -format end -digits 4

# count the cells, fillers aside
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
    incr cells
  }
}
puts "cells $cells"
