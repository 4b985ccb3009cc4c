# sar_logic at 120 MHz, in the Liberty's units (ns, pF)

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
# Each DAC control drives one sar_lvlshift input: its inverter (4u and 2u) and its
# pull-down (wdown), all at L = 0.13u. We take the gate area times 17.5 fF/um2, the
# Cox of the kit's thinner gate oxide (1.97 nm, PMOS), for every device. HI and LO
# (wdown 18u) give 24u x 0.13u = 3.12 um2, 55 fF, and TRK and TRK_TOP (wdown 12u)
# give 2.34 um2, 41 fF. The input charge of one shifter in ngspice, overlaps
# included, is 40 to 45 fF and 29 to 34 fF over the corners, so these are upper
# bounds. The route from the block's edge to the shifters beside the array is taken
# as 150 um at 0.17 fF/um (the platform's signal wire), 25 fF. EOC and DOUT see the
# SoC's register and its wire, 50 fF as in the converter benches. TRK also holds the
# comparator clock low while the array tracks, through 6.5u x 0.13u of gate in
# sar_delay's driver, 15 fF more.
set_load 0.080 [get_ports {hi[*] lo[*]}]
set_load 0.081 [get_ports trk]
set_load 0.066 [get_ports trk_top]
set_load 0.050 [get_ports {eoc dout}]

# cmp comes from the comparator's SR latch, which fires on CLKC, the clock
# delayed by sar_delay. Latest: t_d plus the decision time at the slow corner,
# 3.98 + 0.91 ns, rounded up to 5.0 ns. Earliest: the floor of the t_d window,
# 2.8 ns, with no decision time.
set_input_delay -clock clk -max 5.0 [get_ports cmp]
set_input_delay -clock clk -min 2.8 [get_ports cmp]

# rst_n is asserted asynchronously by the SoC and released 2 ns after the
# rising clock by its reset register. Its release is timed at the reset
# synchroniser by the usual recovery and removal checks.
set_input_delay -clock clk 2.0 [get_ports rst_n]

# DAC controls to the level shifters: at most 0.8 ns from the rising clock at
# the clock port to the output port, the logic's share of the t_d floor at
# ss_cold (td_floor_ss_cold). A longer delay shows as negative setup slack.
set dac_controls [get_ports {trk trk_top hi[*] lo[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 0.8}] $dac_controls
set_output_delay -clock clk -min 0.0 $dac_controls

# End of conversion and serial data to the SoC's registers at the macro's edge
set soc_outputs [get_ports {eoc dout}]
set_output_delay -clock clk -max 2.0 $soc_outputs
set_output_delay -clock clk -min 0.0 $soc_outputs
