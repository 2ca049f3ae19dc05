Suclor charge pump held at its lock voltage, for its output noise current, and the filter resistor's noise voltage
.include header.spice
*CELLS*

vdd vdd 0 {vdd}
vpre vpre 0 0.6

* ibias copied from a 9.9 kOhm rsil, as the bias block makes it, but noiseless
vflat flat 0 0.99
xrcopy flat rcopy 0 rsil w=1u l=1450u
vsense rcopy 0 0
fibias vdd ibias vsense 1

* up and dn levels through 1 kOhm, as the PFD drives them; the run script sets them
vup upsrc 0 dc 0
vdn dnsrc 0 dc 0
rup upsrc up 1k
rdn dnsrc dn 1k
ven en 0 dc {vdd}
vclip clip 0 0
vpreset preset 0 0

* The output is held at 0.60 V, the lock voltage, by an ideal source, and the current in it is
* the pump's short-circuit noise current on pump_sense.
xcp up dn en clip preset out ibias vpre vdd 0 cp
vhold out 0 dc 0.6 ac 1
hpump pump_sense 0 vhold 1

* the filter's resistor alone, open at one end, for its noise voltage
xr resistor_open 0 0 rsil w=1u l=1450u

.control
set sqrnoise
*POINTS*
quit
.endc
.end
