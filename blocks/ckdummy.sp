* Copy of div2g's clock input, hung on q4 so that q4 carries the same load as i4

.subckt ckdummy ck_p ck_n ibias vcc vss

* clock coupling and bias, as in div2g
xcc_p kp ck_p cap_cmim w=8.2u l=8.2u
xcc_n kn ck_n cap_cmim w=8.2u l=8.2u
xrt vcc kb vss rhigh w=0.5u l=7.5u
xrb kb vss vss rhigh w=0.5u l=9.6u
xrk_p kb kp vss rppd w=0.5u l=20u
xrk_n kb kn vss rppd w=0.5u l=20u
cw_ck_p ck_p vss 6f $ wire estimate, with the bottom plate
cw_ck_n ck_n vss 6f $ wire estimate, with the bottom plate
cw_kp kp vss 3f $ wire estimate
cw_kn kn vss 3f $ wire estimate

* div2g's four clock transistors
* Their collectors share one node, fed from vcc through rsil, which puts them near the 1.6 V
* of the latch emitters in div2g. The node carries a constant current, so it stays quiet.
xrc vcc kc vss rsil w=1u l=135u $ 950 ohm x 0.86 mA, about one Vbe
xqm_ct kc kp tail vss npn13G2 Nx=1
xqm_ch kc kn tail vss npn13G2 Nx=1
xqs_ct kc kn tail vss npn13G2 Nx=1
xqs_ch kc kp tail vss npn13G2 Nx=1

* tail mirror
* Both clock pairs in div2g see the same emitter waveform, so one tail of twice the width
* stands in for their two.
xmd ibias ibias nd vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xrd nd vss vss rppd w=1u l=3.6u
xmt tail ibias nt vss sg13_lv_nmos w=18u l=0.26u ng=18 ad=3.42p as=3.72p pd=24.84u ps=27.44u $ 2x div2g's tail
xrm nt vss vss rppd w=9u l=3.6u

.ends ckdummy
