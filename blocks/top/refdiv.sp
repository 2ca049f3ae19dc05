* Reference divider, ref / 4 to ref4, clocked from the receiver's inverted reference

.subckt refdiv ref_b ref4 vdd vss

* ref_b falls on ref's rising edge, the edge that the PFD locks, so ref4 moves with that edge
* whatever the reference duty. At the logic it changes 1.65 to 1.82 ns ahead of clk_fb's falling
* edge at 40 and 60 % duty alike (pfd_run.py, tt, slow and fast, schematic).
xdiv2 ref_b q2 qb2 vdd vss tspc
xdiv4 qb2 ref4 qb4 vdd vss tspc

* wire estimate
cw_ref4 ref4 vss 5f

.ends refdiv
