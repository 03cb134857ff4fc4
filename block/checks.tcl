# ------------------------------------------------------------------
# checks.tcl : latch checks and G widths behind PULSEGEN_X1
# ------------------------------------------------------------------

# Report text of a command. A failing command stops the run, because the
# string redirection would otherwise swallow its error.
proc captured {command} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    puts -nonewline $text
    puts "error: $message"
    exit 1
  }
  return $text
}

# ---- setup and hold ----------------------------------------------

proc latch_checks {latches paths} {
  foreach latch $latches {
    foreach {check delay} {setup max hold min} {
      puts "==== $check $latch"
      puts -nonewline [captured {report_checks -path_delay $delay -to [get_pins $latch/D] \
        -format full_clock_expanded -endpoint_path_count $paths -group_path_count $paths -digits 4}]
    }
  }
}

# ---- G high width ------------------------------------------------

# OpenSTA makes no pulse width check on a pin behind P, because both edges of P
# follow the rise of CLK; the width is taken from the arrivals instead.
proc gate_widths {latches} {
  set number {-?[0-9]+\.[0-9]+}
  foreach latch $latches {
    set pin $latch/G
    puts "==== arrival $pin"
    set arrivals [captured {report_arrival -digits 4 [get_pins $pin]}]
    puts -nonewline $arrivals
    puts "==== width check $pin"
    set widths [captured {report_dcalc -from [get_pins $pin] -to [get_pins $pin] -digits 5}]
    puts -nonewline $widths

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
}
