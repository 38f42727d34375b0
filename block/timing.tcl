proc setting {name {default ""}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  if {$default eq ""} {
    error "timing.tcl: $name is not set"
  }
  return $default
}

# settings from the environment
set project [setting BLOCK_PROJECT [file normalize [file join [file dirname [info script]] ..]]]
set design [setting BLOCK_DESIGN]
set corner [setting BLOCK_CORNER]
set results [setting BLOCK_RESULTS [file join $project build $design]]
set vcd [setting BLOCK_VCD]

# kit and epidom Liberty files of the corner, from epidom/block_timing.py
set libraries [setting BLOCK_LIBRARIES]
foreach file [concat $libraries [list $results/6_final.v $results/6_final.spef $project/block/block.sdc $vcd]] {
  if {![file readable $file]} {
    error "timing.tcl: cannot read $file"
  }
}

foreach library $libraries {
  read_liberty $library
}
read_verilog $results/6_final.v
link_design $design
read_spef $results/6_final.spef
read_sdc $project/block/block.sdc
set_propagated_clock [all_clocks]

set domino [get_cells -quiet -hierarchical -filter "ref_name =~ epidom_*"]
set data_pins {}
set output_pins {}
set clock_pins {}
if {[llength $domino]} {
  set data_pins [get_pins -of_objects $domino -filter "direction == input && name != CLK"]
  set output_pins [get_pins -of_objects $domino -filter "direction == output"]
  set clock_pins [get_pins -of_objects $domino -filter "name == CLK"]
}
set capture_pins [all_registers -data_pins]

proc capture_text {script} {
  sta::redirect_string_begin
  set code [catch {uplevel 1 $script} message]
  set text [sta::redirect_string_end]
  if {$code} {
    error $message
  }
  return $text
}

proc slack {end} {
  return [sta::time_sta_ui [$end slack]]
}

# The launching edge is only in the report text. A register on the falling
# edge is reported against the inverted clock (clk' rise), which is turned
# back into the edge of the clock itself.
proc launch_edge {end} {
  sta::set_report_path_format full
  sta::set_report_path_digits 6
  set text [capture_text {sta::report_path_end $end}]
  if {![regexp -line {^\s*\S+\s+(-?[0-9.]+)\s+clock (\S+) \((rise|fall) edge\)} $text -> time clock edge]} {
    error "timing.tcl: no launch edge in the report of [get_full_name [get_property $end endpoint]]"
  }
  if {[string index $clock end] eq "'"} {
    set clock [string range $clock 0 end-1]
    set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
  }
  return [list $time $clock $edge]
}

proc report_worst {title end} {
  puts "worst $title"
  sta::set_report_path_format full_clock_expanded
  sta::set_report_path_digits 6
  sta::set_report_path_fields 1 0 0 1 1 0 0 0
  sta::set_report_path_no_split 1
  sta::report_path_end $end
  puts ""
}

# The path ends of find_timing_paths are freed by the next search, so the
# rows and the worst path are taken from them at once.
proc checks {title delay args} {
  set ends [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1 {*}$args]
  set rows {}
  set least {}
  foreach end $ends {
    lappend rows [format "%s %.6f" [get_full_name [get_property $end endpoint]] [slack $end]]
    if {$least eq "" || [slack $end] < [slack $least]} {
      set least $end
    }
  }
  if {$least eq ""} {
    return [list {} {}]
  }

  report_worst $title $least
  lassign [launch_edge $least] time clock edge
  set arrival [sta::time_sta_ui [$least data_arrival_time]]
  set path [list \
    "startpoint [get_full_name [get_property $least startpoint]]" \
    "endpoint [get_full_name [get_property $least endpoint]]" \
    [format "slack %.6f" [slack $least]] \
    [format "launch_edge %.6f %s %s" $time $clock $edge] \
    [format "arrival %.6f" $arrival] \
    [format "delay %.6f" [expr {$arrival - $time}]]]
  return [list $rows $path]
}

# One row per data pin of the result flops, with the launch edge and the
# delay from it. find_timing_paths fails on an empty -to list, so no pins
# give no rows and the caller reports the cause.
proc result_paths {pins} {
  if {![llength $pins]} {
    return {}
  }
  set ends [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 -to $pins]
  set rows {}
  set least {}
  foreach end $ends {
    lassign [launch_edge $end] time clock edge
    set arrival [sta::time_sta_ui [$end data_arrival_time]]
    lappend rows [format "%s %.6f %s %.6f %s %s %.6f %.6f" \
      [get_full_name [get_property $end endpoint]] [slack $end] [get_full_name [get_property $end startpoint]] \
      $time $clock $edge $arrival [expr {$arrival - $time}]]
    if {$least eq "" || [slack $end] < [slack $least]} {
      set least $end
    }
  }
  if {$least ne ""} {
    report_worst "result setup" $least
  }
  return $rows
}

# parasitics, where the CTS dummy load drives no net and is not counted
set unannotated 0
set text [capture_text {report_parasitic_annotation -report_unannotated}]
foreach line [split $text "\n"] {
  set name [string trim $line]
  if {[llength $name] != 1 || [string match "Found*" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {[llength $pin] && [get_nets -quiet -of_objects $pin] ne "NULL"} {
    incr unannotated
  }
}
puts $text
set text [capture_text {check_setup -verbose}]
puts $text
set warnings [regexp -all -line {^Warning} $text]

# cell area from the Liberty views, fill excluded
set cells 0
set fill 0
set area 0.0
foreach instance [get_cells -hierarchical *] {
  set master [get_property $instance ref_name]
  if {[string match sg13g2_fill_* $master] || [string match sg13g2_decap_* $master]} {
    incr fill
    continue
  }
  incr cells
  set area [expr {$area + [get_property [get_lib_cells -of_objects $instance] area]}]
}

# domino data pins
set data_setup {}
set data_hold {}
if {[llength $data_pins]} {
  set data_setup [lindex [checks "domino data setup" max -to $data_pins] 0]
  set data_hold [lindex [checks "domino data hold" min -to $data_pins] 0]
}

# capture flops behind the domino outputs
set capture_setup {}
set capture_hold {}
set capture_path {}
if {[llength $output_pins]} {
  lassign [checks "domino capture setup" max -through $output_pins -to $capture_pins] capture_setup capture_path
  set capture_hold [lindex [checks "domino capture hold" min -through $output_pins -to $capture_pins] 0]
}

# result flops, whose Q reaches an output port; their data pins are those
# outside the fanout of the non-clock inputs
set register_clocks [all_registers -clock_pins]
set result_flops {}
foreach pin [get_fanin -to [all_outputs] -startpoints_only -flat] {
  if {$pin in $register_clocks} {
    lappend result_flops [get_full_name [get_cells -of_objects $pin]]
  }
}
set result_flops [lsort -unique $result_flops]
if {![llength $result_flops]} {
  error "timing.tcl: no register of $design drives an output port"
}
set input_fanout [get_fanout -from [all_inputs -no_clocks] -endpoints_only -flat]
set result_pins {}
foreach pin $capture_pins {
  if {[get_full_name [get_cells -of_objects $pin]] in $result_flops && $pin ni $input_fanout} {
    lappend result_pins $pin
  }
}
set result_setup [result_paths $result_pins]
if {![llength $result_setup]} {
  error "timing.tcl: no setup path into the result flops of $design from inside the block"
}

# whole design
set design_setup [lindex [checks "design setup" max] 1]
set design_hold [lindex [checks "design hold" min] 1]
if {$design_setup eq "" || $design_hold eq ""} {
  error "timing.tcl: no constrained paths in $design"
}

# power from the simulation activity
read_vcd -scope testbench/dut $vcd
set text [capture_text {report_activity_annotation}]
puts $text
if {![regexp -line {^vcd\s+([0-9]+)} $text -> annotated]} {
  set annotated 0
}
if {![regexp -line {^unannotated\s+([0-9]+)} $text -> unannotated_pins]} {
  error "timing.tcl: no unannotated count in the activity annotation report"
}
report_power -digits 6
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total

# OpenSTA checks pulse widths only where the clock tree ends, and the domino
# CLK pin leads on through CLK->X. The arc is disabled here, after every other
# report, so that the min_pulse_width of the domino CLK pins is checked.
set widths {}
if {[llength $clock_pins]} {
  set_disable_timing -from CLK -to X $domino
  set names {}
  foreach pin $clock_pins {
    lappend names [get_full_name $pin]
  }
  foreach net [lsort -unique [lmap pin $clock_pins {get_full_name [get_nets -of_objects $pin]}]] {
    set text [capture_text {report_check_types -min_pulse_width -net [get_nets $net] -max_count 100000 -digits 6 -no_line_splits}]
    puts $text
    foreach line [split $text "\n"] {
      if {[regexp {^(\S+) \((high|low)\)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)} $line -> pin level required actual slack]
          && $pin in $names} {
        lappend widths "$pin $level $required $actual $slack"
      }
    }
  }
}

# sections for epidom/block_timing.py
proc section {heading rows} {
  puts "== $heading"
  foreach row $rows {
    puts $row
  }
}

puts ""
section "design" [list \
  "name $design" \
  "corner $corner" \
  "libraries [join $libraries { }]" \
  "domino_cells [llength $domino]" \
  "data_pins [llength $data_pins]" \
  "clock_pins [llength $clock_pins]" \
  "result_flops [llength $result_flops]" \
  "unannotated_nets $unannotated" \
  "setup_warnings $warnings"]
section "domino data setup" $data_setup
section "domino data hold" $data_hold
section "domino capture setup" $capture_setup
section "domino capture hold" $capture_hold
section "domino capture worst path" $capture_path
section "result setup" $result_setup
section "design setup" $design_setup
section "design hold" $design_hold
section "domino clock pulse width" $widths
section "area" [list "cells $cells" "fill_cells $fill" [format "area %.4f" $area]]
section "power" [list \
  "vcd $vcd" \
  "annotated_pins $annotated" \
  "unannotated_pins $unannotated_pins" \
  [format "internal %.6e" $internal] \
  [format "switching %.6e" $switching] \
  [format "leakage %.6e" $leakage] \
  [format "total %.6e" $total]]
section "end" {}
