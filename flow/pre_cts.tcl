# the CLK pin drives every register directly, because two levels of clock buffers cost about
# 0.5 ns of CLK-to-output at the slow corner
set_cts_config -skip_nets [get_nets clk]

# with no tree built, CTS leaves the clock ideal, and the repair in this step would not see the
# delay of the clock net
set_propagated_clock [all_clocks]
