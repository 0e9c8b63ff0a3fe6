# Timing constraints of the control logic piafrac_ctrl (IHP SG13G2, ns and pF).
# Read by the stock flow before the clock tree, and again after it (post_cts.tcl,
# with ::clock_tree_built set), when the port budgets count from the measured
# clock arrival at the registers.

# CLOCKS
# The reference is 96 MHz; 10.4 ns is the period the architecture constrains it
# to ("Control logic", architecture).
create_clock -name clk_ref -period 10.4 [get_ports clk_ref]
# The retimed divider output reaches 2.8 GHz / 21 = 133 MHz, so the divider
# domain (mash111 and the divider side of the two crossings) is held to 7.5 ns.
create_clock -name clk_div -period 7.5 [get_ports clk_div]
# The two clocks are not related: no clock group is declared, so any path
# between them that the crossings below do not name is timed as if they were,
# and shows as a violation.

# DERATE
# 5% on every cell and net delay: late paths 5% slower, early ones 5% faster.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# DRIVE AND LOAD
# Every input, clocks too, is driven by a kit buffer of drive 4, and every
# output sees 10 fF of wire and a kit buffer's input at the block it feeds.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORT BUDGETS
# Counted from the mean clock arrival at the registers: before the tree this is
# '-clock CLK'; after it, a reference pin on the tree (Port budgets, signoff
# help timing).
source /opt/signoff/sdc.tcl
set at_ref [at_mean_arrival clk_ref]
set at_div [at_mean_arrival clk_div]

# APB bus, clocked by the reference in the host. The host's register and wires
# are given 3 ns (about 30% of the cycle) on each side; its inputs may change
# right at the edge, so hold is checked from zero.
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay  {*}$at_ref -max 3.0 $apb_inputs
set_input_delay  {*}$at_ref -min 0.0 $apb_inputs
set_output_delay {*}$at_ref -max 3.0 $apb_outputs
set_output_delay {*}$at_ref -min 0.0 $apb_outputs

# lockerr is the detector's flop that samples up and dn 3 ns after the
# reference edge, a delay set by rppd and cap_cmim to within 20% (pfd,
# architecture): it changes 2.4 to 3.6 ns after the edge.
set_input_delay {*}$at_ref -max 3.6 [get_ports lockerr]
set_input_delay {*}$at_ref -min 2.4 [get_ports lockerr]

# Status to the host (locked, fault, irq) is read like the APB outputs.
set status_outputs [get_ports {locked fault irq}]
set_output_delay {*}$at_ref -max 3.0 $status_outputs
set_output_delay {*}$at_ref -min 0.0 $status_outputs

# en, preset and b0..b3 drive the analog blocks through kit buffers as levels,
# which then settle for 0.2 us or more (preset, band settling). One ns of the
# cycle is kept for those buffers and the wire, so that a change lands in the
# reference cycle that the sequencer counts its settling from.
set analog_outputs [get_ports {en preset band[*]}]
set_output_delay {*}$at_ref -max 1.0 $analog_outputs
set_output_delay {*}$at_ref -min 0.0 $analog_outputs

# p0..p3 leave mash111 on the retimed divider edge and must settle 1 ns before
# the earliest point at which the divider's cells read them in the shortest
# (21-cycle, 7.5 ns) period. The first cell reads p0 six input cycles after
# the retimer's edge (the divider's cycle-level model, design failure note of
# the divider), 2.14 ns at 2.8 GHz, so p settles within 1.14 ns of the edge:
# 7.5 - 1.14 = 6.36 ns of the period is left to the divider.
set_output_delay {*}$at_div -max 6.36 [get_ports {p[*]}]
set_output_delay {*}$at_div -min 0.0 [get_ports {p[*]}]

# rst_n is the chip's asynchronous reset. It clears both reset synchronisers at
# once and is released through their two flops in each domain, so its own
# timing only needs a bound: it reaches the synchronisers within 5 ns, and its
# release is not held to either clock's hold or removal check.
set_input_delay {*}$at_ref 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# winlo and winhi are the window comparator's outputs on C1, asynchronous to
# both clocks. Each is taken by the first of two reference flops (sync_bit), and
# the sequencer acts on the synchronised level only after 128 or 192 cycles, so
# like rst_n they only need a bound: 5 ns to the synchroniser, no hold check.
set window_inputs [get_ports {winlo winhi}]
set_input_delay {*}$at_ref 0.0 $window_inputs
set_max_delay 5.0 -ignore_clock_latency -from $window_inputs
set_false_path -hold -from $window_inputs

# CLOCK-DOMAIN CROSSINGS
# Only these paths cross between the domains. Each is bounded in time rather
# than cut, and its hold check between unrelated clocks is dropped: the
# receiving flops are synchronisers, or are loaded only once a synchronised
# handshake says the data are still.

# Channel word, reference to divider, by request and acknowledge. The request
# toggle is synchronised by two divider flops, so it only needs to arrive
# within one divider period.
set_max_delay 7.5 -ignore_clock_latency \
  -from [get_cells {divider_word.request$*}] \
  -to   [get_pins {divider_word.request_sync.meta$*/D}]
set_false_path -hold \
  -from [get_cells {divider_word.request$*}] \
  -to   [get_pins {divider_word.request_sync.meta$*/D}]
# word_held is loaded on the same reference edge as the request toggle and
# then stays still until the acknowledge returns; the divider side loads it
# two divider edges or more after the toggle reaches the synchroniser. One
# divider period keeps the word ahead of the request.
set word_bus [get_pins {divider_word.integer_part*/D divider_word.fraction*/D}]
set_max_delay 7.5 -ignore_clock_latency \
  -from [get_cells {divider_word.word_held*}] -to $word_bus
set_false_path -hold -from [get_cells {divider_word.word_held*}] -to $word_bus
# The acknowledge toggle comes back through two reference flops.
set_max_delay 7.5 -ignore_clock_latency \
  -from [get_cells {divider_word.acknowledge$*}] \
  -to   [get_pins {divider_word.acknowledge_sync.meta$*/D}]
set_false_path -hold \
  -from [get_cells {divider_word.acknowledge$*}] \
  -to   [get_pins {divider_word.acknowledge_sync.meta$*/D}]

# Divider edge count, divider to reference, as a Gray count through two
# reference flops. Only one bit moves per divider edge, so a sample is the old
# or the new count as long as no bit arrives a divider period later than
# another: each path is held to one divider period. Synthesis shares the count's
# top bit with the binary counter, so the paths are named by their ends and
# their launching clock.
set gray_sample [get_pins {divider_edges.gray_meta*/D}]
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks clk_div] -to $gray_sample
set_false_path -hold -from [get_clocks clk_div] -to $gray_sample
