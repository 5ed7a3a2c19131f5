current_design hustune_ctrl

# CLOCKS
set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# up and dn get the 100 ns period of the reference they are compared with. They clock
# only the capture flops, whose D is constant, so no path is timed within either clock.
create_clock -name up -period 100 [get_ports up]
create_clock -name dn -period 100 [get_ports dn]

# The captures reach clk through two-stage synchronisers, and up and dn are free
# running against clk and each other.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks up] -group [get_clocks dn]

# ASYNCHRONOUS CLEARS
# arm and probe_arm are clk registers that clear the capture flops. The release is
# checked against up and dn, which the groups cut, because it is asynchronous by
# design. The clear reaches the synchronisers as a clk path, which run.sh times with
# preset and clear arcs enabled.

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n and tune arrive 20 % of the clk period after the clk edge
set_input_delay -clock clk [expr {0.2 * $clk_period}] [get_ports {rst_n tune}]

# outputs must be valid 20 % of the clk period before the next clk edge
set_output_delay -clock clk [expr {0.2 * $clk_period}] [all_outputs]
