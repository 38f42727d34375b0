# TritonCTS takes a domino gate for a clock gate, since its CLK pin is not a
# register clock, and would buffer and delay the domino clock and outputs to
# balance them; those nets are left to the domino clock driver instead
set skipped {}
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {![string match epidom_* $master] && [$inst getName] ne "domino_clock"} {
    continue
  }
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] ne "NULL"} {
      lappend skipped [[$iterm getNet] getName]
    }
  }
}
set_cts_config -skip_nets [join $skipped " "]
puts "clock tree skips [llength $skipped] nets"

# the tree must reach the driver's input, so its hold is lifted for the
# clock tree alone and set again in the POST_CTS hook
unset_dont_touch [get_cells domino_clock]
