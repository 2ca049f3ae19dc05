* Ratioed TSPC divide-by-2, toggles on the falling edge of ck
* Topology after "Study and Design of a Low-Power Phase-Locked Loop for ISM Applications", section 5.2

.subckt tspc ck q qb vdd vss

* sense stage, transparent while ck is high
* ck sees 2.4 um of gate per stage (xm3, xm5, xm6), which the previous qb drives at 3 GHz
xm1 a c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm2 a c foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm3 foot ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ratioed stage, b held low while ck is high
xm4 b a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* about 4x the current of xm4, b sits at 0.08 to 0.10 V (tspc_tb, all corners)
xm5 b ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ratioed output stage, c follows b inverted while ck is low
* c rises through xm6 alone, the short path that every stage passes on to the next
xm6 c ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* about 2.6x the current of xm6, c low at 0.11 to 0.15 V (tspc_tb, all corners)
xm7 c b vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u

* restoring inverters, qb clocks the next stage and falls on the short path
* q is sized for fb, which drives the fb receiver's first stage, a kit buffer to the logic and
* 5 fF of wire, about 9 fF in all (2.7 um of gate at 1.5 fF/um from the gm/ID tables at tt)
xm8 qb c vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm9 qb c vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm10 q qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm11 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends tspc
