# global_connect leaves a dont_touch instance off the supply nets, so the
# supply pins are tied before the hold is set
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set kept [get_cells -hierarchical -filter "ref_name =~ epidom_*"]
lappend kept [get_cells domino_clock]
set_dont_touch $kept
puts "dont_touch on [llength $kept] instances"
