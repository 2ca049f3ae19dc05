* cp lock bench: 150 ps up and dn pulse pairs into the loop filter, charge kick and ripple
.include header.spice
.include blocks/cp.sp
.include blocks/lf.sp

vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
vpre vpre 0 0.6

* ideal ibias following 1/R(rsil), as in cp_tb
vflat flat 0 0.99
xrcopy flat rcopy 0 rsil w=1u l=1450u
vsense rcopy 0 0
fibias vdd ibias vsense 1

* The PFD's reset pulse in lock: up and dn together, 150 ps at the pin, every 4 ns.
vup upsrc 0 pulse(0 {vdd} 1n 30p 30p 120p 4n)
vdn dnsrc 0 pulse(0 {vdd} 1n 30p 30p 120p 4n)
rup upsrc up 1k
rdn dnsrc dn 1k
ven en 0 {vdd}
vclip clip 0 0
vpreset preset 0 0

xcp up dn en clip preset out ibias vpre vddcp 0 cp
vmeas out vctrl 0
xlf vctrl 0 lf
* varactor source and drain
cvar vctrl 0 150f

.ic v(vctrl)=0.6 v(xlf.mid)=0.6
.option method=trap
.tran 1p 41n
.control
run
let vddnow = v(vdd)[0]
set vddval = "$&vddnow"
meas tran q1 integ i(vmeas) from=28.5n to=32.5n
meas tran q2 integ i(vmeas) from=32.5n to=36.5n
meas tran q3 integ i(vmeas) from=36.5n to=40.5n
let qkick = (q1 + q2 + q3)/3*1e15
echo "q_kick_fc = $&qkick"
meas tran v0 find v(vctrl) at=36.5n
meas tran v1 find v(vctrl) at=40.5n
meas tran vmax max v(vctrl) from=36.5n to=40.5n
meas tran vmin min v(vctrl) from=36.5n to=40.5n
let drift = (v1 - v0)*1e3
let ripple = (vmax - vmin)*1e3 - abs(drift)
echo "drift_mv_per_cycle = $&drift"
echo "ripple_mv = $&ripple"
meas tran icp avg i(vddcp) from=28.5n to=40.5n
wrdata lock.txt v(vctrl) i(vmeas)
let pcp = -icp*$vddval*1e3
echo "power_mw = $&pcp"
.endc
.end
