* Second-order passive loop filter

.subckt lf vctrl vss

* 7.43 kOhm. Set with C1 and C2 below from the model bench at tt, slow and fast, with the PFD and
* pump's gain over the whole cycle (1.00 to 1.05 times Icp) and loop delays up to 1.32 ns: 4.50
* to 5.12 MHz and at least 51.1 degrees (model). R times C1 stays near 115 ns, so the preset
* settles C1 about as fast as before.
xr vctrl mid vss rsil w=1u l=1087.5u

* C1 15.4 pF as four plates
xc1a mid vss cap_cmim w=50.5u l=50.5u
xc1b mid vss cap_cmim w=50.5u l=50.5u
xc1c mid vss cap_cmim w=50.5u l=50.5u
xc1d mid vss cap_cmim w=50.5u l=50.5u

* C2 0.63 pF. With the pump output, the varactors, the wire and the resistor's end, vctrl
* carries about 1.2 pF, C1/13 at tt and C1/12 at slow and fast (model bench).
xc2 vctrl vss cap_cmim w=20.5u l=20.5u

* wire estimate
cw_vctrl vctrl vss 30f

.ends lf
