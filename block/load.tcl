# ------------------------------------------------------------------
# load.tcl : libraries, design and paths of the block steps
# ------------------------------------------------------------------

set block_dir  [file dirname [file normalize [info script]]]
set root_dir   [file dirname $block_dir]
set results    [file join $root_dir build block]
set design     first_release
set tech_lef   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set platform   [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set liberty    [file join $root_dir lib tiguard_typ_1p20V_25C.lib]
set sdc        [file join $block_dir $design.sdc]

# routing layers of the ihp-sg13g2 platform, read by its fastroute.tcl
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
set access_points            4

file mkdir $results

# ---- libraries -----------------------------------------------------

proc read_libraries {} {
  read_lef $::tech_lef
  read_lef [file join $::root_dir lef site.lef]
  foreach lef [lsort [glob [file join $::root_dir lef *_X*.lef]]] {
    read_lef $lef
  }
  read_liberty $::liberty
}

# ---- steps ---------------------------------------------------------

proc load_design {odb} {
  read_libraries
  read_db [file join $::results $odb]
  read_sdc $::sdc
}

proc save_design {odb} {
  write_db [file join $::results $odb]
}
