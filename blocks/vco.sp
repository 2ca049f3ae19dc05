* 8 GHz cross-coupled npn13G2 oscillator with tail mirror, varactors, 4-bit bank and output followers

.subckt vco tank_p tank_n out_p out_n vctrl b0 b1 b2 b3 ibias vcc vss

* core and follower bias, 100 uA
* The bases and followers sit a fixed share of vcc below it, as the coil's centre tap does.
xrs1 vcc nfol vss rppd w=1u l=5.92u $ nfol 2.33 V in vco_tb at tt
xrs2 nfol ncore vss rppd w=1u l=12.88u $ ncore 1.97 V
xrs3 ncore nbank vss rppd w=1u l=64.69u $ nbank 0.30 V
xrs7 nbank vss vss rppd w=1u l=11.34u
xcd1 nfol vss cap_cmim w=36.5u l=36.5u $ 2 pF
xcd2 ncore vss cap_cmim w=36.5u l=36.5u

* tap current, a cascoded copy of ibias from vcc
* The copy is exact over the vcc range, so the taps move only as ib_vco does, about 11 % of
* the current a volt (nvar_a 0.10, nvar_b 0.07 and nvar_c 0.03 V/V at tt, AC run of vco_fit).
xmk1 pref ibias skr1 vss sg13_hv_nmos w=24u l=1u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u $ copies of xmr, 100 uA
xrk1 skr1 vss vss rsil w=0.5u l=326.6u
xmk2 pcas ibias skr2 vss sg13_hv_nmos w=24u l=1u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u
xrk2 skr2 vss vss rsil w=0.5u l=326.6u
* The cascode gate sits 1.54 V under vcc. From 2.375 to 2.625 V the string's current follows
* the copy's to 0.1 % (operating points at tt and slow).
xpd pcas pcas vcc vcc sg13_hv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ 5x the mirror's density
xpr1 rmid pref vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u $ 2.5 uA/um, as the bias block's outputs
xpr2 pref pcas rmid vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xpo1 omid pref vcc vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xpo2 nvar_a pcas omid vcc sg13_hv_pmos w=40u l=1u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xcpr vcc pref cap_cmim w=26u l=26u $ 0.7 pF, the gates follow vcc
xcpc vcc pcas cap_cmim w=26u l=26u

* varactor taps, a string on vss
* The rsil part takes a flat voltage from the rsil-forced current. The foot diode and the rppd
* part, whose drop follows 1/R(rsil), lower the taps by 0.11 to 0.15 V from -40 to 125 C, which
* takes out most of the varactors' drift (band 8 at 0.60 V moves -22 MHz with flat taps, +3.5
* MHz with these, tt).
xrt1 nvar_a nvar_b vss rsil w=0.5u l=252u $ 3.4k, nvar_a 1.70 V at tt
xrt2 nvar_b nvar_c vss rsil w=0.5u l=260u $ 3.5k, nvar_b 1.36 V
xrt3 nvar_c nfoot vss rppd w=1u l=6.55u $ 1.75k, nvar_c 1.01 V
xmf nfoot nfoot vss vss sg13_hv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.1u $ varactor length, so it follows their threshold

* tap decoupling
* A Vctrl step moves charge from the varactor taps into the gates, and the string takes tens of
* ns to restore it. 8 pF holds that slow part under 1 % of the step. The couplers put about
* 0.4 pF from the tank on each tap, so 5 % of vcc ripple above a few MHz reaches it.
xcd3 nvar_a vss cap_cmim w=73u l=73u $ 8 pF
xcd4 nvar_b vss cap_cmim w=73u l=73u
xcd5 nvar_c vss cap_cmim w=73u l=73u

* tail mirror
* The reference is degenerated in rsil and the tails in rppd. ibias times R(rsil) holds over
* corners, so the tail follows 1/R(rppd) and moves 0.83x to 1.19x from slow to fast (vco_tb)
* instead of 0.67x to 1.45x. With a fixed coil the swing moves with it.
xmr ibias ibias sref vss sg13_hv_nmos w=24u l=1u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u $ 4.2 uA/um, pin at 1.47 V
xrr sref vss vss rsil w=0.5u l=326.6u $ 4.4k, 0.44 V
xmt emit ibias stail vss sg13_hv_nmos w=720u l=1u ng=90 ad=136.8p as=139.2p pd=754.2u ps=770.8u $ 30x, 3.0 mA, 1 um long against flicker noise
xrt stail vss vss rppd w=10u l=5.50u $ 150 ohm
xms emit ibias sseg vss sg13_hv_nmos w=96u l=1u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u $ 4x, on for codes 8 to 15
xrs sseg bseg vss rppd w=2u l=7.87u $ 1.05k plus the switch
xmb bseg b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 70 ohm on
xcb ibias vss cap_cmim w=25.8u l=25.8u $ 1 pF pin filter

* core
xq1 tank_p base_p emit vss npn13G2 Nx=4 $ 0.4 mA a stripe on average, pulses stay under the fT peak (hbt_npn13g2)
xq2 tank_n base_n emit vss npn13G2 Nx=4
xcc1 tank_n base_p cap_cmim w=10u l=10u $ 150 fF, bases follow 0.85 of the tank swing
xcc2 tank_p base_n cap_cmim w=10u l=10u
* Bases sit 0.5 V under vcc, which holds Vce under 1.6 V at the collector peak.
xrb1 base_p ncore vss rppd w=0.5u l=9.46u $ 4.9k, under 2 % of the tank loss
xrb2 base_n ncore vss rppd w=0.5u l=9.46u
* The tail capacitor lets the pair conduct in pulses (class C).
xct emit vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, 13 % more swing in vco_tb at tt

* varactors, three groups with gates 0.35 V apart
* KVCO at the lock point is 286 MHz/V at tt, 269 at slow (band 5 at 0.77 V) and 325 at fast
* (model bench). They were widened from 21 to 24.7 um for the reach at slow and 125 C, where
* the bands the search keeps must cover the residual, their drift and the pushing within 0.25 V
* (vco bench, schematic).
* After a Vctrl step the last 17 % of the gate voltage follows through 2.0k x (200 fF +
* Cvar), about 0.5 ns. A smaller resistor would load the tank more.
xcva1 tank_p gate_pa cap_cmim w=11.5u l=11.5u $ 200 fF, passes 0.8 to 0.9 of the swing, which flattens each curve
xcva2 tank_n gate_na cap_cmim w=11.5u l=11.5u
xrva1 gate_pa nvar_a vss rppd w=1u l=7.47u $ 2.0k
xrva2 gate_na nvar_a vss rppd w=1u l=7.47u
xva1 vctrl gate_pa vctrl vss sg13_hv_nmos w=24.7u l=0.5u ng=5 rfmode=1 ad=5.43p as=5.43p pd=32.2u ps=32.2u $ sets KVCO and the reach
xva2 vctrl gate_na vctrl vss sg13_hv_nmos w=24.7u l=0.5u ng=5 rfmode=1 ad=5.43p as=5.43p pd=32.2u ps=32.2u

xcvb1 tank_p gate_pb cap_cmim w=11.5u l=11.5u
xcvb2 tank_n gate_nb cap_cmim w=11.5u l=11.5u
xrvb1 gate_pb nvar_b vss rppd w=1u l=7.47u
xrvb2 gate_nb nvar_b vss rppd w=1u l=7.47u
xvb1 vctrl gate_pb vctrl vss sg13_hv_nmos w=24.7u l=0.5u ng=5 rfmode=1 ad=5.43p as=5.43p pd=32.2u ps=32.2u
xvb2 vctrl gate_nb vctrl vss sg13_hv_nmos w=24.7u l=0.5u ng=5 rfmode=1 ad=5.43p as=5.43p pd=32.2u ps=32.2u

xcvc1 tank_p gate_pc cap_cmim w=11.5u l=11.5u
xcvc2 tank_n gate_nc cap_cmim w=11.5u l=11.5u
xrvc1 gate_pc nvar_c vss rppd w=1u l=7.47u
xrvc2 gate_nc nvar_c vss rppd w=1u l=7.47u
xvc1 vctrl gate_pc vctrl vss sg13_hv_nmos w=24.7u l=0.5u ng=5 rfmode=1 ad=5.43p as=5.43p pd=32.2u ps=32.2u
xvc2 vctrl gate_nc vctrl vss sg13_hv_nmos w=24.7u l=0.5u ng=5 rfmode=1 ad=5.43p as=5.43p pd=32.2u ps=32.2u

* fixed tank capacitance
xctr tank_p tank_n cap_cmim w=14.11u l=14.11u $ trimmed so code 1000 runs at 8.000 GHz at 0.60 V (vco bench deck, tt, 25 C, schematic)

* bank
* The unit is set between two corners. At fast, code 1111 at 0.30 V must run below 7.80 GHz
* with every capacitor 10 % small (7.755 GHz at -40 C), and at slow the 0.35 to 0.85 V window
* must overlap adjacent bands by 30 % (45 %, both from the vco bench, schematic). In the tank
* the upper bits weighed 2.04, 4.11 and 8.24 times b0 at equal area ratios, which widened every
* carry step, so b0 and b1 are 3 % and 1 % larger than a binary ratio to b2 and b3.
* Off switches sit at 0.30 V, so the swing that the unit capacitor passes keeps them off and
* their junctions within 0.1 V of forward bias. A switch that turns on kicks its nodes by its
* gate charge, and with 98k they took about 100 ns to return, so the feeds are 20k, which loads
* the tank by under 1 %.
xcb0p tank_p x0p cap_cmim w=4.68u l=4.68u $ 33.6 fF, steps of 67 to 105 MHz and 80 near 8 GHz (vco bench, tt, schematic)
xcb0n tank_n x0n cap_cmim w=4.68u l=4.68u
xrx0p x0p nbank vss rhigh w=0.5u l=6u $ 20k, restores a switched node within 30 ns (band settling)
xrx0n x0n nbank vss rhigh w=0.5u l=6u
xsw0 x0p b0 x0n vss sg13_lv_nmos w=20u l=0.13u ng=7 ad=4.229p as=4.229p pd=25.82u ps=25.82u $ 0.6 um per fF of unit

xcb1p tank_p x1p cap_cmim w=6.56u l=6.56u
xcb1n tank_n x1n cap_cmim w=6.56u l=6.56u
xrx1p x1p nbank vss rhigh w=0.5u l=6u
xrx1n x1n nbank vss rhigh w=0.5u l=6u
xsw1 x1p b1 x1n vss sg13_lv_nmos w=40u l=0.13u ng=15 ad=8p as=8p pd=48.67u ps=48.67u

xcb2p tank_p x2p cap_cmim w=9.24u l=9.24u
xcb2n tank_n x2n cap_cmim w=9.24u l=9.24u
xrx2p x2p nbank vss rhigh w=0.5u l=6u
xrx2n x2n nbank vss rhigh w=0.5u l=6u
xsw2 x2p b2 x2n vss sg13_lv_nmos w=80u l=0.13u ng=31 ad=15.59p as=15.59p pd=94.66u ps=94.66u

xcb3p tank_p x3p cap_cmim w=13.05u l=13.05u
xcb3n tank_n x3n cap_cmim w=13.05u l=13.05u
xrx3p x3p nbank vss rhigh w=0.5u l=6u
xrx3n x3n nbank vss rhigh w=0.5u l=6u
xsw3 x3p b3 x3n vss sg13_lv_nmos w=160u l=0.13u ng=61 ad=30.79p as=30.79p pd=186.1u ps=186.1u

* output followers
* Bases sit 0.17 V under vcc, which puts out_p and out_n at 1.54 V and keeps Vbc under
* 0.3 V at every corner (vco_tb).
xcf1 tank_p fol_p cap_cmim w=10u l=10u $ 150 fF, passes 0.96 of the swing
xcf2 tank_n fol_n cap_cmim w=10u l=10u
xrf1 fol_p nfol vss rppd w=0.5u l=19.19u $ 9.9k
xrf2 fol_n nfol vss rppd w=0.5u l=19.19u
xqf1 vcc fol_p out_p vss npn13G2 Nx=2 $ 0.54 mA, the least that follows 8 GHz into 30 fF and a clock pair
xqf2 vcc fol_n out_n vss npn13G2 Nx=2
xre1 out_p vss vss rppd w=1u l=10.95u $ 2.9k
xre2 out_n vss vss rppd w=1u l=10.95u

.ends vco
