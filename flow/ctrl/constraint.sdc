# ctrl: one 20 MHz clock, port budgets against CLK at the macro pin

set clk_period 50
create_clock -name clk -period $clk_period [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# dec comes from the set-reset NAND of the latch, so a minimum NAND drives it.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en test code_in[*]}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports dec]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {far_above far_below deep_below}]
set_load 0.01 [all_outputs]

# The latch launches dec on the rising edge of CLK and the registers take it
# on the falling edge. Budgets count from CLK at the pin, not from our own
# tree, because the latch gates CLK by itself.
set_input_delay -clock clk -max 5 [get_ports dec]
set_input_delay -clock clk -min 0 [get_ports dec]

# The window flags come from continuous-time inverters and are asynchronous
# to CLK, so their pins get a false path. The window register samples them on
# the rising edge, and its output has the half clock until the falling edge to
# settle, which is timed as usual.
set_false_path -from [get_ports {far_above far_below deep_below}]

# TEST and CODE come from outside and settle within 15 ns of the rising edge.
set_input_delay -clock clk -max 15 [get_ports {test code_in[*]}]
set_input_delay -clock clk -min 0 [get_ports {test code_in[*]}]

# EN resets asynchronously, but it also opens the input clock gate, whose
# latch is open while CLK is low. We time it from the falling edge, so it has
# settled 10 ns before the rising edge closes the latch.
set_input_delay -clock clk -clock_fall -max 15 [get_ports en]
set_input_delay -clock clk -clock_fall -min 0 [get_ports en]

# The code and the latch enable change after the falling edge and must have
# settled at the array and the latch 5 ns before the next rising edge.
set_output_delay -clock clk -max 5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
