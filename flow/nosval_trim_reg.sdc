current_design nosval_trim_reg

set period 20.0
set io_delay [expr {0.2 * $period}]

create_clock -name trim_ld -period $period [get_ports trim_ld]

set_input_delay $io_delay -clock trim_ld [get_ports {trim_d[*] rst_n}]
set_output_delay $io_delay -clock trim_ld [get_ports {trim[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
