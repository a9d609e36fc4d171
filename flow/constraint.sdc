current_design krivo_logic

# CLOCKS
# clk_logic is the reference divided by 4 and clk_fb4 the oscillator divided by 120. Both run at
# 50 MHz with no fixed phase between them.
create_clock -name clk_logic -period 20.0 [get_ports clk_logic]
create_clock -name clk_fb4 -period 20.0 [get_ports clk_fb4]

# Every crossing between the two goes through a two-flop synchroniser, a Gray count or a
# handshake that is itself synchronised
set_clock_groups -asynchronous -group {clk_logic} -group {clk_fb4}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# REGISTER BUS
# The host drives addr, wdata and wr from clk_logic and samples rdata on the next clk_logic edge.
# A quarter of the period (5 ns) is left on each side for the host's own clock-to-output or setup
# time and the wires to it.
set bus_inputs [get_ports {addr[*] wdata[*] wr}]
set_input_delay -clock clk_logic -max 5.0 $bus_inputs
set_input_delay -clock clk_logic -min 0.0 $bus_inputs
set_output_delay -clock clk_logic -max 5.0 [get_ports {rdata[*]}]
set_output_delay -clock clk_logic -min 0.0 [get_ports {rdata[*]}]

# CONTROL OUTPUTS
# Levels to the analog blocks and the status pins, held to the same quarter period as the bus
set control_outputs [get_ports {bias_en band[*] icp[*] hold cp_en pfd_rst wide_clr locked lost error}]
set_output_delay -clock clk_logic -max 5.0 $control_outputs
set_output_delay -clock clk_logic -min 0.0 $control_outputs

# ASYNCHRONOUS INPUTS
# rst_n only reaches the two reset synchronisers and wide only a two-flop synchroniser, so neither
# has a hold requirement. They keep a bound of half a period to their first flop.
set async_inputs [get_ports {rst_n wide}]
set_input_delay -clock clk_logic 0.0 $async_inputs
set_input_delay -clock clk_fb4 -add_delay 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs
