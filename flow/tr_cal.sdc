# CLOCK
# 1 MHz; a shorter period can be given in CAL_CLOCK_PERIOD_NS to find where the logic stops closing.
set clk_period 1000.0
if {[info exists ::env(CAL_CLOCK_PERIOD_NS)]} {
  set clk_period $::env(CAL_CLOCK_PERIOD_NS)
}
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# cmp comes through the kit buffer behind the comparator's latch. Every output drives one kit buffer
# (2.1 fF at the slow corner) over about 5 fF of wire.
set data_inputs [get_ports {rst_n cmp}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n cmp}]
set_load 0.007 [all_outputs]

# INPUT DELAYS
# The comparator decides within 80 ns of the strobe, which rises one period before the sampling edge. The reset
# is released by a synchroniser on clk. Both may change right at the edge for hold.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

# OUTPUT DELAYS
# The code has four cycles to settle in the DAC, and the strobe only needs its edges within a fifth of a period.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
