# kaomul_logic timing constraints
current_design kaomul_logic

# Clocks at their fastest with margin
# The ring reaches 35 MHz at its fastest corner and the reference 200 MHz. The prescaler
# gives an eighth of the line clock, whose fastest is 1433 MHz at ff (range_high, Results,
# run D), so 179 MHz. Each is timed at least 10% faster.
create_clock -name clk_ring -period 25.0 [get_ports clk_ring]
create_clock -name ref_clk -period 4.5 [get_ports ref_clk]
create_clock -name presc_clk -period 4.5 [get_ports presc_clk]
set domains [get_clocks {clk_ring ref_clk presc_clk}]
set_clock_uncertainty -setup 0.25 $domains
set_clock_uncertainty -hold 0.05 $domains

# Each crossing between the domains passes a two-flop synchroniser, the watchdog's Gray count
# or the monitor's toggle handshake with its count held, so the domains are asynchronous.
set_clock_groups -name domains -asynchronous \
  -group clk_ring -group ref_clk -group presc_clk

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set async_inputs [get_ports {rst_n win_hi win_lo acc_hi acc_lo false_2t slip on_fb duty_lo duty_hi
  reg_req reg_we reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Asynchronous inputs
# rst_n and the analog levels reach only synchronisers, reg_req its own two flops, and the
# register port is read two ring cycles after reg_req. They get a bound and no hold check.
create_clock -name async_in -period 25.0
set_input_delay 0.0 -clock async_in $async_inputs
set_max_delay -ignore_clock_latency 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs, registered levels to the analog blocks and the host
set_output_delay -max 5.0 -clock clk_ring [all_outputs]
set_output_delay -min 0.0 -clock clk_ring [all_outputs]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock $domains
}
