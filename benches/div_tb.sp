CML divider chain: div4g at 8.0 GHz, div2g on i4, ckdummy on q4
.include header.spice
.include blocks/div4g.sp
.include blocks/div2g.sp
.include blocks/ckdummy.sp

* stimulus
* The bias block is stood in for by ideal sources of 100 uA (67 uA at slow, 145 uA at fast),
* picked here from vcc. The clock is a sine behind 50 ohm per side, ckswing peak to peak per side.
.param fclk=8.0g ckcm=1.65 ckswing=0.25 dummy=1
.param ib={vcc < 2.45 ? 67u : (vcc > 2.55 ? 145u : 100u)}
.param ckamp={ckswing/2}

vsrc_p src_p 0 dc {ckcm} sin({ckcm} {ckamp} {fclk} 0 0 0)
vsrc_n src_n 0 dc {ckcm} sin({ckcm} {ckamp} {fclk} 0 0 180)
rsrc_p src_p ck_p 50
rsrc_n src_n ck_n 50

vcc4 vcc_div4 0 {vcc}
vcc2 vcc_div2 0 {vcc}
vccd vcc_dummy 0 {vcc}
vccl vcc_load 0 {vcc}

ib4 0 ib_div4 {ib}
ib2 0 ib_div2 {ib}
ibd 0 ib_dummy {ib}

* dividers
xdiv4 ck_p ck_n i4_p i4_n q4_p q4_n ib_div4 vcc_div4 0 div4g
xdiv2 i4_p i4_n i2_p i2_n q2_p q2_n ib_div2 vcc_div2 0 div2g
* q4 carries ckdummy (dummy=1), nothing (0), or a second div2g as the reference (2)
* An unused ckdummy stays in the deck on a quiet node, so its measurements still resolve.
.if (dummy == 1)
xdummy q4_p q4_n ib_dummy vcc_dummy 0 ckdummy
.elseif (dummy == 2)
xdummy quiet quiet ib_dummy vcc_dummy 0 ckdummy
xref q4_p q4_n ref_i_p ref_i_n ref_q_p ref_q_n ib_ref vcc_load 0 div2g
ibr 0 ib_ref {ib}
.else
xdummy quiet quiet ib_dummy vcc_dummy 0 ckdummy
.endif
vquiet quiet 0 1.5

* loads: outmux and its wire on every output, and ls on i2
* ls stands in as 30 fF and an npn pair with a 200 uA tail.
cl_i4p i4_p 0 40f
cl_i4n i4_n 0 40f
cl_q4p q4_p 0 40f
cl_q4n q4_n 0 40f
cl_i2p i2_p 0 70f
cl_i2n i2_n 0 70f
cl_q2p q2_p 0 40f
cl_q2n q2_n 0 40f
xql_p vcc_load i2_p ls_tail 0 npn13G2 Nx=1
xql_n vcc_load i2_n ls_tail 0 npn13G2 Nx=1
il ls_tail 0 200u

.option method=trap
.control
tran 2.5p 12n 0 2.5p

let i4 = v(i4_p) - v(i4_n)
let q4 = v(q4_p) - v(q4_n)
let i2 = v(i2_p) - v(i2_n)
let q2 = v(q2_p) - v(q2_n)
let i4cm = (v(i4_p) + v(i4_n)) / 2
let q4cm = (v(q4_p) + v(q4_n)) / 2
let i2cm = (v(i2_p) + v(i2_n)) / 2
let q2cm = (v(q2_p) + v(q2_n)) / 2

* timing at 4 GHz, over eight output periods
* iq4_deg is the delay from a rising zero crossing of i4 to the next one of q4, so 90 means Q
* lags I by a quarter period and 270 would mean Q leads.
meas tran i4_rise1 when i4=0 rise=1 td=8n
meas tran i4_rise9 when i4=0 rise=9 td=8n
meas tran i4_fall1 when i4=0 fall=1 td=i4_rise1
meas tran q4_rise1 when q4=0 rise=1 td=i4_rise1
meas tran q4_fall1 when q4=0 fall=1 td=q4_rise1
let period4 = (i4_rise9 - i4_rise1) / 8
let freq4_ghz = 1e-9 / period4
let iq4_deg = 360 * (q4_rise1 - i4_rise1) / period4
let duty_i4_pct = 100 * (i4_fall1 - i4_rise1) / period4
let duty_q4_pct = 100 * (q4_fall1 - q4_rise1) / period4

* timing at 2 GHz, over four output periods
meas tran i2_rise1 when i2=0 rise=1 td=8n
meas tran i2_rise5 when i2=0 rise=5 td=8n
meas tran i2_fall1 when i2=0 fall=1 td=i2_rise1
meas tran q2_rise1 when q2=0 rise=1 td=i2_rise1
meas tran q2_fall1 when q2=0 fall=1 td=q2_rise1
let period2 = (i2_rise5 - i2_rise1) / 4
let freq2_ghz = 1e-9 / period2
let iq2_deg = 360 * (q2_rise1 - i2_rise1) / period2
let duty_i2_pct = 100 * (i2_fall1 - i2_rise1) / period2
let duty_q2_pct = 100 * (q2_fall1 - q2_rise1) / period2

* swing per side and common mode
meas tran i4p_max max v(i4_p) from=8n to=12n
meas tran i4p_min min v(i4_p) from=8n to=12n
meas tran q4p_max max v(q4_p) from=8n to=12n
meas tran q4p_min min v(q4_p) from=8n to=12n
meas tran i2p_max max v(i2_p) from=8n to=12n
meas tran i2p_min min v(i2_p) from=8n to=12n
meas tran q2p_max max v(q2_p) from=8n to=12n
meas tran q2p_min min v(q2_p) from=8n to=12n
meas tran cm_i4 avg i4cm from=8n to=12n
meas tran cm_q4 avg q4cm from=8n to=12n
meas tran cm_i2 avg i2cm from=8n to=12n
meas tran cm_q2 avg q2cm from=8n to=12n
let swing_i4 = i4p_max - i4p_min
let swing_q4 = q4p_max - q4p_min
let swing_i2 = i2p_max - i2p_min
let swing_q2 = q2p_max - q2p_min

* supply current
meas tran icc_div4 avg i(vcc4) from=8n to=12n
meas tran icc_div2 avg i(vcc2) from=8n to=12n
meas tran icc_dummy avg i(vccd) from=8n to=12n
let vcc_value = v(vcc_div4)[0]
let power_div4_mw = -1e3 * icc_div4 * vcc_value
let power_div2_mw = -1e3 * icc_div2 * vcc_value
let power_dummy_mw = -1e3 * icc_dummy * vcc_value

* start-up from the operating point, first edge past 0.2 V differential
meas tran start_i4 when i4=0.2 rise=1
meas tran start_i2 when i2=0.2 rise=1

* base-collector forward bias of every switching HBT after the first nanosecond
* The output followers are left out, since their collectors sit at vcc.
let vbc = v(xdiv4.sn) - v(xdiv4.mn)
meas tran vbc_div4_qm_dp max vbc from=1n to=12n
let vbc = v(xdiv4.sp) - v(xdiv4.mp)
meas tran vbc_div4_qm_dn max vbc from=1n to=12n
let vbc = v(xdiv4.mp) - v(xdiv4.mn)
meas tran vbc_div4_qm_hp max vbc from=1n to=12n
let vbc = v(xdiv4.mn) - v(xdiv4.mp)
meas tran vbc_div4_qm_hn max vbc from=1n to=12n
let vbc = v(xdiv4.kp) - v(xdiv4.mt)
meas tran vbc_div4_qm_ct max vbc from=1n to=12n
let vbc = v(xdiv4.kn) - v(xdiv4.mh)
meas tran vbc_div4_qm_ch max vbc from=1n to=12n
let vbc = v(xdiv4.mp) - v(xdiv4.sn)
meas tran vbc_div4_qs_dp max vbc from=1n to=12n
let vbc = v(xdiv4.mn) - v(xdiv4.sp)
meas tran vbc_div4_qs_dn max vbc from=1n to=12n
let vbc = v(xdiv4.sp) - v(xdiv4.sn)
meas tran vbc_div4_qs_hp max vbc from=1n to=12n
let vbc = v(xdiv4.sn) - v(xdiv4.sp)
meas tran vbc_div4_qs_hn max vbc from=1n to=12n
let vbc = v(xdiv4.kn) - v(xdiv4.st)
meas tran vbc_div4_qs_ct max vbc from=1n to=12n
let vbc = v(xdiv4.kp) - v(xdiv4.sh)
meas tran vbc_div4_qs_ch max vbc from=1n to=12n
let vbc = v(xdiv2.sn) - v(xdiv2.mn)
meas tran vbc_div2_qm_dp max vbc from=1n to=12n
let vbc = v(xdiv2.sp) - v(xdiv2.mp)
meas tran vbc_div2_qm_dn max vbc from=1n to=12n
let vbc = v(xdiv2.mp) - v(xdiv2.mn)
meas tran vbc_div2_qm_hp max vbc from=1n to=12n
let vbc = v(xdiv2.mn) - v(xdiv2.mp)
meas tran vbc_div2_qm_hn max vbc from=1n to=12n
let vbc = v(xdiv2.kp) - v(xdiv2.mt)
meas tran vbc_div2_qm_ct max vbc from=1n to=12n
let vbc = v(xdiv2.kn) - v(xdiv2.mh)
meas tran vbc_div2_qm_ch max vbc from=1n to=12n
let vbc = v(xdiv2.mp) - v(xdiv2.sn)
meas tran vbc_div2_qs_dp max vbc from=1n to=12n
let vbc = v(xdiv2.mn) - v(xdiv2.sp)
meas tran vbc_div2_qs_dn max vbc from=1n to=12n
let vbc = v(xdiv2.sp) - v(xdiv2.sn)
meas tran vbc_div2_qs_hp max vbc from=1n to=12n
let vbc = v(xdiv2.sn) - v(xdiv2.sp)
meas tran vbc_div2_qs_hn max vbc from=1n to=12n
let vbc = v(xdiv2.kn) - v(xdiv2.st)
meas tran vbc_div2_qs_ct max vbc from=1n to=12n
let vbc = v(xdiv2.kp) - v(xdiv2.sh)
meas tran vbc_div2_qs_ch max vbc from=1n to=12n
let vbc = v(xdummy.kp) - v(xdummy.kc)
meas tran vbc_dummy_qm_ct max vbc from=1n to=12n
let vbc = v(xdummy.kn) - v(xdummy.kc)
meas tran vbc_dummy_qm_ch max vbc from=1n to=12n
let vbc = v(xdummy.kn) - v(xdummy.kc)
meas tran vbc_dummy_qs_ct max vbc from=1n to=12n
let vbc = v(xdummy.kp) - v(xdummy.kc)
meas tran vbc_dummy_qs_ch max vbc from=1n to=12n

print freq4_ghz iq4_deg duty_i4_pct duty_q4_pct freq2_ghz iq2_deg duty_i2_pct duty_q2_pct
print swing_i4 swing_q4 swing_i2 swing_q2 cm_i4 cm_q4 cm_i2 cm_q2
print power_div4_mw power_div2_mw power_dummy_mw start_i4 start_i2
.endc
.end
