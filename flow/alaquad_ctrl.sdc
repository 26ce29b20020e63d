# alaquad_ctrl: timing constraints, read by the stock flow (SDC_FILE) and by flow/run.tcl's
# timing sessions. Ports by pattern: the clocks and the four asynchronous inputs by name, every
# other port through all_inputs / all_outputs, so that ports added to the RTL are constrained.

# REF: the 50 MHz reference. FB: the divided ring clock, 154 MHz at most (the top band at the
# fast corner, about 1.85 GHz, at N = 12), constrained at 6 ns.
set ref_period 20.0
set fb_period  6.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb]
# The reference's and the ring's jitter (ps) and some margin besides.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The specification's 5 % derate, early and late, on cells and nets.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Every input comes from a driver no stronger than a buf_2 (the reference buffer and the
# divider end in such stages); every output drives a block's input gates and its wire, 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Asynchronous inputs: the reset (asserted at once, released through two flops in each domain)
# and the window and quadrature comparators (two-flop synchronisers on REF). No clock launches
# them: their delay is bounded by one FB period of data path (the tighter domain), with no hold
# check. The input delay of 0 on REF only gives the bound a start.
set async_names {rst_n hi lo qcmp}
set async_in [get_ports $async_names]
set_input_delay -clock ref_clk 0.0 $async_in
set_max_delay $fb_period -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# The register port and every other input: launched by the host on REF, 20 % of the period in
# at most, and at once at least (hold is checked against the clock tree's full latency).
set sync_in [list]
foreach p [all_inputs -no_clocks] {
    if {[get_full_name $p] ni $async_names} { lappend sync_in $p }
}
set_input_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $sync_in
set_input_delay -clock ref_clk -min 0.0 $sync_in

# Outputs to the analog top and the host: captured on REF, 20 % of the period before its edge.
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# REF and FB are asynchronous. FB to REF: the count crosses as a Gray code (one bit changes an
# FB edge) into two flops, and the watchdog's ref_lost into two flops; REF to FB: the slow
# toggle into two flops. Each crossing is bounded by one FB period of data path, so that the
# Gray bits' skew stays under one count; no hold check across.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
# The watchdog's ref_lost drops en and locked at the outputs while REF has stopped: no REF edge
# captures that path.
set_false_path -from [get_clocks fb_clk] -to [all_outputs]
