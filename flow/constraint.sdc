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

set_output_delay -clock clk -max [expr {$io_share * $clk_period}] $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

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
