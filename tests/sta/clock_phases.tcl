# ------------------------------------------------------------------
# clock_phases.tcl : CLK phases of PULSEGEN_X1 against its widths
# ------------------------------------------------------------------

set here    [file dirname [file normalize [info script]]]
set root    [file dirname [file dirname $here]]
set corner  typ_1p20V_25C

source [file join $root block checks.tcl]
source [file join $here pair.tcl]

# ---- design ------------------------------------------------------

# TIGUARD_SDC names the clock's constraints.
if {![info exists ::env(TIGUARD_SDC)] || ![file isfile $::env(TIGUARD_SDC)]} {
  puts "error: TIGUARD_SDC names no SDC file"
  exit 1
}
load_pair $root $here $corner $::env(TIGUARD_SDC)

# ---- checks ------------------------------------------------------

puts "==== min pulse width"
puts -nonewline [captured {report_check_types -min_pulse_width -verbose -digits 4}]
clock_phases
