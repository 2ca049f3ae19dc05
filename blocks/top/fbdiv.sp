* Feedback divider, clk_2g / 8 to fb and / 32 to clk_log

.subckt fbdiv ck fb clk_log vdd vss

* Every stage toggles on a falling qb of the one before, which is the single-device path through
* xm6. So fb's rising edge, the one the PFD compares, comes through that path in all three
* stages, 300 ps after a falling clk_2g edge (tspc_tb, tt).
xdiv2 ck q2 qb2 vdd vss tspc
xdiv4 qb2 q4 qb4 vdd vss tspc
xdiv8 qb4 fb qb8 vdd vss tspc

* logic clock, hung on qb8 so fb carries only its own loads
xdiv16 qb8 q16 qb16 vdd vss tspc
xdiv32 qb16 clk_log qb32 vdd vss tspc

* wire estimate
cw_fb fb vss 5f
* wire estimate
cw_clk_log clk_log vss 5f

.ends fbdiv
