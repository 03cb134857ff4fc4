# ------------------------------------------------------------------
# pulse_clock.sdc : CLK with its fall apart from the period's half
# ------------------------------------------------------------------

# The fall of CLK sits at 4 ns, so a check taken from it shows up by its time.
create_clock -name clk -period 10 -waveform {0 4} [get_ports CLK]
set_propagated_clock [all_clocks]

set_input_delay  2.0 -clock clk [get_ports DIN]
set_output_delay 0.0 -clock clk [get_ports Q]
