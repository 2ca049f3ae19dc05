* bias bench: output currents, 1/R(rsil) tracking, Icp times R, vpre, power and start-up
.include header.spice
.include blocks/bias.sp

.param ramp=1

vdd vdd 0 pwl(0 {vdd*ramp} 200n {vdd})
vcc vcc 0 pwl(0 {vcc*ramp} 200n {vcc})

* die reference: 1.2 V through an rppd sized for 50 uA into the pin at tt
vbandgap bandgap 0 pwl(0 {1.2*ramp} 200n 1.2)
xrext bandgap iref 0 rppd w=2u l=92.3u

xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd 0 bias

* consumers' input devices: 0.9 V at 100 uA for vcc blocks, 0.5 V for the pump
xload_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=20u l=1u ng=10
xload_div4 ib_div4 ib_div4 0 0 sg13_hv_nmos w=20u l=1u ng=10
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=20u l=1u ng=10
xload_dummy ib_dummy ib_dummy 0 0 sg13_hv_nmos w=20u l=1u ng=10
xload_ls ib_ls ib_ls 0 0 sg13_hv_nmos w=20u l=1u ng=10
xload_mux ib_mux ib_mux 0 0 sg13_hv_nmos w=20u l=1u ng=10
vsense_cp ib_cp cp_pin 0
xload_cp cp_pin cp_pin 0 0 sg13_lv_nmos w=6u l=0.5u ng=3

* a copy of the loop filter resistor
vrtest rtest 0 1
xrcopy rtest 0 0 rsil w=1u l=1450u

.option method=trap
.control
op
let vddnow = v(vdd)
let vccnow = v(vcc)
let r = -1/i(vrtest)/1e3
let iref = -i(vbandgap)*1e6
echo "r_rsil_kohm = $&r"
echo "iref_ua = $&iref"
let track = 9.9/r
echo "ideal_ratio = $&track"

let icp = i(vsense_cp)*1e6
let ivco = @n.xload_vco.nsg13_hv_nmos[ids]*1e6
let idiv4 = @n.xload_div4.nsg13_hv_nmos[ids]*1e6
let idiv2 = @n.xload_div2.nsg13_hv_nmos[ids]*1e6
let idummy = @n.xload_dummy.nsg13_hv_nmos[ids]*1e6
let ils = @n.xload_ls.nsg13_hv_nmos[ids]*1e6
let imux = @n.xload_mux.nsg13_hv_nmos[ids]*1e6
echo "i_cp_ua = $&icp"
echo "i_vco_ua = $&ivco"
echo "i_div4_ua = $&idiv4"
echo "i_div2_ua = $&idiv2"
echo "i_dummy_ua = $&idummy"
echo "i_ls_ua = $&ils"
echo "i_mux_ua = $&imux"
let ratio_cp = icp/100
let ratio_vco = ivco/100
let ratio_mux = imux/100
echo "ratio_cp = $&ratio_cp"
echo "ratio_vco = $&ratio_vco"
echo "ratio_mux = $&ratio_mux"
let pin_vco = v(ib_vco)
let pin_cp = v(ib_cp)
echo "pin_vco_v = $&pin_vco"
echo "pin_cp_v = $&pin_cp"

* Icp times R, and its ratio to the design value 100 uA x 9.9 kOhm
let icpr = icp*r*1e-3
let icpr_ratio = icpr/0.99
echo "icp_r_v = $&icpr"
echo "icp_r_ratio = $&icpr_ratio"
let vpre = v(vpre)
echo "vpre_v = $&vpre"

let pvdd = -i(vdd)*vddnow*1e3
let pvcc = -i(vcc)*vccnow*1e3
let ptot = pvdd + pvcc
let pout = (icp*vddnow + (ivco + idiv4 + idiv2 + idummy + ils + imux)*vccnow)*1e-3
let pint = ptot - pout
echo "power_vdd_mw = $&pvdd"
echo "power_vcc_mw = $&pvcc"
echo "power_mw = $&ptot"
echo "power_internal_mw = $&pint"
set icpfinal = "$&icp"

* start-up from zero with every supply ramped over 200 ns
alterparam ramp=0
reset
tran 100p 1u uic
let target = 0.95*$icpfinal*1e-6
set target = "$&target"
meas tran tstart when i(vsense_cp)=$target rise=last
let tst = tstart*1e9
echo "startup_ns = $&tst"
.endc
.end
