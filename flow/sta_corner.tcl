foreach liberty $::env(STA_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(STA_RESULTS)/6_final.v
link_design nosval_trim_reg
read_spef $::env(STA_RESULTS)/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

puts "corner $::env(STA_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
