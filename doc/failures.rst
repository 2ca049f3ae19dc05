Design failures
===============

Each entry is a failure met while building Suclor, with its cause and the fix we carry. Unless an
entry names another run, its figures come from that block's own bench at tt on the schematic.

Supervisor logic
----------------

Upper-case image path
   A ``sim_args`` path with capitals left d_cosim unconnected, and ngspice only warned of
   mismatched input counts and ran on with every logic output at 0. ngspice lowers the case of
   ``sim_args``. The loop bench now compiles the image into its run folder and names it by a
   relative, lower-case path, and the smoke run fails on that warning.

Reset from time 0
   With rst_n low from time 0 the outputs read 0 until the first clock edge, because ivlng sets
   the inputs before any process waits and Icarus sees no falling edge on rst_n. The loop bench
   holds rst_n low until both clocks have run.

Enum in a conditional
   Icarus rejected ``next = override ? ACQUIRE : SEARCH`` without a cast. It is written as if/else.

A double-edge case that tested a missing edge
   The first two-edges-in-one-cycle case merged its extra pulse into the next ref4 pulse, so a
   planted bug that accepted any edge count passed. The case now uses a notch and a pulse, so the
   synchroniser reads high, low, high, low.

Sizing sweeps
-------------

Vectors that start with a minus sign
   ``wrdata file -i(vc) -i(vb)`` wrote one column, because ngspice reads the list as one
   difference. The sweeps save ``i(vc)`` and negate in Python.

fT where beta is low
   Taking fT where the current gain is 10 fails once beta falls below 10 at high current. The
   sweep now reads the gain near min(10, beta/3) and removes the beta pole.

CML dividers
------------

Clock common mode against headroom
   A directly fed clock pair at a 1.85 V common mode sits about 0.5 V forward on its base-collector
   junction at vcc 2.375 V. The clock is AC-coupled through cap_cmim and rebiased at 0.56 vcc.

npn tails
   npn tails under clock pairs whose emitters sit near 0.5 V saturate. The tails are lv NMOS with
   0.1 V of rppd degeneration.

Overshoot with a large clock
   A wide tail (54 um at 0.5 um) turned the rectified clock at the clock-pair emitters into about
   15 percent tail ripple, and the latch's base-collector voltage reached 0.31 V with a 500 mV
   clock. The tails were cut to 18 um at 0.26 um and the load lowered to 296 Ohm.

I/Q skew from the second divider
   Without ``ckdummy`` on q4, I/Q at 4 GHz is 86.9 degrees at tt (``benches/div_tb.sp``,
   schematic), from div2g's clock input on i4 alone. With the dummy it is 89.8 degrees.

I/Q at 2 GHz
   The level shifter loads i2 and not q2, so the 2 GHz I/Q spacing is 84 to 87 degrees in
   ``benches/div_tb.sp``. No row holds it, and a copy of the shifter's input on q2 would mend it.
   It is open.

Oscillator
----------

Resistor lengths in metres
   The follower common mode came out at 0.86 V because the rppd lengths of the bias string had
   been written in metres, so every tap sat near vss. The lengths are in um now, and each resistor
   was checked with a DC run of the kit model.

Tank swing with real losses
   At 3.7 mA the tank swung only 0.27 V a side, because the coil's 350 Ohm fell to about 230 Ohm
   once the varactor bias and the bank switches loaded it. A tail capacitor (class C), an hv NMOS
   tail and larger varactor feed resistors brought the swing back.

Tail straight from ibias
   Mirrored from ibias alone, the swing spread from 0.17 to 0.65 V a side over the corners, because
   ibias follows 1/R(rsil) and the coil does not. The reference is degenerated in rsil and the tail
   in rppd, so the tail follows 1/R(rppd) (0.83 to 1.19 times typical).

npn tail mirror
   An npn mirror with the same degeneration still gave 0.69 times typical at slow, from base current
   and current-density mismatch. The mirror is an hv NMOS at equal finger density.

Slow followers
   At 0.47 mA the followers gave only 0.80 of the tank swing into about 50 fF. They run at 0.54 mA
   into rppd pull-downs.

Band 15 above 7.80 GHz at fast
   The bcs capacitors move every band up 4.5 percent, and band 15 at 0.30 V ran at 7.83 GHz. The
   bank unit grew from 27 to 35.5 fF and band 8 was trimmed again (fast f_low 7.70 GHz).

Swing across the bands
   The swing fell from 0.51 to 0.35 V a side from band 0 to band 15, since the coil's parallel
   resistance falls with frequency and low bands have more switches on. Code bit b3 adds a tail
   segment.

Reach at slow and fast
   With two varactor groups the lock band reached only 45 to 55 MHz at slow and fast. Three groups
   0.35 V apart with 200 fF couplings reach at least 62 MHz.

Varactor feed resistance
   A 1.15 kOhm feed cost 18 percent of the swing. It is 2.0 kOhm, which makes the gate time constant
   0.5 ns, but 83 percent of a Vctrl step passes at once and the frequency lag is 0.1 ns
   (``benches/vco_sweep.py step`` at tt, schematic).

Slow tail after a Vctrl step
   After a step, 3 to 4 percent of the response came back over about 25 ns, because the bias string
   restores the gate taps slowly. 8 pF on each tap brings it under 1 percent.

Frequency against the time step
   Trapezoidal phase error moves the frequency by about 1.8 MHz times (h / 1 ps) squared. There is
   no circuit fix. Band 8 is trimmed between the 1 ps and 2.5 ps results, and the loop bench keeps
   2.5 ps as its largest step.

Level shifter and output multiplexer
------------------------------------

Slow self-bias
   The level shifter's 100 kOhm self-bias resistor and coupling capacitor took about 10 ns to settle.
   It is 22 kOhm, with the corner near 75 MHz.

Shifter delay
   A 0.35 V swing gave the first inverter little overdrive and 220 ps of delay. A 0.6 V swing and a
   wider first inverter give 153 ps.

Shifter tail voltage
   With a 1.85 V input common mode at 125 C the tail NMOS would have seen about 1.4 V. A 0.25 V rsil
   drop in the emitters keeps it under 1.32 V.

Output multiplexer cost
   The first cut (a steered pre-mux and a buffer with separate tails) had 92 HBTs and took 3.6 ms a
   time step. Folding the mux into the output stage over a three-way current switch gives 76 HBTs
   and 2.4 ms a step.

4G duty cycle
   The park transistor leaked into one side with 0.12 V of margin, and the 4G duty cycle read 48
   percent at tt and 44 at slow. The follower drop now leaves 0.17 V.

First pulse after the gate opens
   The gate follower's 50 uA pull-down was too slow and the first pulse was 112 ps. It is 150 uA.
   The output R times C still makes the first pulse after a long low 6 to 10 ps short.

Output pair saturation
   Biased at 0.88 of vcc, not 0.92, the output pairs keep Vbc under 0.3 V.

Control edges above vcc
   Mode and gate edges coupled through the hv NMOS drain and lifted the translated level above vcc.
   37 fF on each translated node holds it.

Output multiplexer at slow
   The first I pulse after the gate opens in 4G mode is 36.5 percent of its period at slow, and the
   swing is 281 mV (``benches/outmux_run.py`` at slow, schematic), from the output R times C with
   rsil 1.49 times typical. It is open and listed under the glitch row.

Dividers, PFD and lock detector
-------------------------------

Reset pulse too wide
   The first PFD gave 330 to 360 ps up and dn pulses and 200 to 270 ps from ref to up, and the lock
   flags were set in lock. Gates in this kit measure 80 ps FO4, so buffered outputs and a wide reset
   gate with two or three inverters were too slow. An unbuffered two-input output NOR, reset straight
   from the input latches through the lockout latch, gives 156 ps at tt.

Pulses short of full swing
   An interim PFD took its reset ahead of a slow three-input output NOR, and its pulses peaked at
   0.87 to 0.95 V. The stronger two-input NOR reaches 92 percent of vdd in every corner.

Lopsided lock window
   A late ref gave a pulse 22 ps longer than a late fb, from the order of a single reset pull-up
   stack. The stack is mirrored.

Kit delay cell too short, long-channel tap too slow cold
   sg13g2_dlygate4sd3_1 gave only 341 ps at tt, and a 0.63 um long-channel tap closed the window to
   30 to 60 ps at slow and cold because its delay follows temperature while the PFD's does not. The
   400 ps tap is a chain of eight short-channel inverters.

Feedback divider delay
   clk_2g to fb took 364 ps at tt against the 0.4 ns budget for divider, shifter and PFD. The output
   pull-up and the qb inverter were resized (299 ps). With the PFD's 141 ps the path is still 440 ps
   at tt and 613 ps at slow before the shifter, so the model must take the measured delays.

Start-up runt
   The TSPC stages start mid-rail at the operating point, and the first fb high pulse is 155 ps.
   Division is right from the second input edge. It is open and harmless in the loop, where the
   pump is enabled about 100 ns later.

Unequal PFD inputs
   The first PFD took ref from its pin and fb from the last TSPC stage of fbdiv. fb rose more
   slowly and carried more load, so fb to dn took 177 ps against 143 ps from ref to up, and the
   loop would settle with fb 33 ps early (``benches/pfd_run.py`` on the first-cut blocks, tt,
   schematic), 50 ps at slow and 19 ps at fast. Both inputs now pass through ``clkrx``.

Equal receivers
   Two equal inverters on each input still left the fb path 24 ps slower at tt (balance mode of
   ``pfd_run.py``, schematic). An inverter's delay grows with the edge time at its input, and fb
   rises in 63 ps at fast and 119 ps at slow while ref keeps its 40 ps, so no plain size offset
   holds at every corner. The fb receiver's first stage has a low threshold, which takes out the
   part that follows fb's edge, and a 2 kOhm rppd adds the steady rest. The static offset is -1.3
   to +1.0 ps at tt, slow and fast.

Reference divider on the falling edge
   refdiv toggled on the falling reference edge, so ref4 reached the logic 0.20 ns before
   clk_fb's falling edge at 40 % duty and 0.58 ns after it at 60 % (``pfd_run.py`` on the
   first-cut blocks, tt, schematic), and each percent of duty moved it by 40 ps. refdiv is now
   clocked from the ref receiver's inverted middle node, so it divides on the rising edge, and
   ref4 changes 1.65 to 1.82 ns ahead of the sampling edge at both duties and every corner.

Lock window from a chain of inverters
   The first-cut tap sampled up only 73 ps past the end of a locked up pulse at tt and 27 ps at
   fast, setup counted (``pfd_run.py`` on the first-cut blocks, schematic). A locked pulse ended
   237 ps after ref at fast and 461 ps at slow, and a margin built from more inverters spreads the
   same way, so it cannot stay above 150 ps at fast while the flag threshold stays under 300 ps at
   slow. The tap now copies the PFD's reset path at half width, which follows the pulse end, and
   the margin itself is an rhigh and MIM delay, which spreads much less. The margin is 181 to 234
   ps and the flags set at 203 to 254 ps of phase error.

Sampler clock after the RC
   With a 0.8/0.6 um inverter squaring the RC edge, a 2 fF wire estimate on the sampler's clock
   moved the sample 30 ps at tt (``pfd_run.py``, schematic), because that inverter is only partly
   on while the slow edge crosses its threshold. It is 1.0/1.0 um now.

Kit flip-flops in the lock detector
   The two sg13g2_dfrbp_1 samplers held 68 of lockdet's 100 MOS devices, and every device costs
   about 15 us per Newton iteration in the whole loop. Each is now a TSPC flip-flop of 11 devices
   whose middle stage is precharged low, so it can glitch only when it takes a high. In lock it
   always takes a low, and the flags stay under 2.5 mV (``pfd_run.py``, tt, slow and fast,
   schematic). lockdet has 48 MOS devices.

Pump, filter and bias
---------------------

Mirror ratios
   A 40 um single-finger copy of an 8 um diode gave 7.7 times, not 5, because the current per um
   of the kit's lv MOS rises with finger width. Every mirror in the pump uses equal 2 um fingers.

Output resistance
   The sink current rose 15 to 35 percent from 0.3 to 0.9 V even at L = 2 um, since lv NMOS gm/gds
   is only 20 to 33. Both sides have static cascodes biased by a 0.17 V rsil drop.

Charge after each pulse
   With the lower gate switched behind a static cascode, 250 uA kept flowing for nanoseconds after
   a 150 ps pulse as the cascode drained its own source node. Kick capacitors on that node, driven
   from the opposite driver, cut it off at once. Switching the cascode gate as well never turned
   the cascode off, because its floating source followed the gate.

Slow gate switching
   The switches alone never brought the gates to full current inside 150 ps. Kick capacitors from
   the drivers carry most of the gate swing, and en gating moved into the input NAND so that kick
   overshoot no longer dumps charge into the bias lines.

Lost pulse at slow and a weak input
   A 150 ps pulse vanished in the chain at slow, and a kit buf_2 could not drive the inverter and
   pass-gate split (up reached 0.72 V). The NAND's series NMOS is stronger and a buffer stands before
   the split, so the pin load is about 20 fF.

Preset pull-in
   The preset took 130 ns to bring Vctrl within 15 mV and vpre dipped 120 mV. The transmission gate
   is about 200 Ohm, with 3.75 pF and a 6.5 kOhm pull-down on vpre. C1 itself still settles with the
   filter's R times C1, about 100 ns.

Filter resistor length
   9.9 kOhm of rsil computed from 7 Ohm/sq simulated as 9.74 kOhm at 25 C. The length (1450 um)
   was set from simulation.

Open in the pump
   With en low the pump leaks 19.4 nA at slow (125 C) against the plan's 1 nA, pulsed current runs
   up to 43 percent above DC at slow between 150 and 250 ps pulses, and the DC mismatch at slow is
   4.65 percent against 5 (``benches/cp_tb.sp``, schematic). The loop model must take Icp from the
   pulsed measurement.

Loop bench
----------

Behavioural oscillator operating point
   The behavioural oscillator integrates its excess phase on a capacitor. At the operating point a
   small offset of Vctrl from 0.60 V drove that node to an enormous voltage and the operating point
   failed. The integrator's current is now zero at time 0.

Whole-loop operating point
   Newton found no operating point of the whole transistor loop: gmin and source stepping failed
   and the kit's resistor and HBT models went to NaN. A power-up from 0 V ran, but the bias
   decoupling (iref 12 kOhm with 1.4 pF, the oscillator's 8 pF varactor taps) took hundreds of ns to
   charge. The bench now solves the bias block and the clock chain alone with Vctrl at the preset
   and the feedback divider left open (``benches/loop/fbdiv_open.sp``), which converges with
   nodesets on the bias pins, and starts the loop's transient from those node voltages.

Oscillator kick
   Holding the two tank nodes apart at time 0 stopped the first time step in the core pair, even at
   0.4 mV, because the tank holds the coil and the cap_cmim plates behind 55 mOhm. The bench now
   holds the core bases 4 mV apart instead and leaves device-inner nodes to the operating point.

Whole-loop run time
   The plan costed the whole loop at 4 to 5 CPU minutes per 100 ns. Once every block was biased and
   switching it cost 36 to 57 ms a time step at tt at about 500 steps a ns, and the first 400 ns lock
   run took 4549 CPU s with ``xtrtol=7``. Three changes bring it inside the bench's hour. d_cosim
   drops ngspice's trtol to 1 for the whole circuit, and ``.options xtrtol=7`` puts back the default
   (the steps then sit at the 2.5 ps limit, about 400 a ns). Every device costs about 15 us per
   Newton iteration. Leaving out lockdet's two kit flip-flops (68 MOS) cut a 6 ns slice of the loop
   by 14 percent, so they gave way to 11-device samplers. The logic's reset synchronisers and RESET's wait for the
   reference took the first 111 ns, so the bench's wrapper loads ACQUIRE at 16 ns.

Pump enable transient
   In a 150 ns run of the whole transistor loop at tt (``benches/loop.py --stop 150e-9``, schematic,
   by hand), the reference was aimed 178 ps ahead of fb when the pump was enabled at 111 ns. The
   PFD then gave 350 ps UP against 134 ps DN pulses, yet Vctrl fell from 0.605 V to 0.560 V over
   the next 27 ns before it turned up (0.585 V at 147 ns). The same dip showed in the behavioural
   closure, which then locked with a 3 ps static error. The pump sank current for tens of ns after
   en rose while its gated cascode nodes and their decoupling settled. The cascode gates now carry
   no decoupling of their own and the enable passes are wide, so they settle with the bias lines.
   In the lock run at tt with this pump (``benches/loop.py``, schematic) Vctrl rises with the first
   UP pulse after the enable. The only dip left is the preset switch's own charge, which takes
   Vctrl from 0.608 V to 0.575 V for about a nanosecond as the switch opens.

Mid-run aim of the reference
   The first loop bench stopped at 100 ns, read fb's phase and moved the reference by altering its
   pulse delay. The old waveform was low and the new one high at that instant, so the source stepped
   a full vdd in no time, and the behavioural closure stopped there with "Too many iterations
   without convergence". fb runs free until the pump is enabled, and nothing before that depends on
   the reference, so a first 16 ns run of the same deck now reads fb's phase and the reference is
   placed before the main run starts.

Aim half an edge out
   The first aimed runs came out 168 ps, not 200 ps, ahead of fb. A pulse source's delay marks the
   start of its edge, which crosses vdd/2 half an edge (25 ps) later. The aim now takes that off.

Behavioural fb against the receiver
   Over the last four reference cycles of equal runs at tt, the behavioural closure sits 23.3 ps
   from lock with fb late, where the transistor loop sits 4.0 ps from lock with fb early
   (``make loop-behavioural`` and the loop bench, schematic). The
   fb receiver's low threshold is set for the TSPC's 88 ps edge, and the behavioural fb's edge is
   another shape. The behavioural fb must pass through the real last TSPC stage and its loads
   before the settling runs stand in for the transistor loop at slow and fast.
