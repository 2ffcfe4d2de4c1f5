# trimline has no clock. The inputs are driven and the output loaded as in a
# clocking block, and the cells' own Liberty limits hold on every net, so
# repair_design and clock tree synthesis find nothing to do.
set_driving_cell -lib_cell ibt_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
