# ------------------------------------------------------------------
# fillcell.tcl : FILL_X1 in every gap of the rows
# ------------------------------------------------------------------

source [file join [file dirname [info script]] load.tcl]

load_design 5_2_route.odb

filler_placement FILL_X1
check_placement -verbose
report_design_area

save_design 5_3_fillcell.odb
