# ------------------------------------------------------------------
# narrow_clock.sdc : CLK high for 0.2 ns in a 10 ns period
# ------------------------------------------------------------------

# The high phase lies below the least high width of CLK in the Liberty of
# PULSEGEN_X1, while the low phase is far above its least low width.
create_clock -name clk -period 10 -waveform {0 0.2} [get_ports CLK]
set_propagated_clock [all_clocks]

set_input_transition 0.0738 [all_inputs]
