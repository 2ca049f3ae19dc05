Suclor oscillator at one band and Vctrl, loaded as by div4g
.include header.spice
.include blocks/vco.sp
.include blocks/top/coil.sp
.include blocks/top/osc.sp

* run settings (benches/vco_sweep.py rewrites this line)
.param code=8 vctrl_dc=0.60 tstop=20n

* ibias from an ideal source, scaled as the bias block scales it: 100 uA tt, 67 uA slow, 145 uA fast
.param ibias_dc={vcc < 2.45 ? 67u : (vcc > 2.55 ? 145u : 100u)}

* supplies; the divider load has its own, so i(vcc) is the oscillator alone
vcc vcc 0 {vcc}
vccl vccl 0 {vcc}
iib 0 ibias {ibias_dc}

* control voltage
vctl vctrl 0 {vctrl_dc}

* bank code, as from kit buffers with about 1 kOhm output resistance
vb0 b0s 0 {vdd*(code-2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vdd*floor(code/8)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

xosc out_p out_n vctrl b0 b1 b2 b3 ibias vcc 0 osc

* div4g clock input: 30 fF of line and input per side and an npn13G2 clock pair
cl_p out_p 0 30f
cl_n out_n 0 30f
xql1 lc_p out_p lt 0 npn13G2 Nx=2
xql2 lc_n out_n lt 0 npn13G2 Nx=2
rl1 vccl lc_p 400
rl2 vccl lc_n 400
il lt 0 1m

* start-up kick, 0.5 mA for 50 ps across the tank
ikick xosc.tank_p xosc.tank_n pulse(0 0.5m 10p 10p 10p 50p 1)

.option method=trap
.tran 2.5p {tstop} 0 2.5p

* frequency over 40 cycles and levels over the last 8 ns
.meas tran t_first when v(out_p)=v(out_n) rise=1 from={tstop-8n}
.meas tran t_last when v(out_p)=v(out_n) rise=41 from={tstop-8n}
.meas tran f_ghz param='40/(t_last-t_first)/1e9'
.meas tran tank_pp pp v(xosc.tank_p) from={tstop-8n}
.meas tran out_pp pp v(out_p) from={tstop-8n}
.meas tran out_cm avg v(out_p) from={tstop-8n}
.meas tran i_vcc avg i(vcc) from={tstop-8n}
.meas tran power_mw param='-i_vcc*vcc*1e3'
.end
