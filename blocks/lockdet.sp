* Lock window detector, up and dn sampled a set time after the end of a locked pulse

.subckt lockdet ref fb up dn late early vdd vss

* reset path replicas
* r1 to r4 copy the PFD's reset path at about half width (u1 falls, rst rises through its four-high
* stack and the reset delay, u3 falls, up_block rises), so ref_4 follows the end of a locked up
* pulse over process, supply and temperature. f1 to f4 do the same from fb for dn.
* half of u1's pull-down
xr1p ref_1 ref vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xr1n ref_1 ref vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* one of rst's two pull-up stacks, with the gates of u2 and d2 tied low as they sit low in lock
xr2p1 ref_s1 vss vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xr2p2 ref_s2 vss ref_s1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xr2p3 ref_s3 ref_1 ref_s2 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xr2p4 ref_2 ref_1 ref_s3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xr2n ref_2 ref_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* the reset delay at half width: half the inverters into twice the rhigh and half the MIM, so each
* time constant is the PFD's. With the full rhigh and MIM behind half-width inverters the replica
* ran late at slow, and a flag needed 313 ps there (pfd_run.py, schematic).
xrd1p ref_2b ref_2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrd1n ref_2b ref_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrrd ref_2b ref_2c vss rhigh w=0.5u l=4.8u
xcrd ref_2c vss cap_cmim w=2.58u l=2.58u
xrd2p ref_2d ref_2c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrd2n ref_2d ref_2c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* half of u3's pull-down
xr3p ref_3 ref_2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3n ref_3 ref_2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* half of up_block
xr4p ref_4 ref_3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=4.08u ps=4.08u
xr4n ref_4 ref_3 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* fb, the same
xf1p fb_1 fb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xf1n fb_1 fb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xf2p1 fb_s1 vss vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xf2p2 fb_s2 vss fb_s1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xf2p3 fb_s3 fb_1 fb_s2 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xf2p4 fb_2 fb_1 fb_s3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xf2n fb_2 fb_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfd1p fb_2b fb_2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfd1n fb_2b fb_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrfd fb_2b fb_2c vss rhigh w=0.5u l=4.8u
xcfd fb_2c vss cap_cmim w=2.58u l=2.58u
xfd2p fb_2d fb_2c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfd2n fb_2d fb_2c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xf3p fb_3 fb_2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf3n fb_3 fb_2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf4p fb_4 fb_3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=4.08u ps=4.08u
xf4n fb_4 fb_3 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* sample delays
* The sample follows the replica by three gates of the kinds whose delay spreads least over the
* corners. Most of it is a three-high stack of wide NMOS discharging a MOS capacitor. In
* fan-out-of-two chains of each gate (schematic, by hand) such a stack's falling delay is 1.8
* times longer at slow than at fast, against 1.95 for an inverter and for a stack of 0.4 um
* devices. The sample comes 179 to 232 ps after the end of a locked pulse, setup counted, and 195
* to 261 ps of phase error sets a flag (pfd_run.py, tt, slow and fast, schematic). At the four
* crossings of the specification's ranges it is 189 to 234 ps and 207 to 259 ps (crossings.py,
* schematic).
* resets ref_5 only, and with the stack it puts 3.75 um of gate on ref_4, the half-width copy of
* the 7.5 um that up_block drives
xr5p ref_5 ref_4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* 1.0 um, since narrower devices spread like an inverter
xr5n1 ref_stack1 ref_4 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr5n2 ref_stack2 ref_4 ref_stack1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr5n3 ref_5 ref_4 ref_stack2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* about 43 fF, which sets the window
xr5c vss ref_5 vss vss sg13_lv_nmos w=2.0u l=2.1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Long channel. Its rising delay spreads least between the cold corners (1.30 from fast to
* slow_cold at 0.5 um in the same chains, against 1.90 at 0.13 um) and grows when hot, where the
* data path's thick-oxide NMOS makes up for it.
xr6p ref_6 ref_5 vdd vdd sg13_lv_pmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* resets ref_6 only
xr6n ref_6 ref_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* a sharp falling edge into the sampler's 2.3 um of clock gates
xr7p ref_sample ref_6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr7n ref_sample ref_6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* fb, the same
xf5p fb_5 fb_4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xf5n1 fb_stack1 fb_4 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xf5n2 fb_stack2 fb_4 fb_stack1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xf5n3 fb_5 fb_4 fb_stack2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xf5c vss fb_5 vss vss sg13_lv_nmos w=2.0u l=2.1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf6p fb_6 fb_5 vdd vdd sg13_lv_pmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xf6n fb_6 fb_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xf7p fb_sample fb_6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf7n fb_sample fb_6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* late sampler
* up reaches the flip-flop through two inverters, and the falling edge that is timed comes from
* the second one's thick-oxide NMOS. Its delay spreads more over the corners than the sample
* delays (2.75 to 2.85 times from fast to slow in the same chains), and it counts against the
* window through the setup, so the window moves less than any gate in it.
* the timed edge, small to keep load off up
xlu1p late_up_b up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* these two only start the pulse
xlu1n late_up_b up vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xlu2p late_data late_up_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* sets the share of the window that spreads like a thick-oxide gate
xlu2n late_data late_up_b vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* TSPC flip-flop that takes late_data on the falling edge of ref_sample: an n latch, a p stage
* precharged low, a p latch and a static inverter. It can glitch only when it takes a high, so in
* lock, where it always takes a low, the flag stays quiet.
* n latch. The wide pull-up lets late_x follow late_data's fall with little delay of its own, and
* the pull-down only has to take late_x low once during a pulse.
xl1p late_x late_data vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl1n1 late_x ref_sample late_s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl1n2 late_s1 late_data vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* p stage, precharge only
xl2n late_y ref_sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* The clock device sits at the supply, so late_s2 cannot charge during a locked pulse and share
* that charge onto late_y at the next sample. Strong, so late_y outruns the latch below.
xl2p1 late_s2 ref_sample vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl2p2 late_y late_x late_s2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* p latch, weak pull-up to keep the glitch on a repeated high small
xl3p1 late_s3 ref_sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl3p2 late_b late_y late_s3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl3n late_b late_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* drives a kit buffer
xl4p late late_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xl4n late late_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* early sampler, the same on dn
xeu1p early_dn_b dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xeu1n early_dn_b dn vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xeu2p early_data early_dn_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeu2n early_data early_dn_b vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xe1p early_x early_data vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xe1n1 early_x fb_sample early_s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe1n2 early_s1 early_data vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe2n early_y fb_sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xe2p1 early_s2 fb_sample vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xe2p2 early_y early_x early_s2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xe3p1 early_s3 fb_sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe3p2 early_b early_y early_s3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe3n early_b early_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xe4p early early_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xe4n early early_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* wire estimates
cw_ref_sample ref_sample vss 2f
cw_fb_sample fb_sample vss 2f

.ends lockdet
