* Bias: iref times a local rppd gives a flat 0.60 V, forced across rsil

.subckt bias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd vss

* flat voltage
xrref iref vss vss rppd w=2u l=92.3u
xc_iref iref vss cap_cmim w=26u l=26u

* amplifier tails
xrtail vdd ntail vss rhigh w=0.5u l=25.3u
xtail_ref ntail ntail vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xtail_1 t1 ntail vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xtail_2 t2 ntail vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* master loop
xota1_a o1m x t1 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xota1_b pg iref t1 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xota1_c o1m o1m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xota1_d pg o1m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmaster x pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xrs x vss vss rsil w=1u l=878u
xc_pg vdd pg cap_cmim w=36u l=36u

* pump reference
xout_cp ib_cp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u

* vcc mirrors
xlift nl pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xhvn_d nl nl vss vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xhvn_s ph nl vss vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xhvp_d ph ph vcc vcc sg13_hv_pmos w=4.1u l=1u ng=2 ad=0.779p as=1.394p pd=4.86u ps=9.56u
xout_vco ib_vco ph vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_div4 ib_div4 ph vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_div2 ib_div2 ph vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_dummy ib_dummy ph vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_ls ib_ls ph vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_mux ib_mux ph vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xc_ph vcc ph cap_cmim w=26u l=26u

* preset level
xota2_a o2m vpre t2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xota2_b vg iref t2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xota2_c o2m o2m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xota2_d vg o2m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xdrive vpre vg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xrv vpre vss vss rppd w=1u l=24.9u
xc_miller vpre vg cap_cmim w=18u l=18u
xc_vpre vpre vss cap_cmim w=50u l=50u

.ends bias
