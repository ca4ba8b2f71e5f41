current_design brodem_cal

# SUPPLY FACTOR
# Slowest cell of the netlist at ss, 0 C and 1.1 V in ngspice against its slow view (ss, -40 C, 1.28 V),
# as recorded in "Supply derate of the calibration logic".
set supply_factor 1.92
set stock_derate 0.05

# A session that has only the fast view loaded (the hold report) keeps the stock derate alone.
# With both views loaded, as in the flow, the factor stays on, which only makes hold repair stricter.
if {[info exists ::cal_corner] && $::cal_corner eq "fast"} {
    set supply_factor 1.0
}

# CLOCK
set period 4000.0          ;# fast range symbol, ns
set valid_width 150.0
set data_ahead 20.0        ;# data settled before valid rises
set valid_fall_latest 1150.0   ;# env falling edge to valid falling edge, 1 us rise allowed plus the pulse

create_clock -name valid -period $period -waveform [list 0 $valid_width] [get_ports valid]
set_clock_uncertainty -setup 1.0 [get_clocks valid]   ;# valid comes from a current-starved chain
set_clock_uncertainty -hold 0.1 [get_clocks valid]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.05 [get_ports {trim[*]}]   ;# steering switch gates of the trim DAC and the wire across the macro
set_load 0.01 [get_ports done]        ;# one gate of the tag logic

# DATA
# Launched on valid's falling edge one period earlier, data is settled 20 ns plus the pulse ahead of
# the capturing edge. It changes next after the following falling edge of env, which comes a period after
# the one behind this strobe, so at least a period less the slowest env-to-valid delay after the edge.
set_input_delay -clock valid -clock_fall -max [expr {$period - $data_ahead - $valid_width}] [get_ports data]
set_input_delay -clock valid -clock_fall -min [expr {$period - $valid_fall_latest}] [get_ports data]

# QUASI-STATIC INPUTS
# The tag logic moves rst_n and cal between strobes. They are budgeted as if launched by valid's falling
# edge, with half a period for the tag logic's own path and no delay at all for hold and removal.
set_input_delay -clock valid -clock_fall -max [expr {$period / 2}] [get_ports {rst_n cal}]
set_input_delay -clock valid -clock_fall -min 0.0 [get_ports {rst_n cal}]

# OUTPUTS
# A new code must reach the trim DAC before the symbol of the first counted decision starts (the symbol
# in progress is dropped), less 500 ns for the DAC's bias lines to settle.
set trim_settle 500.0
set next_symbol [expr {$period - $valid_fall_latest}]
set_output_delay -clock valid -clock_fall -max [expr {$period - ($next_symbol - $trim_settle)}] [get_ports {trim[*]}]
set_output_delay -clock valid -clock_fall -min 0.0 [get_ports {trim[*]}]

# done goes to the tag logic, with the same half-period budget as its inputs.
set_output_delay -clock valid -clock_fall -max [expr {$period / 2}] [get_ports done]
set_output_delay -clock valid -clock_fall -min 0.0 [get_ports done]

# DERATES
set_timing_derate -early [expr {1.0 - $stock_derate}] -cell_delay
set_timing_derate -early [expr {1.0 - $stock_derate}] -net_delay
set_timing_derate -late [expr {(1.0 + $stock_derate) * $supply_factor}] -cell_delay
set_timing_derate -late [expr {(1.0 + $stock_derate) * $supply_factor}] -cell_check
set_timing_derate -late [expr {1.0 + $stock_derate}] -net_delay
