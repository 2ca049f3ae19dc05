PFD, lock detector and reference divider as the top drives them
.include header.spice
*CELLS*
.include blocks/top/fbdiv.sp
.include blocks/top/refdiv.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fclk=2g stop=40n

* supplies
* vdd and vss feed the phase detection group alone, so its current can be read.
vdd vdd 0 {vdd}
vss vss 0 0
vdd_div vdd_div 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_load vdd_load 0 {vdd}

* reference from 100 Ohm with 50 ps edges
* pfd_run.py swaps this source for a PWL that sets the phase of each cycle against fb.
vref ref_source 0 pulse(0 {vdd} 10.3n 50p 50p 1.95n 4n)
rref ref_source ref 100

* fb from the feedback divider, clocked at 2 GHz through 200 Ohm with 30 ps edges
vclk clk_source 0 pulse(0 {vdd} 1n 30p 30p {0.5/fclk-30p} {1/fclk})
rclk clk_source clk_2g 200
xfbdiv clk_2g fb clk_log vdd_div 0 fbdiv
xbuf_clk_log clk_log_d clk_log vdd_load 0 sg13g2_buf_1

* phase detection, as in the top
xclkrx ref fb ref_rx fb_rx ref_b vdd vss clkrx
xrefdiv ref_b ref4 vdd vss refdiv
xpfd ref_rx fb_rx up dn vdd vss pfd
xlockdet ref_rx fb_rx up dn late early vdd vss lockdet

* pump with en high, clip low and out held at the preset, for its real input load
* ibias follows 1/R(rsil) as the bias block's does: 100 uA at tt, 67 uA at slow, 145 uA at fast.
vflat flat 0 0.99
xrcopy flat rcopy 0 rsil w=1u l=1450u
vsense rcopy 0 0
fibias vdd_pump ibias vsense 1
vpre vpre 0 0.6
vout out 0 0.6
xcp up dn vdd_load 0 0 out ibias vpre vdd_pump 0 cp

* kit buffers to the logic, as in the top, each with 5 fF of wire to the logic
xbuf_clk_fb clk_fb_d fb vdd_load 0 sg13g2_buf_1
xbuf_ref4 ref4_d ref4 vdd_load 0 sg13g2_buf_1
xbuf_late late_d late vdd_load 0 sg13g2_buf_1
xbuf_early early_d early vdd_load 0 sg13g2_buf_1
cclk_fb_d clk_fb_d 0 5f
cref4_d ref4_d 0 5f
clate_d late_d 0 5f
cearly_d early_d 0 5f

.option method=trap

* Start with up and dn low. The latches otherwise pick either state at the operating point.
.ic v(up)=0 v(dn)=0
.tran 1p {stop} 0 3p

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ref) v(fb) v(ref_rx) v(fb_rx) v(up) v(dn) v(late) v(early) v(ref4_d) v(clk_fb_d) v(xlockdet.ref_sample) v(xlockdet.fb_sample) i(vdd) v(xpfd.rst)
quit
.endc
.end
