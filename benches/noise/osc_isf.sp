Suclor oscillator with small charge kicks across the tank and into the tail node, for its impulse sensitivity
.include header.spice
*CELLS*
.include blocks/top/coil.sp
.include blocks/top/osc.sp

* run settings (benches/noise_sources.py rewrites this line and the two kick sources)
.param code=8 vctrl_dc=0.60 tstop=80n

* ibias as the bias block scales it: 100 uA tt, 67 uA slow, 145 uA fast
.param ibias_dc={vcc < 2.45 ? 67u : (vcc > 2.55 ? 145u : 100u)}

vcc vcc 0 {vcc}
vccl vccl 0 {vcc}
iib 0 ibias {ibias_dc}
vctl vctrl 0 {vctrl_dc}

* bank code through about 1 kOhm, as from kit buffers
vb0 b0s 0 {vdd*(code-2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vdd*floor(code/8)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

xosc out_p out_n vctrl b0 b1 b2 b3 ibias vcc 0 osc

* div4g clock input as the load
cl_p out_p 0 30f
cl_n out_n 0 30f
xql1 lc_p out_p lt 0 npn13G2 Nx=2
xql2 lc_n out_n lt 0 npn13G2 Nx=2
rl1 vccl lc_p 400
rl2 vccl lc_n 400
il lt 0 1m

* start-up kick
istart xosc.tank_p xosc.tank_n pulse(0 0.5m 10p 10p 10p 50p 1)

* charge kicks, into tank_p and out of tank_n, and into the tail node
ikick_tank xosc.tank_n xosc.tank_p 0
ikick_tail 0 xosc.xvco.emit 0

.option method=trap
.tran 0.625p {tstop} 0 0.625p

.control
run
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(xosc.tank_p) v(xosc.tank_n) v(xosc.xvco.base_p) v(xosc.xvco.base_n) v(xosc.xvco.emit)
quit
.endc
.end
