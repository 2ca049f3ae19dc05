* NOR-latch phase-frequency detector with a delayed reset
* Topology after "Study and Design of a Low-Power Phase-Locked Loop for ISM Applications", section 4.1

.subckt pfd ref fb up dn vdd vss

* lockdet copies u1, rst, u3 and up_block at half width to time its samples, so a change to
* their sizes must be made there too.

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
xu3p1 u3s rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xu3p2 u3 u2 u3s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xu3n1 u3 rst vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xu3n2 u3 u2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* up_block drives 7.5 um of output gate
xubp up_block u3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xubn up_block u3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Output stage drives the pump input (about 25 fF) without a buffer, since a buffer would move
* the end of every up pulse about 80 ps nearer the lock detector's sampling edge.
* Edges into that load are 152 ps rising and 67 ps falling, 10 to 90 % (pfd_run.py, tt, schematic).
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

xd3p1 d3s rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3p2 d3 d2 d3s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3n1 d3 rst vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd3n2 d3 d2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xdbp dn_block d3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdbn dn_block d3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

xdop1 dos dn_block vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xdop2 dn d1 dos vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xdon1 dn dn_block vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdon2 dn d1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* reset
* rst = nor(u1, u2, d1, d2) rises once both edges are in and falls when a lockout latch takes
* over. Its path to the outputs (u3, the up_block inverter, the output stage) is the reset delay,
* which sets the up/dn width in lock to 160 ps (pfd_run.py, tt, schematic). The pull-up is split
* into two stacks in mirror order, so the last edge to arrive finds its own device next to rst.
* With one stack the lagging pulse was 22 ps longer for a late ref than for a late fb.
xrp1 rs1 u2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp2 rs2 d2 rs1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp3 rs3 u1 rs2 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp4 rst d1 rs3 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp5 rs4 d2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp6 rs5 u2 rs4 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp7 rs6 d1 rs5 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrp8 rst u1 rs6 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrn1 rst u1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xrn2 rst u2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xrn3 rst d1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xrn4 rst d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

.ends pfd
