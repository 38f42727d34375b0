current_design [current_design]

set clk_period 2.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# the block registers its inputs and outputs on the falling edge
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk -clock_fall [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk -clock_fall [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# a domino output is data, so the clock stops there; the evaluation path
# from the domino CLK pin through X is still timed as a data path
set domino [get_cells -quiet -hierarchical -filter "ref_name =~ epidom_*"]
if {[llength $domino]} {
  set_sense -type clock -stop_propagation [get_pins -of_objects $domino -filter "direction == output"]
}
