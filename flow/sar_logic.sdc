# Sequencer constraints

# clock
create_clock -name clk -period 15.385 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set controls [get_ports {smp lrst shrt cclk park[*] up[*] up_n[*] ctrim[*] btrim[*]}]
set results [get_ports {data[*] valid}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each analog control runs about 300 um across the macro to the switch
# drivers of both DAC halves or to the comparator, which is 50 fF at the
# kit's 0.17 fF/um with the gates at the far end.
set_load 0.05 $controls
set_load 0.01 $results

# comparator decision, captured at the falling edge
# The comparator clock leaves within its 1.5 ns budget, the comparator decides
# within 3 ns at ss_cold and its SR latch and the wire back add 0.5 ns. The
# earliest decision, at ff_hot behind a short clock path, comes after about 1 ns.
set_input_delay -clock clk -max 5.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# test inputs and reset from the tester
set static_inputs [get_ports {tm[*] ctrim_in[*] btrim_in[*] rst_n}]
set_input_delay -clock clk -max 3.0 $static_inputs
set_input_delay -clock clk -min 0.0 $static_inputs

# analog controls within 1.5 ns of their clock edge
# A path delay rather than an output delay, because smp, shrt and cclk are
# launched by both edges. It counts from the edge at the clk pin, so the clock
# tree, the output load and the clock passing the cclk gate are all inside it.
# The flow therefore reports these ports as missing an output delay.
set_max_delay 1.5 -to $controls

# results
set_output_delay -clock clk -max 3.0 $results
set_output_delay -clock clk -min 0.0 $results
