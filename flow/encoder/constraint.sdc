# Encoder constraints

current_design encoder

# Define the 25 MHz sampling clock
create_clock -name clk -period 40 [get_ports clk]

# Drive every input from a small inverter
set therm [get_ports therm*]
set reset [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [list {*}$therm $reset]

# Accept detector decisions up to 30 ns after the sampling edge
# The falling-edge reference launches therm at the sampling edge and
# captures it at the next one, which leaves the encoder its 10 ns.
set_input_delay 30 -clock clk -clock_fall $therm

# Let therm change as early as the sampling edge for hold, because no
# bound on the first decision of the next sample is measured.
set_input_delay -min 0 -clock clk -clock_fall $therm

# Release the reset on the rising edge, half a cycle from the sampling edge
set_input_delay 2 -clock clk $reset

# Hand the code on by the rising edge that follows the sample
set_output_delay 20 -clock clk -clock_fall [all_outputs]
set_load 0.01 [all_outputs]

# Derate cell and net delays by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
