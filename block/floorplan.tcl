# ------------------------------------------------------------------
# floorplan.tcl : rows, tracks and pins of the block
# ------------------------------------------------------------------

source [file join [file dirname [info script]] load.tcl]

read_libraries
read_verilog [file join $block_dir $design.v]
link_design  $design
read_sdc     $sdc

# ---- rows ----------------------------------------------------------
# Four rows of TgSite, so that cells sit in both flips. A row is 10.5 of the
# platform's Metal1 pitches and a site 8/7 of its Metal2 pitch, so the tracks
# meet the cells at many offsets and in either phase from row to row.

set row_height 5.04
set rows       4
set core_width 62.4
set margin_x   10.08
set margin_y   10.08

set core_top   [expr {$margin_y + $rows * $row_height}]
set core_right [expr {$margin_x + $core_width}]
initialize_floorplan \
  -die_area  [list 0 0 [expr {$core_right + $margin_x}] [expr {$core_top + $margin_y}]] \
  -core_area [list $margin_x $margin_y $core_right $core_top] \
  -site      TgSite

# ---- tracks --------------------------------------------------------

source [file join $platform make_tracks.tcl]

save_design 2_1_floorplan.odb
