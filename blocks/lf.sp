* Second-order passive loop filter

.subckt lf vctrl vss

* 7.3 kOhm. Set with C1 and C2 below from the model bench at tt, slow and fast, with the PFD and
* pump's gain over the whole cycle (1.00 to 1.05 times Icp), loop delays up to 1.32 ns and the
* oscillator's 269 to 325 MHz/V at its lock point: 4.41 to 5.64 MHz and at least 53.3 degrees
* (model). R times C1 is 142 ns, so the preset settles C1 a little slower than with 115 ns.
xr vctrl mid vss rsil w=1u l=1068.3u

* C1 19.5 pF as four plates
* C1 is about 16 times the 1.2 pF on vctrl, against 13 before. The wider ratio widens the phase
* plateau, so the margin holds at slow and fast, where R times C1 runs 1.6 and 0.6 times typical.
xc1a mid vss cap_cmim w=56.8u l=56.8u
xc1b mid vss cap_cmim w=56.8u l=56.8u
xc1c mid vss cap_cmim w=56.8u l=56.8u
xc1d mid vss cap_cmim w=56.8u l=56.8u

* C2 0.63 pF. With the pump output, the varactors, the wire and the resistor's end, vctrl
* carries about 1.2 pF (model bench).
xc2 vctrl vss cap_cmim w=20.5u l=20.5u

* wire estimate
cw_vctrl vctrl vss 30f

.ends lf
