write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_cells.v
