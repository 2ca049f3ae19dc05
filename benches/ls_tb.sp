Level shifter: i2 CML in, clk_2g into the first TSPC stage
.include header.spice
.include blocks/ls.sp
.include blocks/tspc.sp

* stimulus
* The bias block is stood in for by an ideal 100 uA source, or 67 uA and 145 uA at the slow
* and fast corners, picked here from vcc. The clock is a trapezoid with 50 ps edges through
* 50 Ohm per side, like div2g's emitter followers.
.param fin=2.0g incm=1.55 inswing=0.25 tedge=50p
.param ib={vcc < 2.45 ? 67u : (vcc > 2.55 ? 145u : 100u)}
.param tper={1/fin}

vsrc_p src_p 0 pulse({incm-inswing/2} {incm+inswing/2} 0 {tedge} {tedge} {tper/2-tedge} {tper})
vsrc_n src_n 0 pulse({incm+inswing/2} {incm-inswing/2} 0 {tedge} {tedge} {tper/2-tedge} {tper})
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

vcc_ls vcc_ls 0 {vcc}
vdd_ls vdd_ls 0 {vdd}
vdd_tspc vdd_tspc 0 {vdd}
ib_ls 0 ib_ls {ib}

xls in_p in_n clk_2g ib_ls vcc_ls vdd_ls 0 ls

* load: first feedback-divider stage and its wire
xtspc clk_2g q1 qb1 vdd_tspc 0 tspc
cw_clk clk_2g 0 10f

.option method=trap
.control
tran 1p 12n 0 1p
rusage time

let half = v(vdd_ls)[0] / 2
meas tran r2 when v(clk_2g)=half rise=2 td=8n
meas tran f2 when v(clk_2g)=half fall=1 td=r2
meas tran r6 when v(clk_2g)=half rise=6 td=8n
let period = (r6 - r2) / 4
let freq_ghz = 1e-9 / period
let duty_pct = 100 * (f2 - r2) / period
meas tran out_max max v(clk_2g) from=8n to=12n
meas tran out_min min v(clk_2g) from=8n to=12n
meas tran q1_r2 when v(q1)=half rise=2 td=8n
meas tran q1_r4 when v(q1)=half rise=4 td=8n
let tspc_ghz = 2e-9 / (q1_r4 - q1_r2)

* delay from the input's differential crossing to the clock edge
let vin = v(in_p) - v(in_n)
meas tran in_r2 when vin=0 rise=2 td=8n
meas tran out_f when v(clk_2g)=half fall=1 td=in_r2
let delay_ps = 1e12 * (out_f - in_r2)

meas tran icc avg i(vcc_ls) from=8n to=12n
meas tran idd avg i(vdd_ls) from=8n to=12n
let power_mw = -1e3 * (icc * v(vcc_ls)[0] + idd * v(vdd_ls)[0])
let pvcc_mw = -1e3 * icc * v(vcc_ls)[0]
let pvdd_mw = -1e3 * idd * v(vdd_ls)[0]
meas tran v_ibias avg v(ib_ls) from=8n to=12n

let vbc = v(in_p) - v(xls.a_n)
meas tran vbc_q_p max vbc from=1n to=12n
let vbc = v(in_n) - v(xls.a_p)
meas tran vbc_q_n max vbc from=1n to=12n
meas tran tail_min min v(xls.tail) from=1n to=12n
meas tran tail_max max v(xls.tail) from=1n to=12n
let vbc_worst = max(vbc_q_p, vbc_q_n)

print freq_ghz duty_pct out_max out_min tspc_ghz delay_ps power_mw pvcc_mw pvdd_mw v_ibias tail_min tail_max vbc_worst
.endc
.end
