* NOR-latch phase-frequency detector with a delayed reset
* Topology after "Study and Design of a Low-Power Phase-Locked Loop for ISM Applications", section 4.1

.subckt pfd ref fb up dn vdd vss

* lockdet copies u1, rst, the reset delay, u3 and up_block at half width to time its samples, so a
* change to their sizes must be made there too.

* ref side
* u1 = nor(ref, up) and up form the set latch, u2 u3 the lockout latch that holds up low
* after a reset until ref falls. up = nor(u1, up_block), with up_block = u2 or rst.
xu1p1 u1s up vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xu1p2 u1 ref u1s vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xu1n1 u1 up vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xu1n2 u1 ref vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

xu2p1 u2s u3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xu2p2 u2 u1 u2s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xu2n1 u2 u3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xu2n2 u2 u1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* u3 sits in the reset path, so it is sized to drive up_block's inverter
xu3p1 u3s rst_d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xu3p2 u3 u2 u3s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xu3n1 u3 rst_d vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xu3n2 u3 u2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* up_block drives 7.5 um of output gate
xubp up_block u3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xubn up_block u3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Output stage drives the pump input (about 25 fF) without a buffer, since a buffer would move
* the end of every up pulse about 80 ps nearer the lock detector's sampling edge.
* Edges into that load are 156 ps rising and 63 ps falling, 10 to 90 % (pfd_run.py, tt, schematic).
xuop1 uos up_block vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xuop2 up u1 uos vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xuon1 up up_block vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xuon2 up u1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* fb side, the same
xd1p1 d1s dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xd1p2 d1 fb d1s vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xd1n1 d1 dn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xd1n2 d1 fb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

xd2p1 d2s d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd2p2 d2 d1 d2s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd2n1 d2 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd2n2 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

xd3p1 d3s rst_d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3p2 d3 d2 d3s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3n1 d3 rst_d vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd3n2 d3 d2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xdbp dn_block d3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdbn dn_block d3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

xdop1 dos dn_block vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xdop2 dn d1 dos vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xdon1 dn dn_block vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdon2 dn d1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* reset
* rst = nor(u1, u2, d1, d2) rises once both edges are in and falls when a lockout latch takes
* over. Its path to the outputs (the delay below, u3, the up_block inverter, the output stage) is
* the reset delay. The pull-up is split into two stacks in mirror order, so the last edge to arrive
* finds its own device next to rst. With one stack the lagging pulse was 22 ps longer for a late
* ref than for a late fb.
* The devices next to rst are narrow because rst's rise kicks the last edge's u1 or d1 back up
* through them while up or dn is still rising. At 2.5 um that slowed the later output by 1 to 2 ps
* within 30 ps of lock, so the width difference grew 7 % faster than the offset there against 2 %
* for a 200 ps step (scratch runs of the pump deck, tt, schematic).
xrp1 rs1 u2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp2 rs2 d2 rs1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp3 rs3 u1 rs2 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp4 rst d1 rs3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xrp5 rs4 d2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp6 rs5 u2 rs4 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp7 rs6 d1 rs5 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp8 rst u1 rs6 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xrn1 rst u1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xrn2 rst u2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xrn3 rst d1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xrn4 rst d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* reset delay
* Two inverters with an rhigh and MIM delay between them hold both pulses on past the pump's
* turn-on, so that a small change of width adds Icp times that change on each side. The slower
* side of the pump comes within 3 % of its current 393, 532 and 315 ps after its pin rises, and a
* locked pulse lasts 462, 602 and 340 ps (pump bench, tt, slow and fast, schematic). The 160 ps
* pulses before gave 1.25 to 1.32 times Icp per second of offset about lock against about 1.0 for a
* 200 ps step. The turn-on spreads less over the corners than a gate delay does, and so does the RC.
xdelay1p rst_b rst vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdelay1n rst_b rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr_delay rst_b rst_c vss rhigh w=0.5u l=2.4u $ about 9 kOhm
xc_delay rst_c vss cap_cmim w=3.65u l=3.65u $ about 20 fF
xdelay2p rst_d rst_c vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdelay2n rst_d rst_c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends pfd
