Suclor oscillator held at bias points of one cycle, for the noise current that each device drives into the tank
.include header.spice
*CELLS*
.include blocks/top/coil.sp
.include blocks/top/osc.sp

.param code=8 vctrl_dc=0.60
.param ibias_dc={vcc < 2.45 ? 67u : (vcc > 2.55 ? 145u : 100u)}

vcc vcc 0 {vcc}
vccl vccl 0 {vcc}
iib 0 ibias {ibias_dc}
vctl vctrl 0 {vctrl_dc}

vb0 b0s 0 {vdd*(code-2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vdd*floor(code/8)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

xosc out_p out_n vctrl b0 b1 b2 b3 ibias vcc 0 osc

cl_p out_p 0 30f
cl_n out_n 0 30f
xql1 lc_p out_p lt 0 npn13G2 Nx=2
xql2 lc_n out_n lt 0 npn13G2 Nx=2
rl1 vccl lc_p 400
rl2 vccl lc_n 400
il lt 0 1m

* The tank is held by ideal sources, which short it for noise, and the currents in them give the
* differential noise current, (i_p - i_n)/2, as the voltage on sense.
vtank_p xosc.tank_p 0 dc {vcc} ac 1
vtank_n xosc.tank_n 0 dc {vcc}
hsense_p sense sense_mid vtank_p 0.5
hsense_n sense_mid 0 vtank_n -0.5

* Bases and the tail node are held at their transient values through 1 MH, so the sources
* set the bias point and drop out of the noise analysis.
vhold_bp hold_bp 0 dc 0
vhold_bn hold_bn 0 dc 0
vhold_e hold_e 0 dc 0
lhold_bp hold_bp xosc.xvco.base_p 1e6
lhold_bn hold_bn xosc.xvco.base_n 1e6
vsense_e hold_e hold_e2 0
lhold_e hold_e2 xosc.xvco.emit 1e6

* For the tail's own noise the 1 MH is altered to 1 pH, which shorts the tail node, and the
* current in vsense_e gives the tail noise current on tail_sense.
htail tail_sense 0 vsense_e 1

* mean gate voltage of the six varactors, whose noise against vctrl moves the frequency by KVCO per volt
evar varmean 0 vol='(v(xosc.xvco.gate_pa)+v(xosc.xvco.gate_na)+v(xosc.xvco.gate_pb)+v(xosc.xvco.gate_nb)+v(xosc.xvco.gate_pc)+v(xosc.xvco.gate_nc))/6'

.control
*POINTS*
quit
.endc
.end
