* Oscillator with its coil and the wiring between them

.subckt osc out_p out_n vctrl b0 b1 b2 b3 ibias vcc vss

xvco tank_p tank_n out_p out_n vctrl b0 b1 b2 b3 ibias vcc vss vco
xcoil tank_p tank_n vcc vss coil

* wire estimate: coil ports to the bank, varactors and pair, about 100 um of wide top metal a side
cw_tank_p tank_p vss 15f
cw_tank_n tank_n vss 15f

.ends osc
