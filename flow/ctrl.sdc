current_design ctrl

set clk_period 100.0
set osc_period 25.0
set io_share 0.2

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# osc_clk's shortest period is 27.1 ns, at the fast corner; both of its edges clock a counter
create_clock -name osc_clk -period $osc_period -waveform [list 0 [expr {$osc_period / 2}]] [get_ports osc_clk]

# clk reads the count only after done has passed two clk stages and the oscillator has stopped, and run clears the counters while osc_clk is still
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
# the analog side's own output cells drive pulse, sign, done and osc_clk; the other inputs come
# from outside the sensor, where a buf_4 is assumed
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start cal_skip trim_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports osc_clk]
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports {pulse done}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports sign]
set_load 0.01 [all_outputs]

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n start cal_skip trim_in[*] pulse sign done}]
set_input_delay {*}$outside [expr {$io_share * $clk_period}] $inputs
set_output_delay {*}$outside [expr {$io_share * $clk_period}] [all_outputs]
