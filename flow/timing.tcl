# one Liberty corner per session, on the routed netlist with its extracted parasitics
read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_RESULTS)/6_final.v
link_design sevrow_ctrl
read_sdc $::env(TIMING_RESULTS)/6_final.sdc
read_spef $::env(TIMING_RESULTS)/6_final.spef

# worst path of each group, setup and hold
report_checks -path_delay min_max -group_path_count 1 -format json > $::env(TIMING_OUT)/checks.json

# every output's latest path, for the co-simulation delays
report_checks -to [all_outputs] -path_delay max -group_path_count 100 -format json > $::env(TIMING_OUT)/outputs.json
