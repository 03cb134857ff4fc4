# ------------------------------------------------------------------
# pulse_clock.tcl : latch checks behind PULSEGEN_X1 in OpenSTA
# ------------------------------------------------------------------

set here    [file dirname [file normalize [info script]]]
set root    [file dirname [file dirname $here]]
set corner  typ_1p20V_25C
set latches {u_l1 u_l2}

source [file join $root block checks.tcl]

# ---- design ------------------------------------------------------

# TIGUARD_LIB_DIR points at another folder of Liberty files than lib/.
if {[info exists ::env(TIGUARD_LIB_DIR)] && $::env(TIGUARD_LIB_DIR) ne ""} {
  set liberty [file join $::env(TIGUARD_LIB_DIR) tiguard_$corner.lib]
} else {
  set liberty [file join $root lib tiguard_$corner.lib]
}
if {![file isfile $liberty]} {
  puts "error: no Liberty file $liberty"
  exit 1
}
read_liberty $liberty
read_verilog [file join $here pulse_pair.v]
link_design  pulse_pair
read_sdc     [file join $here pulse_clock.sdc]

# ---- checks ------------------------------------------------------

latch_checks $latches 8
gate_widths  $latches
