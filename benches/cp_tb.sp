* cp bench: pump currents, mismatch, leakage, output and filter capacitance, pulse charges
.include header.spice
.include blocks/cp.sp
.include blocks/lf.sp

vdd vdd 0 {vdd}
vpre vpre 0 0.6

* Ideal ibias that follows the bias block: 0.99 V over a 9.9 kOhm rsil copy, so 100 uA at tt,
* 67 uA at slow and 145 uA at fast.
vflat flat 0 0.99
xrcopy flat rcopy 0 rsil w=1u l=1450u
vsense rcopy 0 0
fibias vdd ibias vsense 1

* up and dn as the PFD drives them, 30 ps edges through 1 kOhm
vup upsrc 0 dc 0 ac 0
vdn dnsrc 0 dc 0
rup upsrc up 1k
rdn dnsrc dn 1k
ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vclip clip 0 0
vpreset preset 0 0

xcp up dn en clip preset out ibias vpre vdd 0 cp
vmeas out hold 0
rhold hold held 10
vhold held 0 dc 0.6 ac 0

* filter alone, for its capacitance and resistance
vlf lfnode 0 dc 0.6 ac 1
xlf lfnode 0 lf

.option method=trap
.control
set vararg = 1
op
let vddnow = v(vdd)
set vddval = "$&vddnow"
let slow = vddnow lt 1.17
let lo = 0.30 + 0.05*slow
let hi = 0.90 - 0.05*slow
set lo = "$&lo"
set hi = "$&hi"
let ib = i(vsense)*1e6
echo "ibias_ua = $&ib"

* static currents over the window, out held by vhold
alter vup dc = $vddval
dc vhold 0.3 0.9 0.01
let iup = i(vmeas)
let mask = (v(held) ge $lo - 1e-6) * (v(held) le $hi + 1e-6)
alter vup dc = 0
alter vdn dc = $vddval
dc vhold 0.3 0.9 0.01
let idn = -i(vmeas)
alter vup dc = $vddval
dc vhold 0.3 0.9 0.01
let inet = i(vmeas)
alter vup dc = 0
alter ven dc = 0
dc vhold 0.3 0.9 0.01
let ileak = i(vmeas)
alter ven dc = $vddval
alter vdn dc = 0

let up03 = dc1.iup[0]*1e6
let up06 = dc1.iup[30]*1e6
let up09 = dc1.iup[60]*1e6
let dn03 = dc2.idn[0]*1e6
let dn06 = dc2.idn[30]*1e6
let dn09 = dc2.idn[60]*1e6
echo "i_up_0v30_ua = $&up03"
echo "i_up_0v60_ua = $&up06"
echo "i_up_0v90_ua = $&up09"
echo "i_dn_0v30_ua = $&dn03"
echo "i_dn_0v60_ua = $&dn06"
echo "i_dn_0v90_ua = $&dn09"
let mm = 200*(dc1.iup - dc2.idn)/(dc1.iup + dc2.idn)
let mmw = abs(mm)*dc1.mask
let mmax = vecmax(mmw)
echo "window_lo_v = $lo"
echo "window_hi_v = $hi"
echo "mismatch_pct = $&mmax"
let netw = abs(dc3.inet)*dc1.mask*1e6
let netmax = vecmax(netw)
echo "both_net_ua = $&netmax"
let leak = abs(dc4.ileak)*1e9
let leakmax = vecmax(leak)
echo "leak_na = $&leakmax"

* capacitances at 1 GHz, then the filter branch at 10 MHz
alter vhold ac = 1
alter vup ac = 1
ac lin 1 1e9 1e9
let cout = -imag(i(vmeas))/(2*pi*1e9)*1e15
let clf2 = -imag(i(vlf))/(2*pi*1e9)*1e15
let cin = -imag(i(vup))/(2*pi*1e9)*1e15
echo "cout_ff = $&cout"
echo "cin_up_ff = $&cin"
echo "lf_c2_ff = $&clf2"
set cout = "$&cout"
set clf2 = "$&clf2"
alter vhold ac = 0
alter vup ac = 0
ac lin 1 1e7 1e7
let ybranch = -i(vlf) - j(2*pi*1e7*$clf2*1e-15)
let zbranch = 1/ybranch
let rlf = real(zbranch)/1e3
let c1lf = -1/(2*pi*1e7*imag(zbranch))*1e12
* varactor source and drain (0.15 pF, middle of 0.1 to 0.2 pF) counted into C2
let c2tot = $clf2 + $cout + 150
let ratio = c1lf*1e3/c2tot
echo "lf_r_kohm = $&rlf"
echo "lf_c1_pf = $&c1lf"
echo "c2_total_ff = $&c2tot"
echo "c1_over_c2 = $&ratio"

* single pulses, 150 and 250 ps wide at the pin, 4 ns apart, out held at 0.6 V
alter @vup[pulse] = [ 0 $vddval 1n 30p 30p 120p 4n ]
tran 1p 17n
meas tran q integ i(vmeas) from=9.5n to=13.5n
let q = q*1e15
set qu150 = "$&q"
alter @vup[pulse] = [ 0 $vddval 1n 30p 30p 220p 4n ]
tran 1p 17n
meas tran q integ i(vmeas) from=9.5n to=13.5n
let q = q*1e15
set qu250 = "$&q"
alter @vup[pulse] = [ 0 0 1n 30p 30p 120p 4n ]
alter @vdn[pulse] = [ 0 $vddval 1n 30p 30p 120p 4n ]
tran 1p 17n
meas tran q integ i(vmeas) from=9.5n to=13.5n
let q = -q*1e15
set qd150 = "$&q"
alter @vdn[pulse] = [ 0 $vddval 1n 30p 30p 220p 4n ]
tran 1p 17n
meas tran q integ i(vmeas) from=9.5n to=13.5n
let q = -q*1e15
set qd250 = "$&q"
alter @vup[pulse] = [ 0 $vddval 1n 30p 30p 120p 4n ]
alter @vdn[pulse] = [ 0 $vddval 1n 30p 30p 120p 4n ]
tran 1p 17n
meas tran q integ i(vmeas) from=9.5n to=13.5n
let q = q*1e15
set qb150 = "$&q"

echo "q_up_150ps_fc = $qu150"
echo "q_dn_150ps_fc = $qd150"
echo "q_up_250ps_fc = $qu250"
echo "q_dn_250ps_fc = $qd250"
echo "q_both_150ps_fc = $qb150"
* enable: en rises at 5 ns with up or dn held high
alter @vdn[pulse] = [ 0 0 1n 30p 30p 120p 4n ]
alter @vup[pulse] = [ $vddval $vddval 0 1p 1p 1 2 ]
alter @ven[pwl] = [ 0 0 5n 0 5.05n $vddval 1 $vddval ]
tran 10p 60n
meas tran ifinal find i(vmeas) at=59n
let lvl = 0.98*ifinal
set lvl = "$&lvl"
meas tran ton when i(vmeas)=$lvl rise=last
let ton = (ton - 5e-9)*1e9
set enup = "$&ton"
alter @vup[pulse] = [ 0 0 1n 30p 30p 120p 4n ]
alter @vdn[pulse] = [ $vddval $vddval 0 1p 1p 1 2 ]
tran 10p 60n
meas tran ifinal find i(vmeas) at=59n
let lvl = 0.98*ifinal
set lvl = "$&lvl"
meas tran ton when i(vmeas)=$lvl fall=last
let ton = (ton - 5e-9)*1e9
echo "en_settle_up_ns = $enup"
echo "en_settle_dn_ns = $&ton"
let iupp = ($qu250 - $qu150)*10
let idnp = ($qd250 - $qd150)*10
echo "i_up_pulsed_ua = $&iupp"
echo "i_dn_pulsed_ua = $&idnp"

* turn-on: six locked pairs of 400 ps, then up alone with dn rising 1.2 ns later, a locked pair,
* and dn alone the same way (waves for benches/crossings.py)
alter @ven[pwl] = [ 0 $vddval 1 $vddval ]
alter @vup[pwl] = [ 0 0 2n 0 2.03n $vddval 2.4n $vddval 2.43n 0 6n 0 6.03n $vddval 6.4n $vddval 6.43n 0 10n 0 10.03n $vddval 10.4n $vddval 10.43n 0 14n 0 14.03n $vddval 14.4n $vddval 14.43n 0 18n 0 18.03n $vddval 18.4n $vddval 18.43n 0 22n 0 22.03n $vddval 22.4n $vddval 22.43n 0 26n 0 26.03n $vddval 27.6n $vddval 27.63n 0 30n 0 30.03n $vddval 30.4n $vddval 30.43n 0 35.2n 0 35.23n $vddval 35.6n $vddval 35.63n 0 ]
alter @vdn[pwl] = [ 0 0 2n 0 2.03n $vddval 2.4n $vddval 2.43n 0 6n 0 6.03n $vddval 6.4n $vddval 6.43n 0 10n 0 10.03n $vddval 10.4n $vddval 10.43n 0 14n 0 14.03n $vddval 14.4n $vddval 14.43n 0 18n 0 18.03n $vddval 18.4n $vddval 18.43n 0 22n 0 22.03n $vddval 22.4n $vddval 22.43n 0 27.2n 0 27.23n $vddval 27.6n $vddval 27.63n 0 30n 0 30.03n $vddval 30.4n $vddval 30.43n 0 34n 0 34.03n $vddval 35.6n $vddval 35.63n 0 ]
tran 1p 37n 0 3p
set wr_singlescale
set wr_vecnames
wrdata turnon.txt v(up) v(dn) i(vmeas)
.endc
.end
