Feedback path from the oscillator's outputs to the PFD's inputs, as the top drives and loads it
.include header.spice
*CELLS*
.include blocks/top/fbdiv.sp
.include blocks/top/refdiv.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The oscillator's followers give 0.31 V a side around 1.54 V at band 8 (vco_sweep.py point, tt,
* schematic), with about 50 Ohm behind them.
.param fosc=8.0g oscm=1.54 osamp=0.31 stop=7n

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* die reference and bias; the oscillator's mirror stands in as 14.7 kOhm (1.47 V at 100 uA)
vbandgap bandgap 0 1.2
xrbandgap bandgap iref vss rppd w=2u l=92.3u
xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd vss bias
rib_vco ib_vco vss 14.7k
.nodeset v(iref)=0.6 v(vpre)=0.6 v(ib_vco)=1.45 v(ib_div4)=0.77 v(ib_div2)=0.77 v(ib_dummy)=0.77
+ v(ib_ls)=0.64 v(ib_mux)=0.65

* oscillator outputs
vosc_p osc_src_p 0 dc {oscm} sin({oscm} {osamp} {fosc} 0 0 0)
vosc_n osc_src_n 0 dc {oscm} sin({oscm} {osamp} {fosc} 0 0 180)
rosc_p osc_src_p osc_p 50
rosc_n osc_src_n osc_n 50

* clock chain, as in the top without the oscillator
xdiv4 osc_p osc_n i4_p i4_n q4_p q4_n ib_div4 vcc vss div4g
cw_osc_p osc_p vss 5f
cw_osc_n osc_n vss 5f
cw_i4_p i4_p vss 5f
cw_i4_n i4_n vss 5f
cw_q4_p q4_p vss 5f
cw_q4_n q4_n vss 5f
xdiv2 i4_p i4_n i2_p i2_n q2_p q2_n ib_div2 vcc vss div2g
xdummy q4_p q4_n ib_dummy vcc vss ckdummy
xls i2_p i2_n clk_2g ib_ls vcc vdd vss ls
xlsdummy q2_p q2_n ib_ls vcc vss lsdummy
xfbdiv clk_2g fb clk_log vdd vss fbdiv

* output multiplexer, gate closed and 4.0 GHz mode as in the band search, 100 fF a side
xmux i4_p i4_n q4_p q4_n i2_p i2_n q2_p q2_n mode gate i_p i_n q_p q_n ib_mux vcc vdd vss outmux
cl_ip i_p vss 100f
cl_in i_n vss 100f
cl_qp q_p vss 100f
cl_qn q_n vss 100f
vgate_l gate_l 0 0
vmode_l mode_sel_l 0 0
xbuf_gate gate gate_l vdd vss sg13g2_buf_1
xbuf_mode mode mode_sel_l vdd vss sg13g2_buf_1

* reference held low from 100 Ohm
vref ref_source 0 0
rref ref_source ref 100

* phase detection, pump and filter, as in the top
xclkrx ref fb ref_rx fb_rx ref_b vdd vss clkrx
xrefdiv ref_b ref4 vdd vss refdiv
xpfd ref_rx fb_rx up dn vdd vss pfd
xlockdet ref_rx fb_rx up dn late early vdd vss lockdet
xcp up dn pump_en pump_clip preset vctrl ib_cp vpre vdd vss cp
xlf vctrl vss lf

* logic side, held as in the band search: pump off, preset on
vpump_en_l pump_en_l 0 0
vpump_clip_l pump_clip_l 0 0
vpreset_l preset_l 0 {vdd}
xbuf_pump_en pump_en pump_en_l vdd vss sg13g2_buf_1
xbuf_pump_clip pump_clip pump_clip_l vdd vss sg13g2_buf_1
xbuf_preset preset preset_l vdd vss sg13g2_buf_1
xbuf_clk_fb clk_fb_d fb vdd vss sg13g2_buf_1
xbuf_clk_log clk_log_d clk_log vdd vss sg13g2_buf_1
xbuf_ref4 ref4_d ref4 vdd vss sg13g2_buf_1
xbuf_late late_d late vdd vss sg13g2_buf_1
xbuf_early early_d early vdd vss sg13g2_buf_1
cclk_fb_d clk_fb_d vss 5f
cclk_log_d clk_log_d vss 5f
cref4_d ref4_d vss 5f
clate_d late_d vss 5f
cearly_d early_d vss 5f

.option method=trap
* Newton finds no operating point with the level shifter's output at its trip point in front of
* the TSPC chain, so clk_2g is held low for it and let go at time 0. Nor does it find one with
* the output multiplexer in at slow and fast, so delays.py solves the deck without the
* multiplexer first and holds every node at that point while the multiplexer's own settle.
.ic v(up)=0 v(dn)=0 v(clk_2g)=0
* Steps of up to 4 ps read the chain 0.2 ps slower than 2.5 ps steps (tt, schematic).
.tran 1p {stop} 0 4p

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(osc_p) v(osc_n) v(i4_p) v(i4_n) v(i2_p) v(i2_n) v(clk_2g) v(fb) v(fb_rx)
quit
.endc
.end
