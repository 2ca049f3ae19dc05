Suclor divider chain from the oscillator's outputs to the fb receiver, for edge slopes and bias points at each switching point
.include header.spice
*CELLS*
.include blocks/top/fbdiv.sp

* run settings (benches/noise_sources.py rewrites this line)
.param ckcm=1.54 ckamp=0.32 tstop=14n

.param ib={vcc < 2.45 ? 67u : (vcc > 2.55 ? 145u : 100u)}

* oscillator outputs as a sine through the followers' output resistance
vsrc_p src_p 0 dc {ckcm} sin({ckcm} {ckamp} 8g 0 0 0)
vsrc_n src_n 0 dc {ckcm} sin({ckcm} {ckamp} 8g 0 0 180)
rsrc_p src_p osc_p 50
rsrc_n src_n osc_n 50

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ib4 0 ib_div4 {ib}
ib2 0 ib_div2 {ib}
ibd 0 ib_dummy {ib}
ibl 0 ib_ls {ib}

xdiv4 osc_p osc_n i4_p i4_n q4_p q4_n ib_div4 vcc 0 div4g
xdiv2 i4_p i4_n i2_p i2_n q2_p q2_n ib_div2 vcc 0 div2g
xdummy q4_p q4_n ib_dummy vcc 0 ckdummy
xls i2_p i2_n clk_2g ib_ls vcc vdd 0 ls
xfbdiv clk_2g fb clk_log vdd 0 fbdiv

* fb receiver, with ref held low
xclkrx 0 fb ref_rx fb_rx ref_b vdd 0 clkrx

* a source apart from the circuit, which .noise needs as its input
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

*HOLDS*

.option method=trap
*ANALYSIS*
.end
