* Suclor top: bias, clock chain, reference divider, PFD, lock detector, pump, filter and the kit buffers
* that stand between the analog blocks and the supervisor logic

.subckt suclor ref iref i_p i_n q_p q_n clk_fb_d clk_log_d ref4_d late_d early_d
+ bank0_l bank1_l bank2_l bank3_l pump_en_l pump_clip_l preset_l gate_l mode_sel_l vcc vdd vss

* bias
xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd vss bias

* clock chain
xclocks vctrl b0 b1 b2 b3 ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux mode gate
+ fb clk_log i_p i_n q_p q_n vcc vdd vss clocks

* phase detection
xclkrx ref fb ref_rx fb_rx ref_b vdd vss clkrx
xrefdiv ref_b ref4 vdd vss refdiv
xpfd ref_rx fb_rx up dn vdd vss pfd
xlockdet ref_rx fb_rx up dn late early vdd vss lockdet

* pump and filter
xcp up dn pump_en pump_clip preset vctrl ib_cp vpre vdd vss cp
xlf vctrl vss lf

* to the logic
xbuf_clk_fb clk_fb_d fb vdd vss sg13g2_buf_1
xbuf_clk_log clk_log_d clk_log vdd vss sg13g2_buf_1
xbuf_ref4 ref4_d ref4 vdd vss sg13g2_buf_1
xbuf_late late_d late vdd vss sg13g2_buf_1
xbuf_early early_d early vdd vss sg13g2_buf_1

* from the logic
xbuf_bank0 b0 bank0_l vdd vss sg13g2_buf_1
xbuf_bank1 b1 bank1_l vdd vss sg13g2_buf_1
xbuf_bank2 b2 bank2_l vdd vss sg13g2_buf_1
xbuf_bank3 b3 bank3_l vdd vss sg13g2_buf_1
xbuf_pump_en pump_en pump_en_l vdd vss sg13g2_buf_1
xbuf_pump_clip pump_clip pump_clip_l vdd vss sg13g2_buf_1
xbuf_preset preset preset_l vdd vss sg13g2_buf_1
xbuf_gate gate gate_l vdd vss sg13g2_buf_1
xbuf_mode mode mode_sel_l vdd vss sg13g2_buf_1
.ends
