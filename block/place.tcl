# ------------------------------------------------------------------
# place.tcl : global and detailed placement
# ------------------------------------------------------------------

source [file join [file dirname [info script]] load.tcl]

load_design 2_2_pdn.odb

global_placement -density 0.6 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
optimize_mirroring
check_placement -verbose
report_design_area

save_design 3_place.odb
