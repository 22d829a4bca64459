# Timing constraints of the SAR logic (rtl/sar_logic.sv), read by the stock flow (flow/flow.sh)
# and by its closing timing at the slow and fast corners (flow/flow_sta.tcl). Times in ns.
#
# One clock, clk, 8 MHz. Every storage element sits behind a gate on clk: the count's flops take
# rising edges through clk | ~enable, the control flops, plate flags, trim register and reset
# synchroniser falling edges through ~clk & enable (or ~clk | rst_q), the decision and output
# latches open through clk & select; no gate has an enable latch. OpenSTA
# carries clk through those gates, so every storage element is timed against clk's own edges, and
# checks each gate's enable against the clock (gating setup and hold).

set period 125.0
create_clock -name clk -period $period [get_ports clk]
# 1 ns edges from the 100 Ohm source of the benches
set_input_transition 1.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
# After the clock tree is built (ORFS sets ::clock_tree_built in POST_CTS_TCL; flow_sta.tcl
# sets it too), its real latencies count.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- loads -------------------------------------------------------------------------------------
# The analog lines (sample .. trim_b, comp_clk) drive one sg13g2_buf_2 each in spice/elmtap.sp
# (its input about 5 fF) plus about 10 fF of route; data and valid drive 5 fF to the host.
set analog_out [get_ports {sample sample_b comp_clk shift_p shift_n dn_p[*] dn_n[*] trim[*] trim_b[*]}]
set host_out [get_ports {data[*] valid}]
set_load 0.015 $analog_out
set_load 0.005 $host_out
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {comp_p comp_n trim_in[*] rst_n}]

# ---- the comparator's decision -----------------------------------------------------------------
# comp_p (and comp_n, a port the logic does not read) come from the comparator's SR latch, which
# changes only after comp_clk rises and decides within 8 ns of it (comparator_delay row, ss_cold,
# 0.5 LSB overdrive); 0.5 ns more for comp_clk's buffer into the comparator and the decision's route
# back. The delay counts from comp_clk at the logic's port, where clk arrives through its AND gate.
# Earliest change: 0.3 ns after comp_clk's rise (the latch's own delay at the fast corner, taken
# low). The decision latches are open in the high half of their own cycle and close on its fall.
set_input_delay -clock clk -reference_pin [get_ports comp_clk] -max 8.5 [get_ports {comp_p comp_n}]
set_input_delay -clock clk -reference_pin [get_ports comp_clk] -min 0.3 [get_ports {comp_p comp_n}]

# ---- outputs to the analog ---------------------------------------------------------------------
# sample, sample_b, the plate flags and trim/trim_b change on clk's falling edges (trim on that
# of cycle 1, in track); the array has the low half (62.5 ns) to settle, of which the drivers
# take up to 30 ns at ss_cold. The logic is given 5 ns after the falling edge: required by the
# next rising edge less 57.5 ns. comp_clk is clk through one AND gate whose enable changes on the
# falling edge (its gating checks time that enable); as an output it is held to the same bound
# from that enable. No earliest time: the analog takes no edge of the logic as a strobe.
set analog_budget 5.0
set_output_delay -clock clk -max [expr {$period / 2.0 - $analog_budget}] \
    [get_ports {comp_clk sample sample_b shift_p shift_n dn_p[*] dn_n[*] trim[*] trim_b[*]}]
set_output_delay -clock clk -min 0.0 \
    [get_ports {comp_clk sample sample_b shift_p shift_n dn_p[*] dn_n[*] trim[*] trim_b[*]}]

# ---- outputs to the host -----------------------------------------------------------------------
# The host takes data on a rising edge of clk while valid is high (valid rises on the falling edge
# that ends cycle 14, data is loaded in that cycle's high half): 20 % of the period for its setup
# and route, and no hold beyond its own edge.
set_output_delay -clock clk -max [expr {0.2 * $period}] $host_out
set_output_delay -clock clk -min 0.0 $host_out

# ---- asynchronous inputs -----------------------------------------------------------------------
# rst_n asserts at once (asynchronous reset of every flop and latch) and is released through a
# two-flop synchroniser on the falling edge, so its release may fall anywhere in the clock; its
# paths keep a bound of one period and no hold check.
set_input_delay -clock clk 0.0 [get_ports {rst_n trim_in[*]}]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
# trim_in: the host's trim code, static in use and taken once a conversion in track; a change is
# taken at the next track. Bound of one period, no hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports {trim_in[*]}]
set_false_path -hold -from [get_ports {trim_in[*]}]
