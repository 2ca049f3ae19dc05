* Lock window detector, up and dn sampled a set time after the end of a locked pulse

.subckt lockdet ref fb up dn late early vdd vss

* ref tap
* r1 to r4 copy the PFD's reset path at about half width (u1 falls, rst rises through its four-high
* stack and the reset delay, u3 falls, up_block rises), so the tap follows the end of a locked up
* pulse over process, supply and temperature.
* half of u1's pull-down
xr1p ref_1 ref vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xr1n ref_1 ref vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* one of rst's two pull-up stacks, with the gates of u2 and d2 tied low as they sit low in lock
xr2p1 ref_s1 vss vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xr2p2 ref_s2 vss ref_s1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xr2p3 ref_s3 ref_1 ref_s2 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xr2p4 ref_2 ref_1 ref_s3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xr2n ref_2 ref_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* the reset delay, inverters at half width and the same rhigh and MIM, since the RC sets the delay
xrd1p ref_2b ref_2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrd1n ref_2b ref_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrrd ref_2b ref_2c vss rhigh w=0.5u l=2.4u
xcrd ref_2c vss cap_cmim w=3.65u l=3.65u
xrd2p ref_2d ref_2c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrd2n ref_2d ref_2c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* half of u3's pull-down
xr3p ref_3 ref_2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3n ref_3 ref_2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* half of up_block
xr4p ref_4 ref_3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=4.08u ps=4.08u
xr4n ref_4 ref_3 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* The margin past the pulse end is an rhigh and MIM delay, not more gates. rhigh loses about 20 %
* from 25 to 125 C, which cancels most of its slow-corner sheet resistance, so this delay spreads
* far less over the corners than a gate delay does. The sample comes 181 to 234 ps after the end
* of a locked pulse, setup counted, and 203 to 254 ps of phase error sets a flag (pfd_run.py, tt,
* slow and fast, schematic).
xrr ref_4 ref_5 vss rhigh w=0.5u l=4.75u $ about 16 kOhm
xcr ref_5 vss cap_cmim w=3.65u l=3.65u $ about 20 fF
* squares up the RC edge for the sampler's clock, wide so that its load hardly moves the sample
xr5p ref_sample ref_5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr5n ref_sample ref_5 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* fb tap, the same
xf1p fb_1 fb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xf1n fb_1 fb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xf2p1 fb_s1 vss vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xf2p2 fb_s2 vss fb_s1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xf2p3 fb_s3 fb_1 fb_s2 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xf2p4 fb_2 fb_1 fb_s3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xf2n fb_2 fb_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfd1p fb_2b fb_2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfd1n fb_2b fb_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrfd fb_2b fb_2c vss rhigh w=0.5u l=2.4u
xcfd fb_2c vss cap_cmim w=3.65u l=3.65u
xfd2p fb_2d fb_2c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfd2n fb_2d fb_2c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xf3p fb_3 fb_2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf3n fb_3 fb_2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf4p fb_4 fb_3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=4.08u ps=4.08u
xf4n fb_4 fb_3 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xrf fb_4 fb_5 vss rhigh w=0.5u l=4.75u $ about 16 kOhm
xcf fb_5 vss cap_cmim w=3.65u l=3.65u $ about 20 fF
xf5p fb_sample fb_5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xf5n fb_sample fb_5 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* late sampler
* TSPC flip-flop that takes up on the falling edge of ref_sample: an n latch, a p stage precharged
* low, a p latch and a static inverter. It can glitch only when it takes a high, so in lock, where
* it always takes a low, the flag stays quiet.
* n latch, small to keep load off up
xl1p late_x up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xl1n1 late_x ref_sample late_s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl1n2 late_s1 up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* p stage, strong pull-up so late_y outruns the latch below
xl2n late_y ref_sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xl2p1 late_s2 late_x vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl2p2 late_y ref_sample late_s2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* p latch, weak pull-up to keep the glitch on a repeated high small
xl3p1 late_s3 ref_sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl3p2 late_b late_y late_s3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl3n late_b late_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* drives a kit buffer
xl4p late late_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xl4n late late_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* early sampler, the same on dn
xe1p early_x dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xe1n1 early_x fb_sample early_s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe1n2 early_s1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe2n early_y fb_sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xe2p1 early_s2 early_x vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xe2p2 early_y fb_sample early_s2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xe3p1 early_s3 fb_sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe3p2 early_b early_y early_s3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe3n early_b early_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe4p early early_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xe4n early early_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* wire estimates
cw_ref_sample ref_sample vss 2f
cw_fb_sample fb_sample vss 2f

.ends lockdet
