# the outputs and pd face the hold block across the macro's channel, the
# other inputs and ready face the macro's digital edge
set_io_pin_constraint -pin_names {pd bias_en connect release_hold full} -region top:*
set_io_pin_constraint -pin_names {clk rst_n lp ready} -region right:*
