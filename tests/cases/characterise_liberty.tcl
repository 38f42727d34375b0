read_liberty $::env(EPIDOM_LIBERTY)
read_verilog $::env(EPIDOM_VERILOG)
link_design characterise_top

set_load $::env(EPIDOM_LOAD) [get_ports x]
set_input_transition $::env(EPIDOM_CLOCK_SLEW) [get_ports clk]
set_input_transition $::env(EPIDOM_DATA_SLEW) [get_ports {a0 a1}]

# delays, slews and checks at the set point
foreach from {CLK A0 A1} {
  report_dcalc -from u1/$from -to u1/X -digits 6
}
foreach to {A0 A1 CLK} {
  report_dcalc -from u1/CLK -to u1/$to -digits 6
}

# hold is a min check
foreach to {A0 A1} {
  report_dcalc -min -from u1/CLK -to u1/$to -digits 6
}

# pin capacitances and area
foreach net {clk a0 a1} {
  report_net -digits 6 $net
}
puts "area [get_property [get_lib_cells */characterise_or2] area]"
