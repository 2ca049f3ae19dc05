Receivers, PFD and pump as the top drives them, with the pump's output held or into the filter
.include header.spice
*CELLS*
.include blocks/top/fbdiv.sp
.include blocks/top/refdiv.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param stop=40n vhold=0.6 tmax=3p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcc vcc 0 {vcc}
vdd_div vdd_div 0 {vdd}
vdd_load vdd_load 0 {vdd}

* reference from 100 Ohm with 50 ps edges, placed against fb cycle by cycle
* pump_fit.py writes the planned cycles into vref. The lock detector's test cycles are added to
* bref, with the offset that the control section sets on vflag before each of them.
vref ref_plan 0 pwl(0 0)
vflag flag_offset 0 0
bref ref_source 0 v = v(ref_plan)
rref ref_source ref 100

* fb from the feedback divider, clocked at 2 GHz through 200 Ohm with 30 ps edges
vclk clk_source 0 pulse(0 {vdd} 1n 30p 30p 220p 500p)
rclk clk_source clk_2g 200
xfbdiv clk_2g fb clk_log vdd_div 0 fbdiv
xbuf_clk_log clk_log_d clk_log vdd_load 0 sg13g2_buf_1

* bias from the die reference, 1.2 V through an rppd for 50 uA into iref at tt
vbandgap bandgap 0 1.2
xrext bandgap iref 0 rppd w=2u l=92.3u
xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd vss bias
xload_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_div4 ib_div4 ib_div4 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_dummy ib_dummy ib_dummy 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_ls ib_ls ib_ls 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_mux ib_mux ib_mux 0 0 sg13_hv_nmos w=4u l=1u ng=2

* phase detection, as in the top
xclkrx ref fb ref_rx fb_rx ref_b vdd vss clkrx
xrefdiv ref_b ref4 vdd vss refdiv
xpfd ref_rx fb_rx up dn vdd vss pfd
xlockdet ref_rx fb_rx up dn late early vdd vss lockdet

* pump, enabled, preset open, clip low unless pump_fit.py raises it
ven en 0 {vdd}
vclip clip 0 0
vpreset preset 0 0
xcp up dn en clip preset out ib_cp vpre vdd vss cp
vmeas out vctrl 0
*OUTPUT*

* kit buffers to the logic, as in the top, each with 5 fF of wire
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
.ic v(up)=0 v(dn)=0 *START*
.tran 1p {stop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ref) v(fb) v(up) v(dn) v(vctrl) i(vmeas) v(fb_rx) v(xpfd.rst) v(ref4_d) v(clk_fb_d) v(late) v(early)
quit
.endc
.end
