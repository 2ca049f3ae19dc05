Output multiplexer: mode and gate changes at every eighth of the 2 GHz period
.include header.spice
.include blocks/outmux.sp

* clocks
* Ideal trapezoids with 50 ps edges through 50 Ohm per side. i2 toggles on the rising edges of
* i4, q4 lags i4 by 62.5 ps and q2 lags i2 by 125 ps. The first rising crossing of i4 and i2 is
* at 1 ns.
.param cm=1.55 swing=0.26 tedge=50p
.param ib={vcc < 2.45 ? 67u : (vcc > 2.55 ? 145u : 100u)}
.param lo={cm-swing/2} hi={cm+swing/2} t0=1n

vi4_p si4_p 0 pulse({lo} {hi} {t0-tedge/2} {tedge} {tedge} {125p-tedge} 250p)
vi4_n si4_n 0 pulse({hi} {lo} {t0-tedge/2} {tedge} {tedge} {125p-tedge} 250p)
vq4_p sq4_p 0 pulse({lo} {hi} {t0+62.5p-tedge/2} {tedge} {tedge} {125p-tedge} 250p)
vq4_n sq4_n 0 pulse({hi} {lo} {t0+62.5p-tedge/2} {tedge} {tedge} {125p-tedge} 250p)
vi2_p si2_p 0 pulse({lo} {hi} {t0-tedge/2} {tedge} {tedge} {250p-tedge} 500p)
vi2_n si2_n 0 pulse({hi} {lo} {t0-tedge/2} {tedge} {tedge} {250p-tedge} 500p)
vq2_p sq2_p 0 pulse({lo} {hi} {t0+125p-tedge/2} {tedge} {tedge} {250p-tedge} 500p)
vq2_n sq2_n 0 pulse({hi} {lo} {t0+125p-tedge/2} {tedge} {tedge} {250p-tedge} 500p)
ri4_p si4_p i4_p 50
ri4_n si4_n i4_n 50
rq4_p sq4_p q4_p 50
rq4_n sq4_n q4_n 50
ri2_p si2_p i2_p 50
ri2_n si2_n i2_n 50
rq2_p sq2_p q2_p 50
rq2_n sq2_n q2_n 50

* controls, CMOS edges of 50 ps
* The first change comes at 8 ns, once the input coupling has settled, and the changes are 2.5 ns
* apart. Each edge is centred on 1 ns plus whole 500 ps periods plus a number of 62.5 ps steps.
* The mode changes 16 times, so each direction starts at all eight steps. The gate then changes
* eight times in 4G and eight times in 2G, each at another step, and at the end gate and mode
* go down and back up together twice.
vmode mode 0 pwl(
+ 0.0000n 0 7.9750n 0 8.0250n {vdd} 10.5375n {vdd} 10.5875n 0 13.1000n 0 13.1500n {vdd}
+ 15.6625n {vdd} 15.7125n 0 18.2250n 0 18.2750n {vdd} 20.7875n {vdd} 20.8375n 0 23.3500n 0
+ 23.4000n {vdd} 25.9125n {vdd} 25.9625n 0 28.0375n 0 28.0875n {vdd} 30.6000n {vdd}
+ 30.6500n 0 33.1625n 0 33.2125n {vdd} 35.7250n {vdd} 35.7750n 0 38.2875n 0 38.3375n {vdd}
+ 40.8500n {vdd} 40.9000n 0 43.4125n 0 43.4625n {vdd} 45.4750n {vdd} 45.5250n 0 68.1625n 0
+ 68.2125n {vdd} 90.6000n {vdd} 90.6500n 0 93.1000n 0 93.1500n {vdd} 95.8500n {vdd}
+ 95.9000n 0 98.3500n 0 98.4000n {vdd} 100.7875n {vdd} 100.8375n 0)
vgate gate 0 pwl(
+ 0.0000n {vdd} 47.9750n {vdd} 48.0250n 0 50.5375n 0 50.5875n {vdd} 53.1000n {vdd}
+ 53.1500n 0 55.6625n 0 55.7125n {vdd} 58.2250n {vdd} 58.2750n 0 60.7875n 0 60.8375n {vdd}
+ 63.3500n {vdd} 63.4000n 0 65.9125n 0 65.9625n {vdd} 70.5375n {vdd} 70.5875n 0 73.1000n 0
+ 73.1500n {vdd} 75.6625n {vdd} 75.7125n 0 78.2250n 0 78.2750n {vdd} 80.7875n {vdd}
+ 80.8375n 0 83.3500n 0 83.4000n {vdd} 85.9125n {vdd} 85.9625n 0 87.9750n 0 88.0250n {vdd}
+ 90.6000n {vdd} 90.6500n 0 93.1000n 0 93.1500n {vdd} 95.8500n {vdd} 95.9000n 0 98.3500n 0
+ 98.4000n {vdd})

* supplies and bias
* The bias block is stood in for by an ideal 100 uA source, or 67 uA and 145 uA at the slow
* and fast corners, picked here from vcc.
vcc_mux vcc_mux 0 {vcc}
vdd_mux vdd_mux 0 {vdd}
ib_mux 0 ib_mux {ib}

xmux i4_p i4_n q4_p q4_n i2_p i2_n q2_p q2_n mode gate i_p i_n q_p q_n ib_mux vcc_mux vdd_mux 0 outmux

* the product's load
cl_ip i_p 0 100f
cl_in i_n 0 100f
cl_qp q_p 0 100f
cl_qn q_n 0 100f

.option method=trap
.control
tran 1p 103n 0 2p
rusage time

* waveforms for the pulse measurement (benches/outmux_pulses.py)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let si = v(xmux.si_p) - v(xmux.si_n)
let sq = v(xmux.sq_p) - v(xmux.sq_n)
let gi = v(xmux.gi_p) - v(xmux.gi_n)
let gq = v(xmux.gq_p) - v(xmux.gq_n)
wrdata outmux_wave.txt vi vq si sq gi gq v(mode) v(gate)

* power, swing and delay in 4G before the first change
meas tran icc avg i(vcc_mux) from=6n to=7.5n
let power_mw = -1e3 * icc * v(vcc_mux)[0]
meas tran ip_max max v(i_p) from=6n to=7.5n
meas tran ip_min min v(i_p) from=6n to=7.5n
meas tran qp_max max v(q_p) from=6n to=7.5n
meas tran qp_min min v(q_p) from=6n to=7.5n
let swing_i_mv = 1e3 * (ip_max - ip_min)
let swing_q_mv = 1e3 * (qp_max - qp_min)
let vin = v(i4_p) - v(i4_n)
meas tran in_rise when vin=0 rise=1 td=7n
meas tran out_rise when vi=0 rise=1 td=in_rise
let delay_ps = 1e12 * (out_rise - in_rise)
meas tran v_ibias avg v(ib_mux) from=6n to=7.5n
print power_mw swing_i_mv swing_q_mv delay_ps v_ibias
*RATINGS*
.endc
.end
