# holdpll_ctrl constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# The fastest feedback is band 15 at the top of the control window at ff_cold, 1.692 GHz (extracted, CI run of
# f1cc5f9), which divided by 6 is 3.55 ns. The counter and the reference watchdog are timed at 3.2 ns, 10% faster.
create_clock -name fb -period 3.2 [get_ports fb]

# Uncertainty
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Separate the reference and feedback domains, whose crossings pass through two-flop handshakes
# This also cuts the watchdog's arm, which clears the feedback-domain reset synchroniser asynchronously; its
# release is timed in fb from that synchroniser's second flop to the watchdog's reset pins.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate, drive and load
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.0 [current_design]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Asynchronous inputs
# Leave slip untimed, since the PFD moves it up to 1.4 ns after the reference edge and only the
# falling-edge register samples it, half a cycle later.
set_false_path -from [get_ports slip]

# Leave rst_n untimed, since it asserts asynchronously and is released through the two-flop reset synchroniser.
set_false_path -from [get_ports rst_n]

# Leave hold untimed, since the PFD raises it at any time and two reference flip-flops synchronise it.
set_false_path -from [get_ports hold]

# APB inputs and the steady outputs, against the tree's mean arrival
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set steady_outputs [get_ports {prdata[*] pready bias_en pre pre_sel[*] band[*] icp[*] ratio lock cal_fail trim[*] trim_fast}]
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 2.0 $apb_inputs
set_input_delay {*}$outside -min 0.1 $apb_inputs
set_output_delay {*}$outside -max 2.0 $steady_outputs
set_output_delay {*}$outside -min 0.0 $steady_outputs

# The window comparator's latch moves above and below within 2 ns of the falling reference edge and holds them
# through the next rising edge, which samples them.
set window_inputs [get_ports {above below}]
set_input_delay {*}$outside -max 7.0 $window_inputs
set_input_delay {*}$outside -min 5.0 $window_inputs

# Release outputs, against the ref_clk pin
# The PFD's reference leaves the same pin through a clkbuf_4, taken as 0.2 ns, so each release must
# follow the pin's edge by more than 0.2 ns, with 0.1 ns for the PFD's reset removal. It must also come
# within 3 ns, which leaves at least 5 ns before the first feedback edge.
set release_outputs [get_ports {pfd_rst vco_en cp_en}]
set_output_delay -clock ref_clk -max 7.0 $release_outputs
set_output_delay -clock ref_clk -min -0.3 $release_outputs

# div_rst is the OR of a rising-edge and a falling-edge register, and each must release within the same
# window after its own edge, which no single output delay gives. Bound it from the launching edge instead.
set_output_delay -clock ref_clk 0.0 [get_ports div_rst]
set_max_delay 3.0 -to [get_ports div_rst]
set_min_delay 0.3 -to [get_ports div_rst]

# Watchdog's forced outputs, in the feedback clock
# The trip flag gates lock, cp_en and pfd_rst after their reference registers, asynchronously to ref_clk by
# design, so the clock groups cut its path against the reference budgets above. Time it in fb instead, from the
# trip flag's fb edge to the port within 2 ns of the mean fb arrival.
set forced_outputs [get_ports {lock cp_en pfd_rst}]
set feedback_outside [at_mean_arrival fb]
set_output_delay {*}$feedback_outside -max 1.0 -add_delay $forced_outputs
set_output_delay {*}$feedback_outside -min 0.0 -add_delay $forced_outputs
