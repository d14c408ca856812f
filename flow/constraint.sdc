# Control logic constraints

set period 100
set io_delay 20

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs
# reset is asynchronous from outside. The delay keeps its path to the
# registers' recovery and removal pins timed and buffered like any input.
set_input_delay $io_delay -clock clk [get_ports reset]

# ph1 comes from the clock generator and rises once phase 2 has ended, a few
# nanoseconds after clk falls. It only opens the strobe's gate, so it is timed
# like the gate's own opening, to the falling clk edge.
set_input_delay 10 -clock clk -clock_fall [get_ports ph1]

# Outputs
set_output_delay $io_delay -clock clk [get_ports rst]

# Strobe
# The gate opens when clk falls, so the enable path is timed to that edge.
set_output_delay 0 -clock clk -clock_fall [get_ports strobe]

# The ADC holds on the strobe's fall, which follows clk rising through the
# gate, and it must land before ph2 rises. Bound that path by the clock
# generator's least non-overlap (1.5 ns).
set_max_delay 1.5 -rise_from [get_ports clk] -to [get_ports strobe]

# clk itself reaches strobe, and a hold check of it against its own falling
# edge would only make the flow add delay to the strobe.
set_false_path -hold -to [get_ports strobe]
