* CML quadrature divide-by-2, 4.0 GHz to 2.0 GHz, clocked by i4

.subckt div2g ck_p ck_n i_p i_n q_p q_n ibias vcc vss

* clock coupling and bias
* AC-coupled and re-biased at 0.56 vcc, as in div4g. ckdummy copies this group and the clock
* pairs, so change them together.
xcc_p kp ck_p cap_cmim w=8.2u l=8.2u $ 100 fF, a lighter load on i4 than div4g's 150 fF
xcc_n kn ck_n cap_cmim w=8.2u l=8.2u
xrt vcc kb vss rhigh w=0.5u l=7.5u $ 25k over 32k, kb at 0.56 vcc, 45 uA
xrb kb vss vss rhigh w=0.5u l=9.6u
xrk_p kb kp vss rppd w=0.5u l=20u $ 10k, corner near 100 MHz with the coupling cap
xrk_n kb kn vss rppd w=0.5u l=20u
cw_ck_p ck_p vss 6f $ wire estimate, with the bottom plate
cw_ck_n ck_n vss 6f $ wire estimate, with the bottom plate
cw_kp kp vss 3f $ wire estimate
cw_kn kn vss 3f $ wire estimate

* master latch, tracks while ck_p is high
xrm_p vcc mp vss rsil w=1u l=86u $ 606 ohm x 0.43 mA = 0.26 V, less overshoot than div4g
xrm_n vcc mn vss rsil w=1u l=86u
xqm_dp mn sn mt vss npn13G2 Nx=1 $ 0.43 mA, fT near 230 GHz (sizing table hbt_npn13g2)
xqm_dn mp sp mt vss npn13G2 Nx=1
xqm_hp mn mp mh vss npn13G2 Nx=1
xqm_hn mp mn mh vss npn13G2 Nx=1
xqm_ct mt kp mtail vss npn13G2 Nx=1
xqm_ch mh kn mtail vss npn13G2 Nx=1
cw_mp mp vss 3f $ wire estimate
cw_mn mn vss 3f $ wire estimate

* slave latch, tracks while ck_n is high
* It copies the master half a clock period later, so Q lags I by 90 degrees.
xrs_p vcc sp vss rsil w=1u l=86u
xrs_n vcc sn vss rsil w=1u l=86u
xqs_dp sn mp st vss npn13G2 Nx=1
xqs_dn sp mn st vss npn13G2 Nx=1
xqs_hp sn sp sh vss npn13G2 Nx=1
xqs_hn sp sn sh vss npn13G2 Nx=1
xqs_ct st kn stail vss npn13G2 Nx=1
xqs_ch sh kp stail vss npn13G2 Nx=1
cw_sp sp vss 3f $ wire estimate
cw_sn sn vss 3f $ wire estimate

* output followers
xqo_ip vcc mp i_p vss npn13G2 Nx=1 $ 0.3 mA, 1/gm 85 ohm into 80 fF
xqo_in vcc mn i_n vss npn13G2 Nx=1
xqo_qp vcc sp q_p vss npn13G2 Nx=1
xqo_qn vcc sn q_n vss npn13G2 Nx=1
xro_ip i_p vss vss rppd w=1u l=19.2u $ 5k, rppd keeps the follower current at slow
xro_in i_n vss vss rppd w=1u l=19.2u
xro_qp q_p vss vss rppd w=1u l=19.2u
xro_qn q_n vss vss rppd w=1u l=19.2u
cw_i_p i_p vss 5f $ wire estimate
cw_i_n i_n vss 5f $ wire estimate
cw_q_p q_p vss 5f $ wire estimate
cw_q_n q_n vss 5f $ wire estimate

* tail mirror
xmd ibias ibias nd vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ gm/ID 6.5 (sizing table gmid_sg13_lv_nmos)
xrd nd vss vss rppd w=1u l=3.6u $ 1k, 0.1 V, holds ibias above 0.5 V at slow
xmm mtail ibias nm vss sg13_lv_nmos w=9u l=0.26u ng=9 ad=1.86p as=1.86p pd=13.72u ps=13.72u $ 4.5x the diode, 0.43 mA in div_tb at tt
xrm nm vss vss rppd w=4.5u l=3.6u
xms stail ibias ns vss sg13_lv_nmos w=9u l=0.26u ng=9 ad=1.86p as=1.86p pd=13.72u ps=13.72u
xrs ns vss vss rppd w=4.5u l=3.6u

.ends div2g
