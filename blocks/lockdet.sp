* Lock window detector, up and dn sampled about 400 ps after the ref and fb edges

.subckt lockdet ref fb up dn late early vdd vss

* ref tap, 455 ps (pfd_tb, tt)
* It sits high in the 400 ps +-20 % range because in lock up only ends about 300 ps after ref
* (140 ps to rise, 156 ps wide) and the flip-flop wants about 60 ps of setup.
* Eight short-channel inverters, each small one loading a wide one, so the tap tracks the PFD
* over process and temperature. A four-stage chain with 0.63 um channels ran 30 % fast against
* the PFD at ss and -40 C, which left 30 to 60 ps of window.
xr1p ref_1 ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1n ref_1 ref vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xr2p ref_2 ref_1 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u
xr2n ref_2 ref_1 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xr3p ref_3 ref_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3n ref_3 ref_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr4p ref_4 ref_3 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u
xr4n ref_4 ref_3 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xr5p ref_5 ref_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr5n ref_5 ref_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr6p ref_6 ref_5 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u
xr6n ref_6 ref_5 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xr7p ref_7 ref_6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr7n ref_7 ref_6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr8p ref_late ref_7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xr8n ref_late ref_7 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* fb tap
xf1p fb_1 fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf1n fb_1 fb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xf2p fb_2 fb_1 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u
xf2n fb_2 fb_1 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xf3p fb_3 fb_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf3n fb_3 fb_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xf4p fb_4 fb_3 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u
xf4n fb_4 fb_3 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xf5p fb_5 fb_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf5n fb_5 fb_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xf6p fb_6 fb_5 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u
xf6n fb_6 fb_5 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xf7p fb_7 fb_6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf7n fb_7 fb_6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xf8p fb_late fb_7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xf8n fb_late fb_7 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* samplers, reset unused
xlate late late_n ref_late up vdd vdd vss sg13g2_dfrbp_1
xearly early early_n fb_late dn vdd vdd vss sg13g2_dfrbp_1

.ends lockdet
