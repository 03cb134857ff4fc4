# ------------------------------------------------------------------
# pdn.tcl : Metal1 followpins and TopMetal1 straps
# ------------------------------------------------------------------

source [file join [file dirname [info script]] load.tcl]

load_design 2_1_floorplan.odb

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -power VDD -ground VSS

# The platform's core ring needs a core of 100 um or more, so this small
# block takes its supplies from the straps alone, which are its pins.
define_pdn_grid -name grid -pins TopMetal1
add_pdn_stripe  -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe  -grid grid -layer TopMetal1 -width 2.2 -pitch 30.0 -offset 6.0 -spacing 12.8
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

save_design 2_2_pdn.odb
