# Times in ps and loads in fF, the units of the ASAP7 libraries

# CLOCKS
set period 2500
create_clock -name clk -period $period [get_ports clk]
# fb runs at the reference rate once locked, but a count window sees up to 1.79 GHz
# (band 0 at the high preset level, fast devices at 0.735 V and 125 C, N = 10), and up to
# 2.1 GHz on the shortest fractional period of 8.5 cycles. We time fb past those windows.
# The ring's ceiling with vctrl at the rail is faster, 31.0 GHz at ff (osc bench), so fb
# there reaches 3.1 GHz at N = 10 and 3.9 GHz at N = 8, which this clock does not cover.
create_clock -name fb -period 450 [get_ports fb]

# Setup takes 20 ps of reference period jitter and 30 ps for skew that the placement
# estimate misses. Hold takes the skew margin alone, as one edge launches and captures.
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 30 [all_clocks]

# The fb count crosses into clk only as a Gray code into two flops, and the fb domain
# leaves reset through its own two flops, so no path between the clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fb]

# Propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The register bus and rst_n come from flops on clk outside the block, and the outputs
# go to the loop's pins and to the host. We leave 40% of the period outside either way,
# and take the early arrival as 0 ps. Budgets count from the mean clock arrival at our
# registers once the tree is built, and from the clock port before.
source /opt/signoff/sdc.tcl
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 4 [all_outputs]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1000 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 1000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# DIVIDER CODE
# mp, ms and mh leave fb flops for the fractional divider, which samples them N - 3
# oscillator cycles after the rising fb edge. At the shortest count, N = 8, and the fastest
# count window, 17.9 GHz, that is 279 ps. They may change at any time after the edge.
set codes [get_ports {mp[*] ms mh}]
set from_fb [at_mean_arrival fb]
set_output_delay {*}$from_fb -max [expr {450 - 279}] $codes
set_output_delay {*}$from_fb -min 0 $codes
