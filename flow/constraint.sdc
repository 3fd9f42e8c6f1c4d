source /opt/signoff/sdc.tcl

# clocks
# the fastest oscillator is about 66 MHz (84.06 MHz top cutoff at code 31,
# times 0.7558, times an osc_ratio up to 1.03), so osc is constrained at
# 100 MHz for margin
create_clock -name clk_ref -period 100.0 [get_ports clk_ref]
create_clock -name osc -period 10.0 [get_ports osc]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set tester [at_mean_arrival clk_ref]
set_output_delay {*}$tester -max 20.0 [all_outputs]
set_output_delay {*}$tester -min 0.0 [all_outputs]

# te only gets a clock here; the bound below is what times it
set_input_delay 0.0 -clock clk_ref [get_ports te]

# crossings
# an exception whose register pattern matches nothing must stop the run, not vanish
proc registers {pattern} {
    set found [get_cells $pattern]
    if {![llength $found]} { error "no register matches $pattern" }
    return $found
}

# te is asynchronous to both clocks, clears at once and is released through two flops in each domain
set_max_delay 10.0 -ignore_clock_latency -from [get_ports te]
set_false_path -hold -from [get_ports te]

# window enters the osc domain through the two flops of window_sync
set_max_delay 10.0 -ignore_clock_latency -from [registers {window$*}] -to [registers {window_sync[0]$*}]
set_false_path -hold -from [registers {window$*}] -to [registers {window_sync[0]$*}]

# count copies osc_count two clk_ref periods after the window closed, when osc_count has long stopped
set_max_delay 10.0 -ignore_clock_latency -from [registers {osc_count[*}] -to [registers {count[*}]
set_false_path -hold -from [registers {osc_count[*}] -to [registers {count[*}]
