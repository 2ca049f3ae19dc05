Impedance at vctrl: pump output, filter and the oscillator's control port, as in the top
.include header.spice
*CELLS*
.include blocks/top/coil.sp
.include blocks/top/osc.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param band=8 vhold=0.60

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* die reference and bias
vbandgap bandgap 0 1.2
xrbandgap bandgap iref vss rppd w=2u l=92.3u
xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd vss bias
rib_div4 ib_div4 vss 7.5k
rib_div2 ib_div2 vss 7.5k
rib_dummy ib_dummy vss 7.5k
rib_ls ib_ls vss 7.5k
rib_mux ib_mux vss 7.5k
.nodeset v(iref)=0.6 v(vpre)=0.6 v(ib_vco)=1.45

* oscillator, its outputs loaded by div4g's clock pair and wire as in vco_tb
xosc osc_p osc_n vctrl b0 b1 b2 b3 ib_vco vcc vss osc
cl_p osc_p vss 30f
cl_n osc_n vss 30f

* pump and filter, as in the top
xcp up dn pump_en pump_clip preset vctrl ib_cp vpre vdd vss cp
xlf vctrl vss lf

* logic side as in lock: pump on, preset off, up and dn low, band from kit buffers
vup up 0 0
vdn dn 0 0
vpump_en_l pump_en_l 0 {vdd}
vpump_clip_l pump_clip_l 0 0
vpreset_l preset_l 0 0
vbank0_l bank0_l 0 {(band - 2*floor(band/2)) * vdd}
vbank1_l bank1_l 0 {(floor(band/2) - 2*floor(band/4)) * vdd}
vbank2_l bank2_l 0 {(floor(band/4) - 2*floor(band/8)) * vdd}
vbank3_l bank3_l 0 {floor(band/8) * vdd}
xbuf_pump_en pump_en pump_en_l vdd vss sg13g2_buf_1
xbuf_pump_clip pump_clip pump_clip_l vdd vss sg13g2_buf_1
xbuf_preset preset preset_l vdd vss sg13g2_buf_1
xbuf_bank0 b0 bank0_l vdd vss sg13g2_buf_1
xbuf_bank1 b1 bank1_l vdd vss sg13g2_buf_1
xbuf_bank2 b2 bank2_l vdd vss sg13g2_buf_1
xbuf_bank3 b3 bank3_l vdd vss sg13g2_buf_1

* The pump's output floats in lock, so 100 kOhm to vhold, the lock point, sets vctrl's operating
* point. Through 1 GOhm the leakage into vctrl left it at 0.87 V at slow, and through 10 MOhm still
* 0.17 V above the lock point (about 17 nA). The 10 uS is taken out again in the fit.
* The varactors are seen here without the tank's swing. A transient of this deck with the
* oscillator running and a 21 fC step into vctrl gave C2 0.90 pF against 0.93 pF from the AC fit
* (by hand, tt, schematic), so the small-signal figure is kept.
vhold hold 0 {vhold}
rhold hold vctrl 100k
iprobe 0 vctrl dc 0 ac 1

.ac dec 10 10k 1g

.control
set wr_singlescale
set wr_vecnames
run
wrdata impedance.txt vr(vctrl) vi(vctrl)
quit
.endc
.end
