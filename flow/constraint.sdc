# =============================================================================
# constraint.sdc  timing constraints of sar_ctrl
# =============================================================================

current_design sar_ctrl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set clk_period 31.25
set io_share   0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# -----------------------------------------------------------------------------
# Port environment
# -----------------------------------------------------------------------------
# Every input but clk and the asynchronous pd
set data_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ne "pd"} {
        lappend data_inputs $port
    }
}
set data_outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Port delays
# -----------------------------------------------------------------------------
# cmp_p is launched by the rising edge of cmpclk (gate, buffer and the
# comparator's decision of at most 3 ns) and is sampled on the falling edge,
# so it is referenced to the rising edge of clk and gets half a period.
set_input_delay -clock clk -max [expr {$io_share * $clk_period}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

set_output_delay -clock clk -max [expr {$io_share * $clk_period}] [get_ports {dout[*] valid}]
set_output_delay -clock clk -min 0.0 $data_outputs

# -----------------------------------------------------------------------------
# Analog outputs
# -----------------------------------------------------------------------------
# Each analog output is given the time the core needs after it, plus a guard
# for what the benches leave out: the logic's own output edge, which is slower
# than their sources, the wires to the core, and mismatch, which none of these
# rows samples.
set analog_guard 1.0

# DP and DN leave the falling edge and must leave the bottom plates settled at
# the next rising edge, which starts a comparison. 6.45 ns is the worst figure
# of row core_settle_time (bench core_settle, ss_cold, also the largest at
# every crossing). The row's limit is the whole half cycle, which would leave
# the logic nothing.
set plate_settle 6.45
set_output_delay -clock clk -max [expr {$plate_settle + $analog_guard}] [get_ports {dp[*] dn[*]}]

# TRACK falls on the falling edge in cycle 3, half a cycle before the first
# comparison. Row switch_track_error holds the sample that bench switch_track
# reads 5 ns after TRACK falls, so the switch is given those 5 ns. The row
# limits an error, not a time.
set sample_hold 5.0
set_output_delay -clock clk -max [expr {$sample_hold + $analog_guard}] [get_ports track]

# CMPCLK rises with clk and the decision is registered on the falling edge,
# so its delay is referenced to that edge. The comparator is given the 3 ns
# limit of row cmp_delay (bench cmp_offset) rather than its worst figure of
# 2.81 ns, because its decision time grows for inputs below the row's. The
# return of cmp_p is held by the input delay above. A delay on the falling
# edge removes the port's delays on the rising edge, so its hold bound is
# added back.
set decision_time 3.0
set_output_delay -clock clk -clock_fall -max [expr {$decision_time + $analog_guard}] [get_ports cmpclk]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports cmpclk]

# -----------------------------------------------------------------------------
# Power-down
# -----------------------------------------------------------------------------
# pd is asynchronous to clk. Its release reaches the logic through the
# two-stage synchroniser, and every other register holds its reset value as
# its D input for two cycles after release, so removal is not timed. The
# assertion keeps a bound of one third of the period.
set_max_delay [expr {$clk_period / 3.0}] -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# -----------------------------------------------------------------------------
# Half-cycle paths
# -----------------------------------------------------------------------------
# dp, dn and last_decision are loaded on the falling edge of clk, and the
# weighted sum that they feed is loaded into dout on the next rising edge.
# The same registers drive the DAC outputs dp and dn, which must settle
# before the next rising edge. Both are half-cycle paths, which the timer
# derives from the register edges, so no exception is set for them.
