# ============================================================================
# vref_sar.sdc  Controller constraints, 1 MHz
# ============================================================================
current_design vref_sar

# ---- clock ----
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---- ports ----
# cmp changes only after a strobe, and ready enters a two-flop synchroniser.
# A fifth of the period each way bounds the wires and the kit buffers that
# carry the ports to and from the up-shifters.
set inputs [list [get_ports cmp] [get_ports ready] [get_ports rst_n]]
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
