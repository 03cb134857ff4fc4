# ------------------------------------------------------------------
# pulse_clock.tcl : latch checks behind PULSEGEN_X1 in OpenSTA
# ------------------------------------------------------------------

set here    [file dirname [file normalize [info script]]]
set root    [file dirname [file dirname $here]]
set corner  typ_1p20V_25C
set latches {u_l1 u_l2}

source [file join $root block checks.tcl]
source [file join $here pair.tcl]

# ---- design ------------------------------------------------------

load_pair $root $here $corner [file join $here pulse_clock.sdc]

# ---- checks ------------------------------------------------------

latch_checks $latches 8
gate_widths  $latches
