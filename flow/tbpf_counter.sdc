current_design tbpf_counter

# CLOCKS
# Every ring tap clocks its own counter. The taps are timed at 25 MHz, above the
# 24 MHz top of the rings' range at the fast corner.
set ref_period 62.5
set tap_period 40.0

create_clock -name ref -period $ref_period [get_ports ref]

set tap_clocks {}
foreach ring {p n} {
    for {set tap 0} {$tap < 5} {incr tap} {
        create_clock -name tap_${ring}$tap -period $tap_period [get_ports "tap${ring}\[$tap\]"]
        lappend tap_clocks tap_${ring}$tap
    }
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The taps reach the counters only through the test gates. Counting happens in
# test mode alone, and TEST changes only while the window flag is low.
set_case_analysis 1 [get_ports test]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay [expr {0.2 * $ref_period}] -clock ref [get_ports done]

# CROSSINGS
# REF and the taps are asynchronous. Each crossing lands on a two-flop synchroniser
# (START, the window flag and the echoes) or on a counter reset released a REF cycle
# before the window opens, so it keeps a bound of a quarter of a tap period and no hold check.
set crossing_delay [expr {0.25 * $tap_period}]

set_max_delay $crossing_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks $tap_clocks]
set_max_delay $crossing_delay -ignore_clock_latency -from [get_clocks $tap_clocks] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks $tap_clocks]
set_false_path -hold -from [get_clocks $tap_clocks] -to [get_clocks ref]

# START and EN are asynchronous, and START enters through its synchroniser. Their
# input delay only makes the ports startpoints of the same bound.
set_input_delay 0 -clock ref [get_ports {start en}]
set_max_delay $crossing_delay -from [get_ports {start en}]
set_false_path -hold -from [get_ports {start en}]

# The counts sum five tap domains and are read only after DONE, which rises at
# least two REF cycles after the last counted edge.
set_output_delay 0 -clock ref [get_ports {cnt_p[*] cnt_n[*]}]
set_max_delay [expr {2 * $ref_period}] -ignore_clock_latency -from [get_clocks $tap_clocks] -to [get_ports {cnt_p[*] cnt_n[*]}]
set_false_path -hold -from [get_clocks $tap_clocks] -to [get_ports {cnt_p[*] cnt_n[*]}]
