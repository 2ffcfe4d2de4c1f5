# trimline's sampling flop takes CLK, a 10 ns clock. The inputs are driven
# and the outputs loaded as in a clocking block, and the cells' own Liberty
# limits hold on every net.
create_clock -name clk -period 10 [get_ports CLK]
set_driving_cell -lib_cell ibt_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
