# ------------------------------------------------------------------
# final.tcl : DEF, netlist, parasitics and figures of the block
# ------------------------------------------------------------------

source [file join [file dirname [info script]] load.tcl]

load_design 5_3_fillcell.odb

save_design 6_final.odb
write_def     [file join $results 6_final.def]
write_verilog [file join $results 6_final.v]

# ---- parasitics ----------------------------------------------------
# The platform's rules hold one corner, so both corners time on them.

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
write_spef [file join $results 6_final.spef]

# ---- figures -------------------------------------------------------

set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
proc area_um2 {box} {
  expr {double([$box dx]) * [$box dy] / ($::micron * $::micron)}
}

set cells 0.0
set fill  0.0
set count 0
set fills 0
set orients {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area   [expr {double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
  if {[$master getName] eq "FILL_X1"} {
    set fill [expr {$fill + $area}]
    incr fills
  } else {
    set cells [expr {$cells + $area}]
    incr count
    dict incr orients [$inst getOrient]
  }
}

set antennas [check_antennas -report_file [file join $results 6_final_antenna.rpt]]

set stream [open [file join $results 6_final_figures.txt] w]
puts $stream [format "die_um2      %.4f" [area_um2 [$block getDieArea]]]
puts $stream [format "core_um2     %.4f" [area_um2 [$block getCoreArea]]]
puts $stream [format "cells_um2    %.4f" $cells]
puts $stream [format "fill_um2     %.4f" $fill]
puts $stream [format "rows         %d" [llength [$block getRows]]]
puts $stream [format "instances    %d" $count]
puts $stream [format "fills        %d" $fills]
puts $stream [format "antenna_nets %d" $antennas]
foreach orient [lsort [dict keys $orients]] {
  puts $stream [format "orient_%-5s %d" $orient [dict get $orients $orient]]
}
close $stream

report_design_area
