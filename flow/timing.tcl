# One corner of the routed sar_logic in OpenSTA

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_logic
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# one path to each converter-side output
set converter_outputs [get_ports {SAMPLE BOOST CMP_EN DACP[*] DACN[*]}]
report_checks -path_delay max -to $converter_outputs -endpoint_path_count 1 -group_path_count 100 -digits 4

# the path from DEC, which gives the conversion bench the setup time it holds DEC to
report_checks -from [get_ports DEC] -path_delay max -digits 4
