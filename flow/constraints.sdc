# ermdutysynth logic constraints

source /opt/signoff/sdc.tcl

# Clocks
# fb is timed at 311.5 MHz, above the top band at ff_cold_high over 8 (2316.9 MHz / 8 = 289.6 MHz).
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name fb -period 3.21 [get_ports fb]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set host_inputs [get_ports {sel write addr[*] wdata[*]}]
set async_inputs [get_ports {rst_n inwin}]
set host_outputs [get_ports {rdata[*] locked}]
set analog_outputs [get_ports {pd vco_en pfd_rst cp_en preset_en preset_sel[*] band[*] icp[*] p[*] ext dcc_en dacp[*] dacn[*]
                                  quad_en quad_pd quad_sense_en}]

# Drivers and loads
# refbuf and the divider drive the clocks, and the host and the PFD the other inputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X -input_transition_rise 0.10 -input_transition_fall 0.10 [get_ports {clk fb}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X -input_transition_rise 0.10 -input_transition_fall 0.10 [concat $host_inputs $async_inputs]
# An analog control drives a minimum-size inverter and about 100 um of wire.
set_load 0.010 $analog_outputs
set_load 0.020 $host_outputs

# Register port, timed from the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 $host_inputs
set_input_delay {*}$outside -min 0.1 $host_inputs
set_output_delay {*}$outside -max 6.0 [concat $host_outputs $analog_outputs]
set_output_delay {*}$outside -min 0.0 [concat $host_outputs $analog_outputs]

# Asynchronous inputs
# rst_n and inwin each pass a two-flop synchroniser, and the clk delay of 0 only anchors them.
# The bounds release both reset synchronisers within half an fb period of each other and
# keep the inwin sample inside a tenth of the reference period.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 1.6 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports inwin]
set_false_path -hold -from [get_ports inwin]

# Counter crossings
# These three are the only register paths between clk and fb. No clock group is declared,
# because a group would remove their bounds.
set window_launch [get_pins {counter.window_enable$*/CLK_N}]
set window_capture [get_pins {counter.enable_meta$*/D}]
set toggle_launch [get_pins {counter.done_toggle$*/CLK}]
set toggle_capture [get_pins {counter.done_synchroniser.stage$*/D}]
set count_launch [get_pins {counter.fb_count*/CLK}]
set count_capture [get_pins {counter.count*/D}]

# window_enable leaves on the falling clk edge, 10 ns from every fb edge in lock.
# Half an fb period (1.6 ns) lets it settle long before the fb flops sample it.
set_max_delay -ignore_clock_latency 1.6 -from $window_launch -to $window_capture
set_false_path -hold -from $window_launch -to $window_capture

# The done toggle changes on the same fb edge as the last count. Half an fb period
# brings it to the clk synchroniser within one fb cycle of that edge.
set_max_delay -ignore_clock_latency 1.6 -from $toggle_launch -to $toggle_capture
set_false_path -hold -from $toggle_launch -to $toggle_capture

# fb_count has no synchroniser. It is taken two clk edges after the toggle is first
# sampled and holds until the next window, so half a reference period leaves a full period to spare.
set_max_delay -ignore_clock_latency 10.0 -from $count_launch -to $count_capture
set_false_path -hold -from $count_launch -to $count_capture
