# ------------------------------------------------------------------
# checks.tcl : latch checks, G widths and CLK phases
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

# ---- arrivals and width checks ------------------------------------

# Prints a pin's arrivals and its width checks, and returns both texts.
proc pin_widths {pin} {
  puts "==== arrival $pin"
  set arrivals [captured {report_arrival -digits 4 [get_pins $pin]}]
  puts -nonewline $arrivals
  puts "==== width check $pin"
  set widths [captured {report_dcalc -from [get_pins $pin] -to [get_pins $pin] -digits 5}]
  puts -nonewline $widths
  return [list $arrivals $widths]
}

# ---- G high width ------------------------------------------------

# OpenSTA makes no pulse width check on a pin behind P, because both edges of P
# follow the rise of CLK; the width is taken from the arrivals instead.
proc gate_widths {latches} {
  set number {-?[0-9]+\.[0-9]+}
  foreach latch $latches {
    set pin $latch/G
    lassign [pin_widths $pin] arrivals widths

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

# ---- CLK phases of PULSEGEN_X1 -----------------------------------

# OpenSTA checks a least pulse width only at the clock pin of a register or
# latch, so it makes none at CLK of PULSEGEN_X1. The clock's high and low
# phases at CLK are printed instead beside the Liberty's least widths there.
proc clock_phases {} {
  set number {-?[0-9]+\.[0-9]+}
  set names {}
  foreach cell [get_cells -hierarchical -filter "ref_name == PULSEGEN_X1" *] {
    lappend names [get_full_name $cell]
  }
  if {$names eq {}} {
    puts "error: no PULSEGEN_X1 in the design"
    exit 1
  }

  foreach name [lsort $names] {
    set pin $name/CLK
    lassign [pin_widths $pin] arrivals widths

    # rise and fall of CLK from one clock
    set clocks {}
    set rises  {}
    set falls  {}
    foreach line [split [string trim $arrivals] "\n"] {
      if {![regexp {^\((\S+) [v^]\) r (\S+):(\S+) f (\S+):(\S+)$} [string trim $line] \
              -> clock rise_min rise_max fall_min fall_max]} {
        puts "error: arrival at $pin cannot be read: $line"
        exit 1
      }
      lappend clocks $clock
      if {[regexp "^$number\$" $rise_min] && [regexp "^$number\$" $rise_max]} {
        lappend rises [list $rise_min $rise_max]
      }
      if {[regexp "^$number\$" $fall_min] && [regexp "^$number\$" $fall_max]} {
        lappend falls [list $fall_min $fall_max]
      }
    }
    set clocks [lsort -unique $clocks]
    if {[llength $clocks] != 1 || [llength $rises] != 1 || [llength $falls] != 1} {
      puts "error: no single rise and fall of one clock at $pin"
      exit 1
    }
    set clock [lindex $clocks 0]
    set period [get_property [get_clocks $clock] period]
    lassign [lindex $rises 0] rise_min rise_max
    lassign [lindex $falls 0] fall_min fall_max

    # Each phase is taken from its late opening edge to its early closing
    # edge, and wrapped into the period for a clock that reaches CLK inverted.
    set phases(high) [expr {fmod($fall_min - $rise_max, $period)}]
    set phases(low)  [expr {fmod($rise_min - $fall_max, $period)}]
    foreach phase {high low} {
      if {$phases($phase) < 0} {
        set phases($phase) [expr {$phases($phase) + $period}]
      }
    }

    # least widths, high from the rise constraint and low from the fall
    set arcs [regsub -all {\n\.{8,}\n} $widths "\x01"]
    foreach {phase opening closing} {high ^ v low v ^} {
      set found {}
      foreach arc [split $arcs "\x01"] {
        if {[string first "\nCLK $opening -> CLK $closing\n" "\n$arc"] >= 0 &&
            [regexp "constrained_pin_transition = ($number)\n" $arc -> transition] &&
            [regexp "\nCheck = ($number)" $arc -> least]} {
          lappend found [list $least $transition]
        }
      }
      if {[llength $found] != 1} {
        puts "error: no single $phase width check at $pin"
        exit 1
      }
      set checks($phase) [lindex $found 0]
    }

    puts "==== clk phases $pin"
    puts [format "clock %s period %.4f" $clock $period]
    foreach phase {high low} {
      lassign $checks($phase) least transition
      puts [format "%s %.4f least %.5f transition %.5f" $phase $phases($phase) $least $transition]
    }
  }
}
