# ------------------------------------------------------------------
# global_route.tcl : pin access and global routes
# ------------------------------------------------------------------

source [file join [file dirname [info script]] load.tcl]

load_design 3_place.odb
source [file join $platform fastroute.tcl]

# At least four access points a pin. With the default count the router can be
# left with an HLATN_X1 G pin reached only in a pocket between two Metal2
# wires of the cell, where it shorts to D.
pin_access -min_access_points $access_points
global_route -congestion_report_file [file join $results congestion.rpt]

save_design 5_1_grt.odb
