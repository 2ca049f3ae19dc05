* Second-order passive loop filter

.subckt lf vctrl vss

* 5.45 kOhm, R of the first cut times 0.55. Set with C1 and C2 below from the model bench at
* tt, slow and fast, with the PFD and pump's small-signal gain (1.38 to 1.45 times Icp) and loop
* delays up to 1.36 ns: 4.5 to 5.3 MHz and at least 51 degrees (model).
xr vctrl mid vss rsil w=1u l=797.5u

* C1 20.7 pF as four plates
xc1a mid vss cap_cmim w=58u l=58u
xc1b mid vss cap_cmim w=58u l=58u
xc1c mid vss cap_cmim w=58u l=58u
xc1d mid vss cap_cmim w=58u l=58u

* C2 1.02 pF. With the pump output, the varactors, the wire and the resistor's end, vctrl
* carries about 1.6 pF, C1/13 at tt and C1/12 at slow and fast (model bench).
xc2 vctrl vss cap_cmim w=26u l=26u

* wire estimate
cw_vctrl vctrl vss 30f

.ends lf
