* Bias: iref into a local rppd gives a flat 0.60 V, which an amplifier forces across rsil

.subckt bias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd vss

* flat voltage
* 12 kOhm rppd, so the pin sits at iref x R(rppd), a bandgap ratio that holds over corners
xrref iref vss vss rppd w=2u l=92.3u
xc_iref iref vss cap_cmim w=26u l=26u

* amplifier tails
* The tails run from an rhigh to vdd, not from the outputs, so the loops have no zero-current
* state and need no start-up circuit. About 12 uA at tt.
xrtail vdd tail_bias vss rhigh w=0.5u l=25.3u
xtail_ref tail_bias tail_bias vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xamp1_tail amp1_tail tail_bias vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xamp2_tail amp2_tail tail_bias vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* master loop
* input pair near gm/ID 24 (lv_nmos table), which keeps the tail node near 0.28 V with 0.60 V in
xamp1_fb amp1_mirror forced amp1_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xamp1_in master_gate iref amp1_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xamp1_load_d amp1_mirror amp1_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xamp1_load master_gate amp1_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* 100 uA through 6 kOhm, gm/ID 10 (lv_pmos table), L 0.5 for the mirror
xmaster forced master_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
* same width as the loop filter resistor, so Icp x R holds
xrs forced vss vss rsil w=1u l=878u
* dominant pole of the loop, about 2 pF on the mirror gate
xc_master_gate vdd master_gate cap_cmim w=36u l=36u

* pump reference, a 1:1 copy of the master
xout_cp ib_cp master_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u

* vcc outputs
* 10 uA lifted to vcc, hv devices because the sink drain sits near 1.5 V
xlift lift master_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlift_d lift lift vss vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlift_s vcc_gate lift vss vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* diode trimmed to 4.1 um for 100 uA into 0.9 V at tt
xvcc_d vcc_gate vcc_gate vcc vcc sg13_hv_pmos w=4.1u l=1u ng=2 ad=0.779p as=1.394p pd=4.86u ps=9.56u
xout_vco ib_vco vcc_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_div4 ib_div4 vcc_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_div2 ib_div2 vcc_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_dummy ib_dummy vcc_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_ls ib_ls vcc_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xout_mux ib_mux vcc_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xc_vcc_gate vcc vcc_gate cap_cmim w=26u l=26u

* preset level
* A second amplifier holds vpre at the pin voltage. The 6.5 kOhm rppd sinks about 90 uA, more than
* the filter draws when preset closes with vctrl at vdd.
xamp2_fb amp2_mirror vpre amp2_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xamp2_in drive_gate iref amp2_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xamp2_load_d amp2_mirror amp2_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xamp2_load drive_gate amp2_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xdrive vpre drive_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xrv vpre vss vss rppd w=1u l=24.9u
xc_miller vpre drive_gate cap_cmim w=18u l=18u
xc_vpre vpre vss cap_cmim w=50u l=50u

.ends bias
