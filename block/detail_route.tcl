# ------------------------------------------------------------------
# detail_route.tcl : detailed routes to zero violations
# ------------------------------------------------------------------

source [file join [file dirname [info script]] load.tcl]

load_design 5_1_grt.odb
source [file join $platform fastroute.tcl]

set report [file join $results 5_route_drc.rpt]
file delete $report
detailed_route -output_drc $report -droute_end_iter 20 -min_access_points $access_points \
  -or_seed 1 -verbose 1

# ---- zero violations -----------------------------------------------

# The report is judged by python3 -m tiguard.block route, which counts its
# violations; the router writes it empty when there are none.
if {![file isfile $report]} {
  puts "error: the detailed router wrote no report $report"
  exit 1
}
if {![design_is_routed]} {
  puts "error: the block has unrouted nets"
  exit 1
}

save_design 5_2_route.odb
