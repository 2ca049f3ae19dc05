* Reference divider, ref / 4 to ref4

.subckt refdiv ref ref4 vdd vss

xdiv2 ref q2 qb2 vdd vss tspc
xdiv4 qb2 ref4 qb4 vdd vss tspc

* wire estimate
cw_ref4 ref4 vss 5f

.ends refdiv
