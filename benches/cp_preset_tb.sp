* cp preset bench: vctrl pulled to vpre from either rail, vpre from the bias block
.include header.spice
.include blocks/cp.sp
.include blocks/lf.sp
.include blocks/bias.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vstart=0

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* die reference: 1.2 V through an rppd sized for 50 uA into the pin at tt
vbandgap bandgap 0 1.2
xrext bandgap iref 0 rppd w=2u l=92.3u
xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_div4 ib_div4 ib_div4 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_dummy ib_dummy ib_dummy 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_ls ib_ls ib_ls 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_mux ib_mux ib_mux 0 0 sg13_hv_nmos w=4u l=1u ng=2

* pump held off, preset from a kit buffer at 5 ns
vup up 0 0
vdn dn 0 0
ven en 0 0
vclip clip 0 0
vpresetsrc presetsrc 0 pulse(0 {vdd} 5n 40p 40p 1u 2u)
xpresetbuf preset presetsrc vdd 0 sg13g2_buf_2

xcp up dn en clip preset out ib_cp vpre vdd 0 cp
vmeas out vctrl 0
xlf vctrl 0 lf
cvar vctrl 0 150f

.ic v(vctrl)={vstart} v(xlf.mid)={vstart}
.option method=trap
.tran 10p 300n
.control
run
let vddnow = v(vdd)[0]
set vddval = "$&vddnow"
meas tran vpre0 find v(vpre) at=4.9n
let lowband = vpre0 - 0.015
let highband = vpre0 + 0.015
set lowband = "$&lowband"
set highband = "$&highband"
meas tran vpremin min v(vpre) from=5n to=300n
meas tran tback when v(vpre)=$lowband rise=last
meas tran tin when v(vctrl)=0.585 rise=last
meas tran vend find v(vctrl) at=300n
let back = (tback - 5e-9)*1e9
let pull = (tin - 5e-9)*1e9
echo "vpre_before_v = $&vpre0"
echo "vpre_min_from_low_v = $&vpremin"
echo "vpre_back_from_low_ns = $&back"
echo "pull_in_from_low_ns = $&pull"
echo "vctrl_300ns_from_low_v = $&vend"
alterparam vstart=$vddval
reset
run
meas tran vpremax max v(vpre) from=5n to=300n
meas tran tback when v(vpre)=$highband fall=last
meas tran tin when v(vctrl)=0.615 fall=last
meas tran vend find v(vctrl) at=300n
let back = (tback - 5e-9)*1e9
let pull = (tin - 5e-9)*1e9
echo "vpre_max_from_high_v = $&vpremax"
echo "vpre_back_from_high_ns = $&back"
echo "pull_in_from_high_ns = $&pull"
echo "vctrl_300ns_from_high_v = $&vend"
.endc
.end
