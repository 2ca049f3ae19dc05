PFD and lock detector at fixed ref to fb offsets
.include header.spice
.include blocks/pfd.sp
.include blocks/lockdet.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* offset is fb's delay behind ref, so a positive offset means ref leads (up, late)
.param offset=0 fref=250meg edge=30p

* pump input stage as load: inverter and pass gate, plus 15 fF of gate and wire
.subckt pump_input in vdd vss
xinv_p inverted in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_n inverted in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpass_n passed vdd in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpass_p passed vss in vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cin in vss 15f
cinverted inverted vss 5f
cpassed passed vss 5f
.ends

vdd_pfd vdd_pfd 0 {vdd}
vdd_lockdet vdd_lockdet 0 {vdd}
vdd_load vdd_load 0 {vdd}

* clocks through 200 Ohm with 30 ps edges
vref ref_src 0 pulse(0 {vdd} 2n {edge} {edge} {0.5/fref-edge} {1/fref})
rref ref_src ref 200
vfb fb_src 0 pulse(0 {vdd} {2n+offset} {edge} {edge} {0.5/fref-edge} {1/fref})
rfb fb_src fb 200

xpfd ref fb up dn vdd_pfd 0 pfd
xlockdet ref fb up dn late early vdd_lockdet 0 lockdet
xup_load up vdd_load 0 pump_input
xdn_load dn vdd_load 0 pump_input
xlate_buf late_buf late vdd_load 0 sg13g2_buf_1
xearly_buf early_buf early vdd_load 0 sg13g2_buf_1

.option method=trap

* Start with both outputs low. The latches otherwise pick either state at the operating point,
* and a start with up high and fb leading locks the bench onto the other 2 pi branch.
.ic v(up)=0 v(dn)=0

* Widths are taken in the fifth cycle (ref edge at 18 ns), flags after the sixth (22 ns).
.control
foreach shift -6e-10 -3e-10 -1e-10 0 1e-10 3e-10 6e-10
  alterparam offset = $shift
  reset
  tran 1p 24n 0 3p
  let half = mean(v(vdd_pfd))/2
  meas tran up_rise when v(up)=$&half rise=1 td=17n
  meas tran up_fall when v(up)=$&half fall=1 td=17n
  meas tran dn_rise when v(dn)=$&half rise=1 td=17n
  meas tran dn_fall when v(dn)=$&half fall=1 td=17n
  meas tran up_peak max v(up) from=17n to=19n
  meas tran dn_peak max v(dn) from=17n to=19n
  meas tran late_level find v(late) at=23.8n
  meas tran early_level find v(early) at=23.8n
  let up_ps = (up_fall - up_rise)*1e12
  let dn_ps = (dn_fall - dn_rise)*1e12
  let offset_ps = $shift*1e12
  let late_flag = late_level gt half
  let early_flag = early_level gt half
  echo offset_ps $&offset_ps up_ps $&up_ps dn_ps $&dn_ps up_peak $&up_peak dn_peak $&dn_peak late $&late_flag early $&early_flag
  if $shift = 0
    meas tran ref_edge when v(ref)=$&half rise=1 td=17n
    meas tran ref_tap when v(xlockdet.ref_late)=$&half rise=1 td=17n
    meas tran fb_tap when v(xlockdet.fb_late)=$&half rise=1 td=17n
    meas tran pfd_current avg i(vdd_pfd) from=10n to=22n
    meas tran lockdet_current avg i(vdd_lockdet) from=10n to=22n
    let tap_ps = (ref_tap - ref_edge)*1e12
    let fb_tap_ps = (fb_tap - ref_edge)*1e12
    let up_delay_ps = (up_rise - ref_edge)*1e12
    let pfd_power_uw = -pfd_current*2*half*1e6
    let lockdet_power_uw = -lockdet_current*2*half*1e6
    echo window_ps $&tap_ps fb_window_ps $&fb_tap_ps ref_to_up_ps $&up_delay_ps
    echo pfd_power_uw $&pfd_power_uw lockdet_power_uw $&lockdet_power_uw
  end
end
quit
.endc
.end
