# ------------------------------------------------------------------
# pair.tcl : PULSEGEN_X1 and two latches on the typical Liberty
# ------------------------------------------------------------------

# TIGUARD_LIB_DIR points at another folder of Liberty files than lib/.
proc load_pair {root here corner sdc} {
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
  read_sdc     $sdc
}
