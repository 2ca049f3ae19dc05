* Receivers for ref and fb in front of the PFD and lock detector

.subckt clkrx ref fb ref_rx fb_rx ref_b vdd vss

* fb comes from a TSPC output and rises in 88 ps at tt (10 to 90 %) against 40 ps for ref from
* its 100 Ohm source, and in 119 ps at slow while ref keeps its 40 ps (pfd_run.py, schematic).
* Equal receivers would leave fb late by an amount that grows with the corner. So the fb
* receiver's first stage has a low threshold, which takes out the part that follows fb's edge, and
* xfbr adds the rest as a delay that holds over the corners. Only the rising edges are balanced,
* because the PFD and refdiv act on those alone. The static offset is -1.2 to +1.2 ps (pfd_run.py,
* tt, slow and fast, schematic).
* That offset is where up and dn are equally wide. The pump carries equal charge with fb 2.8 ps
* late at tt and 0.3 and 3.6 ps early at slow and fast, each at its lock voltage (pump bench,
* schematic).

* ref receiver
* ref_b also clocks refdiv, whose TSPC stages toggle on its falling edge, so refdiv divides on
* ref's rising edge.
* set against fb's first stage for zero static offset
xref1p ref_b ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xref1n ref_b ref vss vss sg13_lv_nmos w=0.52u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u
* strong pull-up for the rising edge into the PFD
xref2p ref_rx ref_b vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xref2n ref_rx ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* fb receiver
* wide NMOS for a low threshold, which answers early on fb's slow edge
xfb1p fb_b fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfb1n fb_b fb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfbr fb_b fb_c vss rppd w=0.5u l=3.65u $ about 2 kOhm
xfb2p fb_rx fb_c vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfb2n fb_rx fb_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* dummy for refdiv's clock input (xm3, xm5 and xm6 of a TSPC stage)
xdummy_n vss fb_b vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
xdummy_p vdd fb_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire estimates
cw_ref ref vss 5f
cw_ref_b ref_b vss 3f
cw_fb_b fb_b vss 3f
cw_ref_rx ref_rx vss 3f
cw_fb_rx fb_rx vss 3f

.ends clkrx
