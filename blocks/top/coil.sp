* Centre-tapped 0.70 nH differential coil, Q 10 at 8 GHz, as an ideal L, R and C pi model

.subckt coil tank_p tank_n ct vss

* halves, coupled by 0.4, so Ldiff = 2 x 0.25 nH x 1.4 = 0.70 nH
* The series R is fixed, so Q is 10 at 8 GHz only, and the tank's parallel loss grows
* toward the low bands (Rp goes as f squared).
l1 tank_p mid_p 0.25n
r1 mid_p ct 1.759
l2 ct mid_n 0.25n
r2 mid_n tank_n 1.759
k12 l1 l2 0.4

* winding capacitance, estimated, to the substrate and across the turns
c1 tank_p vss 25f
c2 tank_n vss 25f
c3 tank_p tank_n 5f

.ends coil
