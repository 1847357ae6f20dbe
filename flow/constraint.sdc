# cahow_ctrl constraints

current_design cahow_ctrl

# the radio's 32 MHz reference clock
create_clock -name clk -period 31.25 [get_ports clk]

# 5% on every delay, late and early, as the specification asks of logic
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# chip logic drives the inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# en and rst_n clear every register asynchronously and reach no data pin. Their fall needs no
# clock. At their release every register already holds the value that its next edge would load,
# except the synchroniser's first flop, which is there to resolve a release near an edge, so
# recovery and removal are cut.
set_false_path -from [get_ports {en rst_n}]

# trim is static. It is set before en rises and read once, on the third clk edge after en.
set_false_path -from [get_ports {trim[*]}]

# the core's PD, PRE and T gates with their wiring
# No clock samples these gates, so the outputs carry a load and no output delay.
set_load 0.03 [all_outputs]
