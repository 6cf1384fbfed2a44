set period 1000.0

create_clock -name clk -period $period [get_ports clk]

set inputs [get_ports {rst_n cal_start range cmp}]

# cal_start, range and cmp are asynchronous to clk in use. cal_start passes a
# two-register synchroniser, cmp is read two cycles after the strobe that it
# answers, and range only steers the outputs, so none of them moves near the
# edge that samples it. Timing them against clk with half a period outside
# bounds the paths inside the block and keeps a hold check on every input.
# The block has no reset synchroniser, so rst_n must be released on clk and
# is timed the same way.
set_input_delay -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# no register samples the outputs on clk
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# a level shifter input is about 30 fF of thick-oxide gate, and the wire adds to it
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
