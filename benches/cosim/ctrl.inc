* suclor_ctrl in Icarus through d_cosim, with bridges to the analog nodes

* Verilog port order: inputs, then outputs, each vector MSB first.
* Icarus sees no falling edge on a rst_n_a that is low from time 0, so the registers
* take their reset values on the first edge of each clock and the outputs read 0 until then.
* @VVP@ stands for the absolute path of the compiled image, which must be lower case
* because ngspice lowers the case of sim_args.
actrl [ctrl_clk_fb ctrl_clk_log ctrl_ref4 ctrl_late ctrl_early ctrl_rst_n ctrl_oe ctrl_mode
+ ctrl_bank_ovr_en ctrl_bank_ovr3 ctrl_bank_ovr2 ctrl_bank_ovr1 ctrl_bank_ovr0]
+ [ctrl_bank3 ctrl_bank2 ctrl_bank1 ctrl_bank0 ctrl_pump_en ctrl_pump_clip ctrl_preset ctrl_gate
+ ctrl_mode_sel ctrl_lock ctrl_ref_lost ctrl_cal_fail ctrl_state2 ctrl_state1 ctrl_state0] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=10p

* Inputs
actrl_in [clk_fb_a clk_log_a ref4_a late_a early_a rst_n_a oe_a mode_a
+ bank_ovr_en_a bank_ovr3_a bank_ovr2_a bank_ovr1_a bank_ovr0_a]
+ [ctrl_clk_fb ctrl_clk_log ctrl_ref4 ctrl_late ctrl_early ctrl_rst_n ctrl_oe ctrl_mode
+ ctrl_bank_ovr_en ctrl_bank_ovr3 ctrl_bank_ovr2 ctrl_bank_ovr1 ctrl_bank_ovr0] ctrl_adc

* One threshold at vdd/2. A band between in_low and in_high gives an unknown, and
* Verilog counts 0 to x and x to 1 as two rising edges.
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Outputs
actrl_out [ctrl_bank3 ctrl_bank2 ctrl_bank1 ctrl_bank0 ctrl_pump_en ctrl_pump_clip ctrl_preset
+ ctrl_gate ctrl_mode_sel ctrl_lock ctrl_ref_lost ctrl_cal_fail ctrl_state2 ctrl_state1 ctrl_state0]
+ [bank3_a bank2_a bank1_a bank0_a pump_en_a pump_clip_a preset_a gate_a
+ mode_sel_a lock_a ref_lost_a cal_fail_a state2_a state1_a state0_a] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
