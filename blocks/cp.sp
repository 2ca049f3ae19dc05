* Gate-switched charge pump, 0.5 mA from a 100 uA ibias

.subckt cp up dn en preset out ibias vpre vdd vss

* skew matching
xnand_u0 xu up vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xnand_u1 xu en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xnand_u2 xu up nu vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xnand_u3 nu en vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xbuf_u0 yu xu vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xbuf_u1 yu xu vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xinv_u0 au yu vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u
xinv_u1 au yu vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xpass_u0 yu vdd bu vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xpass_u1 yu vss bu vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdrv_ua0 upd au vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18 ad=6.84p as=7.44p pd=42.84u ps=47.44u
xdrv_ua1 upd au vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdrv_ub0 upb bu vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xdrv_ub1 upb bu vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

xnand_d0 xd dn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xnand_d1 xd en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xnand_d2 xd dn nd vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xnand_d3 nd en vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xbuf_d0 yd xd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xbuf_d1 yd xd vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xinv_d0 ad yd vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u
xinv_d1 ad yd vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xpass_d0 yd vdd bd vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xpass_d1 yd vss bd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdrv_da0 dnd ad vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18 ad=6.84p as=7.44p pd=42.84u ps=47.44u
xdrv_da1 dnd ad vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdrv_db0 dnb bd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xdrv_db1 dnb bd vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* source gate
xoff_p gp upd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xon_p0 gp upb pbias vdd sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xon_p1 gp upd pbias vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xff_p upb gp cap_cmim w=9.73u l=9.73u
xk_p upd px cap_cmim w=6.50u l=6.50u

* sink gate
xoff_n gn dnb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xon_n0 gn dnd nbias vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xon_n1 gn dnb nbias vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xff_n dnd gn cap_cmim w=4.80u l=4.80u
xk_n dnb nx cap_cmim w=5u l=5u

* switched sources
xsrc_b px gp vdd vdd sg13_lv_pmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u
xsrc_c out gpc px vdd sg13_lv_pmos w=200u l=0.2u ng=100 ad=38p as=38.6p pd=238u ps=242.6u
xsnk_c out gnc nx vss sg13_lv_nmos w=80u l=0.3u ng=40 ad=15.2p as=15.8p pd=95.2u ps=99.8u
xsnk_b nx gn vss vss sg13_lv_nmos w=40u l=0.2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u

* references
xrn ibias nbias vss rsil w=0.5u l=122.5u
xref_nc nbias ibias nrx vss sg13_lv_nmos w=16u l=0.3u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xref_nb nrx nbias vss vss sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xcopy_c pcas ibias ncx vss sg13_lv_nmos w=16u l=0.3u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xcopy_b ncx nbias vss vss sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xrp pbias pcas vss rsil w=0.5u l=122.5u
xref_pc pbias pcas prx vdd sg13_lv_pmos w=40u l=0.2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xref_pb prx pbias vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u

* enable
xinv_e0 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv_e1 enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen_gpc0 gpc en pcas vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xen_gpc1 gpc en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xen_gnc0 gnc enb ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xen_gnc1 gnc enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* decoupling
xc_nbias nbias vss cap_cmim w=26u l=26u
xc_pbias vdd pbias cap_cmim w=26u l=26u
xc_ibias ibias vss cap_cmim w=18u l=18u
xc_pcas vdd pcas cap_cmim w=18u l=18u
xc_gnc gnc vss cap_cmim w=26u l=26u
xc_gpc vdd gpc cap_cmim w=26u l=26u

* preset switch
xinv_s0 presetb preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv_s1 presetb preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre_n out preset vpre vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xpre_p out presetb vpre vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

.ends cp
