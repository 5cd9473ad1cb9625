current_design illtrim_cal

# 27 MHz reference
set clk_period 37.037
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The pre-ramp and strobe pulses each come from a rising-edge and a falling-edge flop ANDed
# together, so paths between the two edges have half a period (18.5 ns). They are timed as
# half-period paths on this one clock, with no false path or multicycle on them.

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
set_load 0.015 [all_outputs]

# comparator decision
# cmp leaves the SR latch after the strobe fires on a rising edge, at the latest by the end
# of the strobe's high half and never before the latch resolves (about 1.5 ns at the fast
# corner). The logic reads it at the end of the decide phase, two cycles on, so the
# one-cycle check is conservative.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# phases and codes
# Every output drives a kit buffer in the analog top (sg13g2_buf_4 for code, sg13g2_buf_1
# for the rest) and no register. The 2 ns budget covers that buffer and the switch gates
# behind it.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# reset release
# rst_n is asynchronous and reaches only the two-stage synchroniser, whose second stage
# absorbs a release close to an edge. Its recovery is bounded to keep the wire short, and
# its removal is not timed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
