# ------------------------------------------------------------------
# pulse_clock.tcl : latch checks behind PULSEGEN_X1 in OpenSTA
# ------------------------------------------------------------------

set here    [file dirname [file normalize [info script]]]
set root    [file dirname [file dirname $here]]
set corner  typ_1p20V_25C
set latches {u_l1 u_l2}

# Report text of a command. A failing command stops the run, because the
# string redirection would otherwise swallow its error.
proc captured {command} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    puts "error: $message"
    exit 1
  }
  return $text
}

# ---- design ------------------------------------------------------

# TIGUARD_LIB_DIR points at another folder of Liberty files than lib/.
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
read_sdc     [file join $here pulse_clock.sdc]

# ---- checks ------------------------------------------------------

foreach latch $latches {
  foreach {check delay} {setup max hold min} {
    puts "==== $check $latch"
    report_checks -path_delay $delay -to [get_pins $latch/D] -format full_clock_expanded \
      -endpoint_path_count 8 -group_path_count 8 -digits 4
  }
}

# ---- G high width ------------------------------------------------

# OpenSTA makes no pulse width check on a pin behind P, because both edges of P
# follow the rise of CLK; the width is taken from the arrivals instead.
foreach latch $latches {
  set pin $latch/G
  puts "==== arrival $pin"
  set arrivals [captured {report_arrival -digits 4 [get_pins $pin]}]
  puts -nonewline $arrivals
  puts "==== width check $pin"
  set widths [captured {report_dcalc -from [get_pins $pin] -to [get_pins $pin] -digits 5}]
  puts -nonewline $widths

  set number {-?[0-9]+\.[0-9]+}
  if {![regexp "\\(clk \\^\\) r ($number):($number) f ($number):($number)" $arrivals \
          -> rise_min rise_max fall_min fall_max]} {
    puts "error: no rise and fall arrival from the rise of clk at $pin"
    exit 1
  }
  if {![regexp "constrained_pin_transition = ($number).*Check = ($number)" $widths \
          -> transition least]} {
    puts "error: no width check at $pin"
    exit 1
  }
  set high [expr {$fall_min - $rise_max}]
  puts "==== g width $pin"
  puts [format "rise %.4f fall %.4f high %.4f least %.5f transition %.5f" \
          $rise_max $fall_min $high $least $transition]
}
