# ------------------------------------------------------------------
# first_release.sdc : clock and ports of the first-release block
# ------------------------------------------------------------------

set period 10.0

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]

# The hold checks of the latches lie at the fall of P only when the clock is
# propagated through PULSEGEN_X1; an ideal clock puts them at the CLK edge.
set_propagated_clock [all_clocks]

set_input_transition 0.0738 [all_inputs]
set_input_delay      0.5 -clock clk [get_ports {A1 A2 B E}]
set_output_delay     0.5 -clock clk [get_ports Q]
set_load             0.005 [get_ports Q]
