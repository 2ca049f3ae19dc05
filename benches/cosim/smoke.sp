suclor_ctrl cosim smoke run
.include header.spice
* the run folder's copy of benches/cosim/ctrl.inc, with @VVP@ filled in
.include ctrl.inc

* Clocks and reference, ideal sources behind 100 Ohm into the bridge input
* clk_log rises with clk_fb, ref4 rises 300 ps later
vclk_fb clk_fb_s 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
vclk_log clk_log_s 0 pulse(0 {vdd} 0 50p 50p 7.95n 16n)
vref4 ref4_free 0 pulse(0 {vdd} 0.3n 50p 50p 7.95n 16n)

* Reference stops at 1308 ns and returns at 1500 ns, both in its low phase
vref_on ref_on 0 pwl(0 1 1308n 1 1308.05n 0 1500n 0 1500.05n 1)
bref4 ref4_s 0 v = v(ref4_free) * v(ref_on)

rclk_fb clk_fb_s clk_fb_a 100
rclk_log clk_log_s clk_log_a 100
rref4 ref4_s ref4_a 100

* Register and lockdet inputs
vrst_n rst_n_a 0 pwl(0 0 20n 0 20.05n {vdd})
voe oe_a 0 {vdd}
vmode mode_a 0 pwl(0 0 300n 0 300.05n {vdd})
vlate late_a 0 0
vearly early_a 0 0
vbank_ovr_en bank_ovr_en_a 0 {vdd}
vbank_ovr3 bank_ovr3_a 0 {vdd}
vbank_ovr2 bank_ovr2_a 0 0
vbank_ovr1 bank_ovr1_a 0 0
vbank_ovr0 bank_ovr0_a 0 0

* Input capacitance of a kit buffer on every input and output
cclk_fb clk_fb_a 0 5f
cclk_log clk_log_a 0 5f
cref4 ref4_a 0 5f
cbank3 bank3_a 0 5f
cbank2 bank2_a 0 5f
cbank1 bank1_a 0 5f
cbank0 bank0_a 0 5f
cpump_en pump_en_a 0 5f
cpump_clip pump_clip_a 0 5f
cpreset preset_a 0 5f
cgate gate_a 0 5f
cmode_sel mode_sel_a 0 5f
clock lock_a 0 5f
cref_lost ref_lost_a 0 5f
ccal_fail cal_fail_a 0 5f
cstate2 state2_a 0 5f
cstate1 state1_a 0 5f
cstate0 state0_a 0 5f

.tran 10p 1700n 0 0.5n

.control
run
wrdata smoke.txt v(bank3_a) v(bank2_a) v(bank1_a) v(bank0_a) v(pump_en_a) v(pump_clip_a) v(preset_a)
+ v(gate_a) v(mode_sel_a) v(lock_a) v(ref_lost_a) v(cal_fail_a) v(state2_a) v(state1_a) v(state0_a)
.endc
.end
