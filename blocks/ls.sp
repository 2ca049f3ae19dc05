* ls: CML 2.0 GHz (i2) to a 1.2 V CMOS clock for the feedback divider

.subckt ls in_p in_n out ibias vcc vdd vss

* bias: pin near 0.63 V (lv NMOS, L 0.5 um, about 40 uA/um at gm/ID 5.6)
xmd ibias ibias vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* tail 3:1, 300 uA
xmt tail ibias vss vss sg13_lv_nmos w=7.5u l=0.5u ng=3 ad=1.7p as=1.7p pd=11.36u ps=11.36u

* Drop 0.25 V in the emitters so the tail keeps under 1.32 V with a 1.85 V input common mode
* at 125 C, and above 0.35 V with 1.45 V at -40 C.
xre emit tail vss rsil w=0.5u l=60u

* input pair, Nx 1 at 0.3 mA (fT near 200 GHz in the npn13G2 table)
xq_p a_n in_p emit vss npn13G2 Nx=1
xq_n a_p in_n emit vss npn13G2 Nx=1

* loads 2 kOhm, 0.6 V swing
xr_p vcc a_p vss rsil w=0.5u l=144u
xr_n vcc a_n vss rsil w=0.5u l=144u
cw_a_p a_p vss 4f

* The pair's 0.6 V swing is AC-coupled into an inverter that the feedback resistor holds at its
* own trip point, so the duty cycle does not move with the input common mode. The cap is about
* ten times the inverter input, and with 22 kOhm the corner is near 75 MHz.
xcc x a_p cap_cmim w=8u l=8u
xrf x y vss rhigh w=0.5u l=8u

* self-biased inverter, P/N 2.4 puts the trip point near vdd/2
xm1p y x vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.816p as=1.63p pd=5.48u ps=10.96u
xm1n y x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* buffer
xm2p z y vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.22p pd=4.28u ps=8.56u
xm2n z y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* driver, P/N 2.0 trims the duty cycle into the TSPC load to 50.8 % (ls_tb, tt)
xm3p out z vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm3n out z vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_out out vss 5f

.ends ls
