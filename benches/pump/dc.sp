Pump currents held on, from the bias block, output held
.include header.spice
*CELLS*

.param vhold=0.6

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vbandgap bandgap 0 1.2
xrext bandgap iref 0 rppd w=2u l=92.3u
xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_div4 ib_div4 ib_div4 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_dummy ib_dummy ib_dummy 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_ls ib_ls ib_ls 0 0 sg13_hv_nmos w=4u l=1u ng=2
xload_mux ib_mux ib_mux 0 0 sg13_hv_nmos w=4u l=1u ng=2

vup up 0 {vdd}
vdn dn 0 0
ven en 0 {vdd}
vclip clip 0 0
vpreset preset 0 0
xcp up dn en clip preset out ib_cp vpre vdd 0 cp
vmeas out held 0
vhold held 0 {vhold}

.control
op
let vddnow = v(vdd)
set vddval = "$&vddnow"
let iup = i(vmeas)
print iup
alter vup dc = 0
alter vdn dc = $vddval
op
let idn = -i(vmeas)
print idn
quit
.endc
.end
