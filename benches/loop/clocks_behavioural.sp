* Behavioural oscillator and dividers around the real last TSPC stages, a drop-in for blocks/top/clocks.sp

* The loop bench fits the .param values below at each corner and sets them in its deck:
*   osc_f0 (Hz) at osc_v0 (V), osc_slope (Hz/V) and osc_curve (Hz/V^2) for the preset band,
*   path_delay (s) from the oscillator's edge to qb4's falling edge, and qb4_edge, the tanh
*   gain that gives qb4's fall time.
.subckt clocks vctrl b0 b1 b2 b3 ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux mode gate
+ fb clk_log i_p i_n q_p q_n vcc vdd vss

* control port and bias loads
cvctrl vctrl vss 150f
rib1 ib_vco vss 9k
rib2 ib_div4 vss 9k
rib3 ib_div2 vss 9k
rib4 ib_dummy vss 9k
rib5 ib_ls vss 9k
rib6 ib_mux vss 9k

* Excess phase is integrated in cycles against a fixed 8 GHz carrier, so the integrator only
* holds a few cycles and keeps its precision over long runs.
bexcess vss excess i = (time > 0) ? ({osc_f0 - 8.0e9} + {osc_slope}*(v(vctrl) - {osc_v0})
+ + {osc_curve}*(v(vctrl) - {osc_v0})*(v(vctrl) - {osc_v0})) : 0
cexcess excess vss 1
rexcess excess vss 1e15

* divider chain delay, as a matched line on a copy of the excess phase
edelay delay_in vss excess vss 2
rdelay delay_in delay_source 1k
tdelay delay_source vss excess_late vss z0=1k td={path_delay}
rdelay_end excess_late vss 1k

* qb4: the oscillator divided by 16, falling where the transistor chain's qb4 falls. It starts
* high, away from an edge, for the TSPC stages' operating point.
bqb4 qb4 vss v = {vdd}*0.5*(1 + tanh({qb4_edge}*sin(2*pi*((8.0e9*time + v(excess_late))/16 + 0.25))))

* real last stages of fbdiv, so fb reaches the receiver with the TSPC's own edge
xdiv8 qb4 fb qb8 vdd vss tspc
xdiv16 qb8 q16 qb16 vdd vss tspc
xdiv32 qb16 clk_log qb32 vdd vss tspc
* wire estimate
cw_fb fb vss 5f
* wire estimate
cw_clk_log clk_log vss 5f

* outputs at 4 GHz, unloaded by the loop
bi i_p vss v = 2.0 + 0.15*tanh(4*sin(2*pi*(8.0e9*time + v(excess))/2))
bib i_n vss v = 2.0 - 0.15*tanh(4*sin(2*pi*(8.0e9*time + v(excess))/2))
bq q_p vss v = 2.0 + 0.15*tanh(4*cos(2*pi*(8.0e9*time + v(excess))/2))
bqb q_n vss v = 2.0 - 0.15*tanh(4*cos(2*pi*(8.0e9*time + v(excess))/2))
.ends
