# ------------------------------------------------------------------
# even_clock.sdc : CLK at half duty in a 10 ns period
# ------------------------------------------------------------------

create_clock -name clk -period 10 -waveform {0 5} [get_ports CLK]
set_propagated_clock [all_clocks]

set_input_transition 0.0738 [all_inputs]
