# ---------------------------------------------------------------------------
# pll_logic.sdc : clocks, port budgets and crossings of the control logic
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

set ref_period  20.0

# fdiv is fastest with the ring at the band search's top, band 0 at 0.85 V,
# 1312.8 MHz at fast and -40 C (doc/blocks/vco.rst, section 3.3), divided by
# the least ratio the modulator presents, 9. The period is kept at that of
# 1468.0 MHz / 9 = 163.1 MHz, the top at 1.3 V of the ring bias before
# cd756e8, which covers it with 12 % to spare; the ring reaches 1.3 V only in
# a band near the lock band, not in band 0. The same period holds at every
# corner.
set fdiv_period 6.131

create_clock -name ref_clk -period $ref_period  [get_ports ref_clk]
create_clock -name fdiv    -period $fdiv_period [get_ports fdiv]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % derate on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------

set register_inputs  [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set register_outputs [get_ports {reg_rdata[*] locked}]
set analog_controls  [get_ports {bias_en pump_en vco_en preset_en pfd_rst out_en
                                 band[*] trim[*] cal_chop cal_zero cal_az cal_clk}]
set divider_reset    [get_ports div_rst]
set async_inputs     [get_ports {rst_n standby cal_out up_mon dn_mon}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------------------
# Register port
# ---------------------------------------------------------------------------

# The bus is launched and sampled by ref_clk in the system, so its budgets count
# from the mean clock arrival at the registers. reg_rdata is decoded from
# reg_sel and reg_addr in the same cycle, which leaves 8 ns for the read path.
set bus_clock [at_mean_arrival ref_clk]
set_input_delay  {*}$bus_clock -max 6.0 $register_inputs
set_input_delay  {*}$bus_clock -min 0.5 $register_inputs
set_output_delay {*}$bus_clock -max 6.0 $register_outputs
set_output_delay {*}$bus_clock -min 0.0 $register_outputs

# ---------------------------------------------------------------------------
# Analog controls and ratio
# ---------------------------------------------------------------------------

# The analog blocks act in the half period after the edge that launches their
# control, so every control must settle 2 ns before the opposite edge, counted
# like the bus from the mean clock arrival. div_rst is released after a rising
# edge and pfd_rst after the next falling one, both from this tree. The
# divider's first edge comes four ring periods after div_rst falls (6.25 ns at
# 640 MHz, 6.95 ns with the divider's own delay) and must come before the PFD
# leaves reset, so 7 ns against the falling edge leaves the release 3 ns.
set control_clock [at_mean_arrival ref_clk]
foreach edge {{} -clock_fall} {
    set_output_delay {*}$control_clock {*}$edge -max 2.0 -add_delay $analog_controls
    set_output_delay {*}$control_clock {*}$edge -min 0.0 -add_delay $analog_controls
}
set_output_delay {*}$control_clock -max 2.0 $divider_reset
set_output_delay {*}$control_clock -min 0.0 $divider_reset
set_output_delay {*}$control_clock -clock_fall -max 7.0 -add_delay $divider_reset
set_output_delay {*}$control_clock -clock_fall -min 0.0 -add_delay $divider_reset

# The divider loads ratio four ring periods before its next output edge, which
# at 1468.0 MHz is 2.72 ns, and its load flops need 0.28 ns more. The budget
# counts from the fdiv pin, because that load edge follows the divider's own
# output edge and not this tree.
set_output_delay -clock fdiv -max 3.0 [get_ports {ratio[*]}]
set_output_delay -clock fdiv -min 0.0 [get_ports {ratio[*]}]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------

# rst_n, standby, cal_out, up_mon and dn_mon have no clock. The input delay
# only gives them a start, and the bound replaces its check. Each must reach
# the first flop of its synchronizer within 2 ns, and rst_n also the fdiv
# counter, which it releases directly while the gate is low. No hold check
# applies.
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------------------
# Crossings between ref_clk and fdiv
# ---------------------------------------------------------------------------

# gate and gate_seen enter two-flop synchronizers. Their first stages get one
# fdiv period, so the handshake keeps its latency, and no hold check.
set gate_flop       [get_cells {search.gate*}]
set gate_first      [get_cells {counter.gate_meta*}]
set gate_seen_flop  [get_cells {counter.gate_seen*}]
set gate_seen_first [get_cells {gate_ack_sync.meta*}]
set_max_delay $fdiv_period -ignore_clock_latency -from $gate_flop -to $gate_first
set_max_delay $fdiv_period -ignore_clock_latency -from $gate_seen_flop -to $gate_seen_first
set_false_path -hold -from $gate_flop -to $gate_first
set_false_path -hold -from $gate_seen_flop -to $gate_seen_first

# The modulator hold asserts the modulator reset at once and its synchronizer
# releases it on fdiv, so the path into the synchronizer's reset pins gets one
# fdiv period and no removal check.
set hold_flop       [get_cells {mod_hold_q*}]
set mod_reset_flops [get_cells {mod_reset.*}]
set_max_delay $fdiv_period -ignore_clock_latency -from $hold_flop -to $mod_reset_flops
set_false_path -hold -from $hold_flop -to $mod_reset_flops

# div_rst clears first_seen at once and holds the divider, so fdiv is stopped
# from then until the ring's fourth edge after the release. The reset pin and the
# ratio it selects get one fdiv period, and no removal or hold check.
set release_flops [get_cells {div_hold_q* div_hold_fall*}]
set first_flop    [get_cells {first_seen*}]
set_max_delay $fdiv_period -ignore_clock_latency -from $release_flops -to $first_flop
set_max_delay $fdiv_period -ignore_clock_latency -from $release_flops -to [get_ports {ratio[*]}]
set_false_path -hold -from $release_flops -to $first_flop
set_false_path -hold -from $release_flops -to [get_ports {ratio[*]}]

# ratio_late reaches ratio only while first_seen is clear, from div_rst until the
# divider's first edge, and no fdiv edge falls in that time, so it is steady
# whenever it is read. At the first edge first_seen deselects it. late_q and
# run2_late reach ratio only through it.
set late_flops [get_cells {modulator.late_q* modulator.run2_late*}]
set_false_path -from $late_flops -to [get_ports {ratio[*]}]

# The count is read two ref_clk cycles or more after it stops, once gate_seen
# has come back low, so one ref_clk period bounds it.
set count_flops  [get_cells {counter.count*}]
set sample_flops [get_cells {search.sample*}]
set_max_delay $ref_period -ignore_clock_latency -from $count_flops -to $sample_flops
set_false_path -hold -from $count_flops -to $sample_flops

# int_ratio and frac change only while the modulator is held in reset, two
# ref_clk cycles or more before it is released, so one ref_clk period bounds
# them on their way to the modulator and to ratio.
set ratio_flops [get_cells {regs.int_ratio* regs.frac[*}]
set_max_delay $ref_period -ignore_clock_latency -from $ratio_flops -to [get_clocks fdiv]
set_false_path -hold -from $ratio_flops -to [get_clocks fdiv]
