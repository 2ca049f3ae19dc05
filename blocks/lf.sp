* Second-order passive loop filter

.subckt lf vctrl vss

* 9.9 kOhm, about 1420 squares; the kit model needs 1450 um at 1 um width (cp_tb, tt)
xr vctrl mid vss rsil w=1u l=1450u

* C1 10.1 pF as two plates
xc1a mid vss cap_cmim w=58u l=58u
xc1b mid vss cap_cmim w=58u l=58u

* C2 0.34 pF. With the pump output (0.19 pF), the varactors (0.15 pF), the wire and the
* resistor's own end capacitance, vctrl carries 0.81 pF, C1/12.5 (cp_tb, tt).
xc2 vctrl vss cap_cmim w=15u l=15u

* wire estimate
cw_vctrl vctrl vss 30f

.ends lf
