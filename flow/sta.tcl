# Trim register timing at one corner

foreach liberty $env(STA_LIBERTY) {
    read_liberty $liberty
}
read_verilog $env(STA_NETLIST)
link_design trim_register
read_sdc $env(STA_SDC)
read_spef $env(STA_SPEF)
set_propagated_clock [all_clocks]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -digits 4 > $env(STA_REPORTS)_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $env(STA_REPORTS)_hold.rpt
puts "sta: reports written to $env(STA_REPORTS)_setup.rpt and _hold.rpt"
