# sar_logic_dual at 120 MHz, in the Liberty's units (ns, pF)

set clk_period 8.333
create_clock -name clk -period $clk_period [get_ports clk]

# The tree is built once the flow's POST_CTS_TCL or the report step sets this,
# and from then on every path counts from the clock port through the tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Edges at the macro's boundary
set_input_transition 0.15 [all_inputs]

# Output loads
# The parts are those of constraints/sar_logic.sdc: one sar_lvlshift input is at
# most 55 fF on HI and LO and 41 fF on TRK and TRK_TOP, the route from the block's
# edge to one channel's shifters is 25 fF, and the gate of sar_delay's driver on TRK
# is 15 fF. The block sits between the two arrays, so each channel's shifters get a
# route of their own. HI and LO of a channel drive only that channel's shifter,
# 80 fF as in the single logic. TRK and TRK_TOP drive the shifters of both channels
# over two routes, 2 x (41 + 25) = 132 fF. TRK also holds the comparator clock low
# through the one shared sar_delay, so it gets its 15 fF once, 147 fF in all. Should
# each channel get its own sar_delay, TRK must be loaded with 162 fF and the flow run
# again.
set_load 0.080 [get_ports {hi_a[*] lo_a[*] hi_b[*] lo_b[*]}]
set_load 0.147 [get_ports trk]
set_load 0.132 [get_ports trk_top]
set_load 0.050 [get_ports {eoc dout_a dout_b}]

# cmp_a and cmp_b come from the two comparators' SR latches, which fire on CLKC,
# the clock delayed by sar_delay. The window is that of the single logic: latest
# 5.0 ns (t_d plus the decision time at the slow corner, rounded up), earliest
# 2.8 ns (the floor of the t_d window, no decision time).
set comparators [get_ports {cmp_a cmp_b}]
set_input_delay -clock clk -max 5.0 $comparators
set_input_delay -clock clk -min 2.8 $comparators

# rst_n is asserted asynchronously by the SoC and released 2 ns after the
# rising clock by its reset register. Its release is timed at the one reset
# synchroniser by the usual recovery and removal checks.
set_input_delay -clock clk 2.0 [get_ports rst_n]

# DAC controls to the level shifters: at most 0.8 ns from the rising clock at
# the clock port to the output port, as in the single logic. A longer delay
# shows as negative setup slack.
set dac_controls [get_ports {trk trk_top hi_a[*] lo_a[*] hi_b[*] lo_b[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 0.8}] $dac_controls
set_output_delay -clock clk -min 0.0 $dac_controls

# End of conversion and both serial outputs to the SoC's registers at the macro's edge
set soc_outputs [get_ports {eoc dout_a dout_b}]
set_output_delay -clock clk -max 2.0 $soc_outputs
set_output_delay -clock clk -min 0.0 $soc_outputs
