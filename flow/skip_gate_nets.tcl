set_cts_config -skip_nets clk_on_n
