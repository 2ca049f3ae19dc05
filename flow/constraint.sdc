# Supervisor logic on clk_fb and its quarter, clk_log
current_design suclor_ctrl

# Clocks
create_clock -name clk_fb -period 4.0 [get_ports clk_fb]

# clk_log is made outside this block from clk_fb, so it is declared on its port as a divided
# clock. The half-cycle crossings between the two domains are then timed as related paths.
create_generated_clock -name clk_log -source [get_ports clk_fb] -divide_by 4 [get_ports clk_log]

# clk_log comes from two divider stages behind fb, so at the block's pins its rising edge
# follows clk_fb's by 86 ps at fast and 166 ps at slow (log_lag_ps of benches/tspc_tb.sp run by
# benches/spice.py at those corners, schematic). Both clocks then pass one kit buffer each.
# Every timing run takes both ends, whichever is worse for the check: the earlier edge where
# clk_log captures a setup check or launches a hold check, the later one the other way round.
set_clock_latency -source -early 0.086 [get_clocks clk_log]
set_clock_latency -source -late 0.166 [get_clocks clk_log]

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Reference and lock detector
# ref4, late and early are asynchronous to clk_fb, and each enters only the first stage of
# its synchroniser on the falling edge of clk_fb.
set_false_path -from [get_ports ref4] -to [get_cells {ref4_sync[0]*}]
set_false_path -from [get_ports late] -to [get_cells {late_sync[0]*}]
set_false_path -from [get_ports early] -to [get_cells {early_sync[0]*}]

# Register inputs
# oe, mode, bank_ovr_en and bank_ovr come from the register block on its own clock, and each
# enters the first stage of a two-stage synchroniser on clk_log.
set_false_path -from [get_ports oe] -to [get_cells {oe_sync[0]*}]
set_false_path -from [get_ports mode] -to [get_cells {mode_sync[0]*}]
set_false_path -from [get_ports bank_ovr_en] -to [get_cells {override_sync[0]*}]
set_false_path -from [get_ports {bank_ovr[*]}] -to [get_cells {bank_ovr_meta[*]*}]

# Reset
# rst_n clears the two reset synchronisers asynchronously, and its release reaches the rest
# of the logic only through their second stages.
set_false_path -from [get_ports rst_n] -to [get_cells {fb_reset_sync[*]* log_reset_sync[*]*}]

# Outputs
# preset is launched on the falling edge of clk_fb, every other output on clk_log.
set_output_delay -clock clk_fb -clock_fall -max 1.0 [get_ports preset]
set_output_delay -clock clk_fb -clock_fall -min 0.0 [get_ports preset]
set clk_log_outputs [get_ports {bank[*] pump_en pump_clip gate mode_sel lock ref_lost cal_fail state[*]}]
set_output_delay -clock clk_log -max 4.0 $clk_log_outputs
set_output_delay -clock clk_log -min 0.0 $clk_log_outputs
