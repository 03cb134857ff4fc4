# ------------------------------------------------------------------
# sta.tcl : timing of the routed block at one corner
# ------------------------------------------------------------------

set block_dir [file dirname [file normalize [info script]]]
set root_dir  [file dirname $block_dir]
set design    first_release
set latches   {u_l1 u_l2 u_l3 u_l4}
set corners   {typ_1p20V_25C slow_1p08V_125C}

source [file join $block_dir checks.tcl]

proc shown {command} {
  puts -nonewline [uplevel 1 [list captured $command]]
}

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "error: $name is not set"
    exit 1
  }
  return $::env($name)
}

proc existing {path} {
  if {![file isfile $path]} {
    puts "error: no file $path"
    exit 1
  }
  return $path
}

# ---- design ------------------------------------------------------

# TIGUARD_CORNER names the corner and TIGUARD_RESULTS the folder of the routed
# netlist and its parasitics.
set corner  [setting TIGUARD_CORNER]
set results [file normalize [setting TIGUARD_RESULTS]]
if {[lsearch -exact $corners $corner] < 0} {
  puts "error: unknown corner $corner, expected one of $corners"
  exit 1
}

set liberty [existing [file join $root_dir lib tiguard_$corner.lib]]
set netlist [existing [file join $results 6_final.v]]
set spef    [existing [file join $results 6_final.spef]]
set sdc     [existing [file join $block_dir $design.sdc]]

shown {read_liberty $liberty}
shown {read_verilog $netlist}
shown {link_design  $design}
shown {read_sdc     $sdc}
shown {read_spef    $spef}

puts "==== clock"
shown {report_clock_properties}

# ---- setup, hold and G widths -----------------------------------

latch_checks $latches 16
gate_widths  $latches

# ---- CLK phases --------------------------------------------------

clock_phases

# ---- capacitance and slew ----------------------------------------

# A count of every pin and port, so that every pin with a limit is listed
# and not only the worst one.
set count [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]]}]
puts "==== max capacitance"
shown {report_check_types -max_capacitance -max_count $count -digits 6}
puts "==== max slew"
shown {report_check_types -max_slew -max_count $count -digits 6}

# ---- delays for simulation ---------------------------------------

# TIGUARD_SDF, where set, names the SDF file of the corner's delays.

if {[info exists ::env(TIGUARD_SDF)] && $::env(TIGUARD_SDF) ne ""} {
  shown {write_sdf -divider / -digits 4 -no_timestamp -no_version $::env(TIGUARD_SDF)}
}
