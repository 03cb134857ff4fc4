# ------------------------------------------------------------------
# clock_phases.tcl : CLK phases of PULSEGEN_X1 against its widths
# ------------------------------------------------------------------

set here    [file dirname [file normalize [info script]]]
set root    [file dirname [file dirname $here]]
set corner  typ_1p20V_25C

source [file join $root block checks.tcl]

# ---- design ------------------------------------------------------

# TIGUARD_LIB_DIR points at another folder of Liberty files than lib/, and
# TIGUARD_SDC names the clock's constraints.
if {[info exists ::env(TIGUARD_LIB_DIR)] && $::env(TIGUARD_LIB_DIR) ne ""} {
  set liberty [file join $::env(TIGUARD_LIB_DIR) tiguard_$corner.lib]
} else {
  set liberty [file join $root lib tiguard_$corner.lib]
}
if {![file isfile $liberty]} {
  puts "error: no Liberty file $liberty"
  exit 1
}
if {![info exists ::env(TIGUARD_SDC)] || ![file isfile $::env(TIGUARD_SDC)]} {
  puts "error: TIGUARD_SDC names no SDC file"
  exit 1
}
read_liberty $liberty
read_verilog [file join $here pulse_pair.v]
link_design  pulse_pair
read_sdc     $::env(TIGUARD_SDC)

# ---- checks ------------------------------------------------------

puts "==== min pulse width"
puts -nonewline [captured {report_check_types -min_pulse_width -verbose -digits 4}]
clock_phases
