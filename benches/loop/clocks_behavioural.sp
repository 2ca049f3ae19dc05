* Behavioural oscillator and dividers, a drop-in for blocks/top/clocks.sp

* Excess phase is integrated in cycles against a fixed 8 GHz carrier, so the
* integrator only holds a few cycles and keeps its precision over long runs.
.subckt clocks vctrl b0 b1 b2 b3 ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux mode gate
+ fb clk_log i_p i_n q_p q_n vcc vdd vss
+ params: fband=8.0e9 kvco=250e6 vlock=0.60 phase0=0.0

* control port and bias loads
cvctrl vctrl vss 150f
rib1 ib_vco vss 9k
rib2 ib_div4 vss 9k
rib3 ib_div2 vss 9k
rib4 ib_dummy vss 9k
rib5 ib_ls vss 9k
rib6 ib_mux vss 9k

* excess phase
bexcess vss excess i = (time > 0) ? ({fband - 8.0e9} + {kvco}*(v(vctrl) - {vlock})) : 0
cexcess excess vss 1
rexcess excess vss 1e15

* dividers: fb = osc/32, clk_log = osc/128, rising edges together
bfb fb vss v = {vdd}*0.5*(1 + tanh(40*sin(2*pi*((8.0e9*time + v(excess))/32 + {phase0}))))
blog clk_log vss v = {vdd}*0.5*(1 + tanh(40*sin(2*pi*((8.0e9*time + v(excess))/128 + {phase0}/4))))

* outputs at 4 GHz, unloaded by the loop
bi i_p vss v = 2.0 + 0.15*tanh(4*sin(2*pi*(8.0e9*time + v(excess))/2))
bib i_n vss v = 2.0 - 0.15*tanh(4*sin(2*pi*(8.0e9*time + v(excess))/2))
bq q_p vss v = 2.0 + 0.15*tanh(4*cos(2*pi*(8.0e9*time + v(excess))/2))
bqb q_n vss v = 2.0 - 0.15*tanh(4*cos(2*pi*(8.0e9*time + v(excess))/2))
.ends
