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

Window results missed by the testbench
   The first search record read count_done on clk_log's falling edge and listed only two of five
   windows. count_done lasts from a clk_fb falling edge until the one after the sequencer drops
   its request, which can fall between two clk_log falling edges. The testbench now reads it on
   clk_log's rising edge, where the sequencer reads it.

Count judged on the half-cycle path
   The first search compared fb_count, a clk_fb register, with the target and with the LSB
   trial's count in the same clk_log cycle, which put two 10-bit compares on the 2 ns path from
   clk_fb's falling edge to clk_log's rising edge. The count is now captured on one clk_log edge
   and judged on the next, at one clk_log cycle a window (538 cycles for the search, 8.61 us,
   from 533).

End-band threshold set by the phase
   The cases 90 MHz beyond an end band read 5 to 6 counts short, so a threshold of 6 counts
   passed them. Cases at 2 and at 1 count short were added, and the capture stage then moved the
   reference phase so that a true count of 510.09 read 511 and the case flipped. The threshold
   cases now set the ref4 period so that the end band's count is an exact integer (514, 513, 510
   and 511), which the counter reads whatever the phase.

Slow-reference case after the LOCKED exit change
   The case that slows the reference by 3 % counted lock in its first cycles as a failure. With
   two out-of-window cycles needed to leave LOCKED, lock stays up for two cycles after the step.
   The case now waits for the drop to ACQUIRE and then checks that lock never returns.

Preset made combinational, then restored
   To close the preset on the clk_log edge that stops the pump after a time-out, preset became
   the OR of its clk_log request and the clk_fb register. The loop bench's ten-cycle runs force
   and release preset, and a released OR would show the clk_fb register, still high, for about
   2 ns. preset is a clk_fb register again, and on a time-out the pump is off for about 2 ns
   before the preset closes.

Retry cleared only by rst_n
   ACQUIRE's retry flag was set by the first time-out and cleared only by rst_n, so two drifts of
   the lock point past the pump's reach, hours apart, ended in a permanent FAIL although each
   new search would have recovered. The flag is now cleared once LOCKED has lasted 256 clk_log
   cycles, so cal_fail means two time-outs in a row. Clearing it on entry to LOCKED was not taken,
   because a railed loop that passes through lock would then retry for ever. To stay in window
   for 64 + 256 cycles a railed loop must sit within about 0.6 MHz of its reach.
   ``retune_twice`` in the logic bench and the retune checks of the Icarus testbench fail
   without the fix (cal_fail on the second move).

Missing reference edge slipped a whole cycle in the model
   With one reference edge removed, the loop model's PFD held DN until the next reference edge
   and then started a new DN pulse on the fb edge just after it, so the loop slipped a cycle.
   The phase error stayed near 4 ns for about 100 reference periods and lock dropped after every
   missing edge (1.56 us unlocked at tt, in ``missing_edge_in_locked`` with the reset pulse set
   to 1 fs, loop model). The transistor PFD ignores its inputs during its reset
   pulse, so that fb edge is lost and the loop keeps its cycle. The model now ignores both PFD
   inputs for 120 ps after each UP/DN pair (the short end of the PFD's budget). With that the
   transient peaks at 125 ps at tt and 114 ps at slow (loop model, corner parameters).

Queue in a format string
   Icarus 13 stops at run time on ``$sformatf("%p", queue)``. The testbench builds the string
   itself.

Missing reference edge in LOCKED
   A missing edge leaves DN high for a whole reference period, which drives Vctrl to the rail,
   and LOCKED kept lock and the gate up until two out-of-window cycles had passed and ran the
   pump until HOLD (Design reviews of Suclor, Review of the signed-off design, SR-4). The
   supervisor now drives pump_clip high in LOCKED, so the pump stops after the clip time of a
   lone pulse, and a ref4 gap with a flagged cycle closes lock and the gate and relocks with
   the clip kept on. In the logic bench at commit ef0cc9d (loop model, clip at the 300 ps aim)
   the gate falls 12.18 to 36.18 ns after the edge, I's time error while the gate is open stays
   at 37.1 to 37.2 ps and Vctrl's settled value moves 13.8 mV at all three corners, and every
   miss relocks in 1.02 µs without a search.

Gap judged only in its own cycle
   A ref4 gap comes 0 to 3 clk_fb cycles after the flag of the missing edge, and a five-cycle
   ref4 interval can leave every clk_log cycle with one edge. A rule that closed the gate only on
   an out-of-window cycle holding the gap itself therefore kept the gate open in 6 of the 16
   phases of the Icarus testbench's missing-edge case, because the cycle after the flag was in
   window. A gap in the cycle after a flagged one now closes the gate as well, and the testbench
   runner carries that rule as a planted bug that the case must catch.

Gap rule on the half-cycle path
   The first gap rule took in_window and the ref4 gap together in the sequencer's LOCKED branch,
   which lengthened in_window's 2 ns path from clk_fb's falling edge to clk_log and cut the setup
   slack at slow from 0.105 ns (flow bench on commit 4c0dc06) to 0.038 ns (commit 8f38ff9). The gap
   in an out-of-window cycle is now formed beside in_window on the clk_fb edge (gap_out), and the
   slack is 0.100 ns (commit ef0cc9d).

Temperature ramps ran out of the pump's window
   The logic bench's temperature cases hold band 8 with the target at the search's worst
   residual (52.3, 56.1 and 52.3 MHz at tt, slow and fast, from the corner files' bands) and move
   the oscillator through the vco bench's drift. With the drift of the first oscillator (22.1, 24.8
   and 24.1 MHz, clean-clone run of commit fda7c7b, schematic) they needed 74.4, 81.0 and 76.4 MHz
   against 75.0, 62.5 and 75.0 MHz inside the pump's window, and at slow and fast Vctrl left the
   window (logic bench at commit ef0cc9d, loop model). The four slow and fast cases were listed
   misses. With the taps on a vss string and the foot diode the drift is 6.0, 3.5 and 9.0 MHz, and
   the ramp now also moves vcc across its range (0.6, 1.0 and 1.6 MHz from the vco bench's
   pushing). The cases need 58.9, 60.6 and 62.8 MHz, every one passes, and Vctrl stays between
   0.349 and 0.851 V (vco and logic benches by signoff sim on commit 765c734 with the new corner
   files, loop model). No case is listed now.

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

I/Q at 2 GHz from a stand-in load
   The 84 to 87 degrees at 2 GHz came from the div bench's stand-in for ls, 30 fF and an npn pair
   with a 200 uA ideal tail on i2 next to 40 fF on every output (85.7, 84.4 and 86.8 degrees at tt,
   slow and fast). With the real ls on i2, its first TSPC stage as load and nothing on q2, the
   same bench reads 89.3, 89.0 and 89.5 degrees. The bench now carries the real ls, and lsdummy
   (ls's input pair, emitter resistor, loads and tail, the tail gate on ls's own bias diode) on
   q2, which gives 90.06, 90.09 and 90.04 degrees with the 40 fF stand-ins (``benches/div_tb.sp``,
   schematic). Copying ls's coupling cap, inverter and buffer gates onto the copy's a_p as well
   moved it by under 0.1 degree, so they are left out.

Unequal clock loads in the output multiplexer
   outmux hangs two latch clock pairs on i2 (ma, mb) and three on q2 (si, ga, gi), so with the
   real outmux in place of the 40 fF stand-ins q2 is the heavier side. In 2G mode the div bench
   reads 89.86, 89.71 and 89.92 degrees at tt, slow and fast without lsdummy, and 90.58, 90.75 and
   90.42 with it: the outmux asymmetry had been cancelling most of ls's load. A copy of
   clocks.sp with the lsdummy line, with the oscillator, outmux and an open feedback divider,
   agrees (89.85 to 90.56 at tt, 89.72 to 90.72 at slow, 89.93 to 90.46 at fast, 2G mode,
   schematic). A copy of outmux with a copy of gi's clock pair and tail on ki2 brings the bench
   to 90.15 degrees at tt and 90.16 at slow with lsdummy. It is open, since outmux is not
   changed for it yet.

Operating point with the output multiplexer
   With outmux in the div bench, Newton, gmin and source stepping went to NaN in the kit's HBT
   and resistor models at tt (4G mode with lsdummy), while the neighbouring cases converged.
   Nodesets on the bias pins and the latch outputs did not help. The bench now takes its
   operating point from a 2 ns transient from zero (``optran 0 0 0 5p 2n 0``), which converges
   in every case run, and the start-up figures, which only meant something from a DC point,
   were dropped. The no-clock runs still show that the chain starts by itself.

Bias stand-ins at the crossings
   The benches pick their ideal bias current from vcc (67, 100 or 145 uA), which is right at the
   three corners only. At slow and cold the bias block gives 103.5 uA, not 67, and at fast and hot
   91.1 uA (``benches/bias_tb.sp``, schematic). The crossing runs take each block's current from
   the bias bench at the same crossing.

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

Bank carries at the slow corner
   At slow the pump's 0.35 to 0.85 V window gave band 7 about 126 MHz of tuning, and the step
   from band 7 to band 8 was 100 MHz, so the two overlapped by 22 percent (vco bench, slow, -40
   and 125 C, schematic). Every carry step was 3 to 9 MHz larger than its neighbours, because
   b1 to b3 weighed 2.04, 4.11 and 8.24 times b0 in the tank. The bank is 10 percent smaller, b0
   is 3 percent and b1 1 percent larger than that, and the fixed capacitor was trimmed back to
   keep band 8 at 7.994 GHz at 0.60 V (tt, 25 C). The smallest overlap at slow is now 45 percent.

Operating point at fast and 125 C
   Bands 8 to 13 at fast and 125 C found no operating point with the bias block in the deck, and
   which bands failed moved with gmin and rshunt. The bench retries such a run with gmin 1e-10,
   1e-11, rshunt 1e12 and gmin 1e-9 in that order.

Taps that followed vcc
   Every varactor tap was a fixed share of vcc (0.68, 0.54 and 0.40), while Vctrl is referred to
   vss, so the lock band moved -105 to -121 MHz/V of vcc, and the taps' 3.7 MHz corner let ripple
   near the loop bandwidth reach the varactors whole. The taps now hang on a string to vss, fed by
   a cascoded copy of ibias. Between 2.375 and 2.625 V the bands that the search keeps move 0.7 to
   6.3 MHz/V (vco bench at both temperature ends, runs ``build/runs3/vco_*``, schematic), and 5 mV
   of ripple from 1 to 20 MHz gives at most -51.1 dBc at I, at 4.3 MHz at slow (model bench, runs
   ``build/signoff/model4_*``, transistors and model).

Tap current that follows ib_vco
   The copy in the oscillator is exact, but ib_vco itself rises about 11 % a volt of vcc, because
   the bias block's vcc outputs are mirrors without cascodes. nvar_a still moves 0.10 V/V, nvar_b
   0.07 and nvar_c 0.03 at tt, which takes about 16 MHz/V off the lock band, while the bases, the
   followers, the tail and the bank's bias add 13 to 20 MHz/V with the taps held (model bench). The
   DC pushing is the small difference of the two. Above a few MHz the couplers' 0.4 pF from the
   tank puts 5 % of vcc on each tap, and the direct part sets the spur. A cascoded tap current
   from the bias block would remove the taps' share, at the cost of a new pin on vco, osc and
   clocks.

Foot diode alone
   With an hv NMOS diode at the string's foot and the string all in rsil, band 8's drift at 0.60 V
   fell only from -22.2 to -14.4 MHz from -40 to 125 C (tt), because the current in the string
   times R(rsil) rose 5.5 % over the range and the taps moved only 36 to 72 mV. The bottom 0.175 V
   of the string is rppd, whose drop follows 1/R(rsil), so the taps move 0.11 to 0.15 V and band
   8 moves +3.5 MHz at tt, -1.4 at slow and +8.5 at fast (single runs at 0.60 V, schematic). The
   bands that the search keeps now drift 3.5 to 9.0 MHz (vco bench, runs ``build/runs3/vco_*``).

Slow band settling
   After the code stepped from 0111 to 1000, the frequency took about 115 ns to come within 1 MHz
   of its final value at slow and 125 C. The switch that turns on kicks its nodes by its gate
   charge, and they returned to nbank through 98 kOhm of rhigh. The feeds are 20 kOhm, and the
   slower step settles in 28 ns there, 15 to 46 ns over the corners (vco bench, runs
   ``build/runs3/vco_*``, schematic).

Reach at slow and 125 C
   With the taps on vss the bands that the search keeps at slow and 125 C reached 62.0 MHz up
   from 0.60 V against a residual of 62.3 MHz, a margin of -1.3 MHz with the supply term (vco
   bench, schematic). At 23.5 um instead of 21 the margin was 2.0 MHz. The varactors are 24.7 um
   wide, and the fixed capacitor was trimmed to keep band 8 at 8.001 GHz at 0.60 V at tt. The
   reach margin is now 3.9 MHz at slow and 125 C and 8.3 to 17.5 MHz elsewhere (vco bench, runs
   ``build/runs3/vco_*``, schematic).

Phase margin after the wider varactors
   The wider varactors raised KVCO, and with the old filter (7.43 kOhm, 15.4 pF) the phase margin
   fell to 50.5 degrees at slow and 51.2 at fast (model bench). KVCO at the lock point also moves
   with where the band lands: at slow band 5 locks at 0.77 V with 269 MHz/V, where the 23.5 um
   build had band 4 at 0.45 V with 292 MHz/V. The filter is 7.3 kOhm and 19.5 pF, with C2 kept.
   C1 is then 16 times the capacitance on vctrl, not 13, which widens the phase plateau. The loop
   gives 4.41 to 5.64 MHz and 53.3 to 57.4 degrees, with jitter of 299 to 610 fs (model bench,
   runs ``build/signoff/model4_*``, schematic blocks and model).

Stepped plateaus
   A run that steps Vctrl through the window reads up to 0.8 MHz under separate runs held at each
   voltage, which we put down to the bias string restoring the varactor taps over tens of ns. The
   drift is taken from runs held at 0.60 V at both ends.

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
   rsil 1.49 times typical. The glitch bench later found the same short pulses with the
   transistor dividers, and the retiming latches and output stage were changed (see "Glitch bench
   and output multiplexer").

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
   ps and the flags set at 203 to 254 ps of phase error. The RC failed at the crossings and has
   since been replaced by gates (see "Gate delays for the lock window").

Sampler clock after the RC
   With a 0.8/0.6 um inverter squaring the RC edge, a 2 fF wire estimate on the sampler's clock
   moved the sample 30 ps at tt (``pfd_run.py``, schematic), because that inverter is only partly
   on while the slow edge crosses its threshold. It was 1.0/1.0 um until the RC went.

Kit flip-flops in the lock detector
   The two sg13g2_dfrbp_1 samplers held 68 of lockdet's 100 MOS devices, and every device costs
   about 15 us per Newton iteration in the whole loop. Each is now a TSPC flip-flop of 11 devices
   whose middle stage is precharged low, so it can glitch only when it takes a high. In lock it
   always takes a low, and the flags stay under 2.5 mV (``pfd_run.py``, tt, slow and fast,
   schematic). lockdet then had 48 MOS devices.

Width balance read as charge balance
   The ``pfd`` bench finds its static offset where up and dn are equally wide. Equal widths stand
   for equal charge only when both sides of the pump start and stop together. The new pump's up
   current starts about 40 ps after dn's, and the bench's offset did not move (-1.3 ps at tt) while
   the charge crossed zero with fb 18.0 ps late. A receiver change that centres the charge shows up
   in the bench as an offset of -18 to -26 ps. The receivers are left as they were until the bench
   measures charge. The pump bench now reads the offset of zero net charge itself, and the balance
   is made inside the pump, see "Charge balance by the mid kicks".

Weaker ref output stage
   Taking ``xref2p`` from 3.0 to 2.0 um to move the offset made things worse, with the charge zero
   at +21.1 ps instead of +18.0 and the width zero at +2.1 ps (balance cycles with the pump
   current, tt). A slower ref path needs fb later still. Up needs the head start, so the fb path
   must be the slower one and the fix is in the fb receiver's first stage and ``xfbr``.

Threshold against a fixed delay
   Narrowing ``xfb1n`` from 1.0 to 0.65 um alone moved the charge zero by 19.3 ps at tt, 31.2 ps at
   slow and 13.5 ps at fast, because the part of the delay that follows fb's edge comes back.
   The pump's share also grows at slow, so the threshold is the right knob, but it overshot there
   (-4.5 ps). A shorter ``xfbr`` (3.65 to 3.0 um) then moved every corner by about 2 to 3 ps.

Pulses shorter than the pump's turn-on
   Locked pulses of 160 ps ended before either side of the pump had settled, so a 15 ps nudge
   about lock added 1.25 (up) and 1.32 (dn) times Icp per second of offset against 0.98 and 1.10
   for a 200 ps step (the pump bench's gains about lock with the pump held at 0.60 V, tt,
   schematic). The slower side's current comes within 3 % of its level 393, 532 and 315 ps after
   its pin rises at tt, slow and fast. Two inverters with an rhigh and MIM delay between them now stand between
   rst and the reset inputs of u3 and d3, so a locked pulse lasts 462, 602 and 340 ps and the two
   gains agree within 7 % (pump bench, tt, slow and fast, schematic). Both taps of lockdet copy
   the new stages.

Reset delay from a loaded inverter
   The first reset delay loaded the first inverter with a MIM alone and gave 481, 740 and 327 ps
   at tt, slow and fast (pump bench, schematic). The width grew 1.5 times from tt to slow where
   the pump's turn-on grows 1.36 times, and at fast it fell short of up's 373 ps turn-on. With an
   rhigh and MIM between the inverters the width spreads about as the turn-on does.

Reset kicking the later edge
   rst's rise couples back into the last edge's u1 or d1 through the stack device next to rst
   while up or dn is still rising. The later output rose 1 to 2 ps slower within 30 ps of lock and
   3 to 4 ps slower beyond, so the width difference grew 7 % faster than the offset near lock
   against 2 % for a 200 ps step (scratch runs of the pump deck, tt, schematic). ``xrp4`` and
   ``xrp8`` are 0.8 um now. At 1.25 um the two figures were 4 and 1 %.

Gate delays for the lock window
   The rhigh and MIM delay held the lock window only at tt, slow and fast (see "Lock detector
   window at the crossings"), so it is now made of gates. The window must lie between the 150 ps
   of lockdet_margin and the 300 ps of lockdet_flag, a factor of 2. The flag is also set by a
   single late edge, which resets the PFD 7 to 20 ps sooner than the two edges of a locked cycle,
   where the margin is read (offsets of 0 and 250 ps on a deck with fb from one TSPC stage,
   schematic). We compared gates in fan-out-of-two chains at the seven conditions (by hand,
   schematic). An lv inverter is 1.95 times slower at slow than at fast, and the falling delay of
   a three-high stack of 0.8 to 1.5 um NMOS only 1.8 times. The rising delay of a 0.3 to 0.5 um
   long PMOS is only 1.30 to 1.41 times longer at slow_cold than at fast, although it grows when
   hot, and a thick-oxide NMOS inverter's falling delay is 2.75 to 2.85 times longer at slow. So
   the sample now follows the replica through a stack into a MOS capacitor, a long PMOS and an
   inverter, and up and dn reach the samplers through an inverter and a thick-oxide NMOS, whose
   delay counts against the window. The margin is 185 to 239 ps and a flag needs 201 to 264 ps
   (``benches/pfd_run.py`` at tt, slow and fast), and 203 to 242 ps and 219 to 269 ps at the
   crossings (``benches/crossings.py``), both schematic, on the PFD as it was before its reset
   delay. lockdet then had 70 MOS devices.

Replica of the reset delay
   The gate-timed window was set on the PFD before its reset delay went in. With the delay, each
   tap copied it with half-width inverters into the PFD's own rhigh and MIM, so the replica's
   first stage was slower than the PFD's, most at slow, and a flag needed 313 ps there against
   300 (``benches/pfd_run.py``, schematic). The replica's RC now has twice the rhigh and half the
   MIM, so each time constant is the PFD's. That left the window low (164 ps of margin at fast),
   and a dummy for the half of d3 that the copy leaves out moved slow back to 286 ps, so the
   dummy is out and the window's MOS capacitor is 2.1 um long instead of 1.96. The margin is now
   204.8, 232 and 179.3 ps and a flag needs 223.9, 261 and 195 ps at tt, slow and fast, and 189
   to 234 ps and 207 to 259 ps at the four crossings (``benches/crossings.py --benches bias pfd``,
   schematic). lockdet has 78 MOS devices.

Partial flags from a shared stack node
   In the first gate-timed samplers, stage 2 kept the old order, with late_x's PMOS at the supply.
   late_s2 charged during every locked pulse and shared that charge onto late_y at the next
   sample, so late_y sat at 0.35 V in lock (tt), and a sample near the threshold left late at a
   level between the rails for the whole cycle. At slow the cycle at 209.4 ps peaked at 7.6
   percent of vdd and the one at 212.4 ps read 51 percent, and the bench's scan found the late
   flag clear at 189.4 ps and set at 218.8 ps (the bench's offsets mode on a deck with fb from a
   single TSPC stage, by hand, schematic). The clock PMOS now sits at the supply. late_y stays
   within 0.11 V of ground in lock (slow_cold), and at slow a scan of the same deck in 0.25 ps
   steps goes from 0.6 percent of vdd at 247.9 ps to set at 248.1 ps. The flags peak at 0.7 to
   0.8 mV in lock at tt, slow and fast, down from 1.6 to 2.5 mV.

Keeper that held the flag
   A weak NMOS keeper on late_b, gated by late, was tried to snap partial samples to a rail. At
   slow_cold both flags stayed set in lock: the p latch's pull-up, two 0.5 um PMOS in series with
   late_y at 0.11 V, held late_b at 0.54 V against a 0.15/0.5 um keeper, under the output
   inverter's threshold (the p latch and keeper alone, by hand, schematic). After the stage 2 fix
   the flip-flop decides within 0.25 ps without a keeper, so it has none.

Load capacitor in the next gate
   Using ref_6's NMOS (2.0/2.1 um) as ref_5's load instead of a separate MOS capacitor saves a
   device, but that NMOS fights the PMOS all through ref_5's slow fall. ref_5 to ref_6 took 300 ps
   at tt, 437 ps at slow and 226 ps at fast, a spread of 1.94, and the sample to the sampler's
   data edge moved from 243 to 331 ps (zero offset on the deck with fb from one TSPC stage,
   schematic). The capacitor is separate.

Short PMOS in the second stage
   With a 0.45/0.13 um PMOS driving ref_6, and the capacitor resized for the same window at tt,
   the margin fell to 173.7 ps at fast while a flag needed 272.2 ps at slow_cold, against 185.4 and
   263.2 ps with the 1.5/0.45 um PMOS (the bench's offsets mode on the deck with fb from one TSPC
   stage, schematic). Both limits are cold, and the long PMOS spreads least between them.

Coarse cycle among the partial flags
   At ff_wcs the early flag's coarse cycle at 220.9 ps peaked at 38 percent of vdd without
   setting, the fine scan started just above it, and the nearest clean cycle was the coarse one at
   190.6 ps, so the margin came out at 178.5 ps instead of about 204 ps (``benches/crossings.py``,
   schematic). When the coarse cycle under the threshold is not clean, pfd_run.py's fine scan now
   starts a coarse step lower, and the margin there is 203.4 ps.

Time step collapse at a clock breakpoint
   pfd_run.py's duty run at tt stopped with "Timestep too small" at 65.28 ns, where a falling edge
   of the 2 GHz clock source ends, while up and dn rose. The same transient with the RC-timed
   lockdet stopped at 61.28 ns, so the deck was at fault and a small change of the offsets had
   moved it onto the fault. Gear integration and changes of gmin, rshunt, itl4, trtol and xmu did
   not help, and a maximum step of 2.5 or 2 ps did. pfd_run.py now runs such a transient once
   more with a 2.5 ps maximum step.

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

Pulsed gain of the first pump
   The kick capacitors stepped the switch gates by a fixed share of vdd while the bias that they
   should land on moved with temperature, so a 150 to 250 ps pulse at slow carried up to 1.43
   times its DC current (``benches/cp_tb.sp``, schematic). The kick drivers now swing between vdd
   and ``source_kick`` and between ``sink_kick`` and vss, two diode copies of the bias lines at
   100 uA each, and the kick capacitors are larger (24 and 12 um). With the PFD driving the pump,
   each side's extra charge per second of pulse over its DC current went from 1.32 and 1.01 to
   1.02 and 1.07 at tt, from 1.40 and 1.11 to 1.10 and 1.09 at slow, and from 1.15 and 1.06 to
   1.04 and 1.07 at fast (``benches/pump_fit.py``, schematic). The rails cost 200 uA from vdd. The
   small-signal gain that the loop sees is larger again, see "Small-signal gain of the PFD and
   pump" below.

Open in the pump
   With en low the pump leaks 19.4 nA at slow (125 C) against the plan's 1 nA, and the DC
   mismatch at slow is 4.65 percent against 5 (``benches/cp_tb.sp``, schematic). Up's current
   starts about 40 ps after dn's, so up and dn carry equal charge with fb 18.0, 26.8 and 11.9 ps
   late at tt, slow and fast, while the pfd bench, which balances the pulse widths, reads -1.3,
   +0.5 and +1.0 ps (balance cycles of ``benches/pfd_tb.sp`` with the pump's output current, out
   held at 0.60 V, schematic). An fb receiver that centres the charge (first stage NMOS 0.65 um,
   rppd 3.0 um) puts the charge zero at +0.9, -1.5 and +0.4 ps and keeps the lock detector and
   ref4 rows, but it goes in only together with a pfd bench that balances charge. The charge is
   now balanced inside the pump instead, see "Charge balance by the mid kicks".

Kick rail drive
   The first rail-referenced drivers pulled the source kick down through an NMOS whose source sat
   on ``source_kick`` near 0.65 V, so it had about 0.55 V of gate drive. The gate reached the bias
   about 200 ps late and the pass gate finished the swing from ``source_bias``, which rose 40 mV
   during each pulse. Pulsed gain fell to 0.56 at tt (a scratch bench of ideal 150 and 250 ps pulse
trains, schematic). A PMOS in its own well tied to ``up_kick``
   is now the main pull-down, and ``up_inv`` has a stronger NMOS to drive it.

Kick ratio
   A rail at exactly the bias still left the gate 30 to 60 mV short at tt (the same scratch bench), because the kick capacitor
   passes a little less than the whole step and the gate node, with the kick capacitor on it,
   then takes that charge from the soft bias line. Each rail diode is narrower or longer than a
   true copy, so that the rail sits beyond the bias by about the share that the capacitor loses.

Up charge behind dn
   Without the old overshoot the up current starts about 40 ps after dn's, because the source
   device must first recharge ``source_mid``. Locked pulses then carried 22 fC less up than dn
   charge at tt, 38 ps of static offset (pump_fit, tt). A lower ``source_kick`` rail (a 0.16 um diode)
   balanced them to 4.5 ps but put the up gain back at 1.20 at tt and 1.25 at slow (pump_fit). A smaller
   source mid kick (3 um) balanced them to 12 ps with gains near 1.1, but its long up tail raised
   the reference spur from -74 to -54 dBc (pump bench, tt). The sink mid kick became the larger (9 um), which cuts
   dn's tail, and the source mid kick stayed at 6.5 um. Both were sized again for the longer
   locked pulses, see "Charge balance by the mid kicks".

Dn held from the operating point
   fb sits high at the operating point, so the PFD raised dn within 0.1 ns and held it until the
   first reference edge. Into the filter that would have pumped picocoulombs before the first
   measured cycle. The reference in the pump decks now starts high and falls at 0.5 ns, and the
   warm-up cycles begin at fb's edge near 5 ns.

Gain against the other pulse
   A phase error of 100 ps lengthens one pulse by about 86 ps and shortens the other by about
   26 ps (pump_fit, tt). Reading the extra charge against one pulse's own change alone put the up
   gain of the old pump at 1.64 instead of 1.32. The fit now solves the three cycles for both sides
   together, and reports the charge per second of phase error apart (``phase_gain_up`` and
   ``phase_gain_dn``, 1.1 to 1.3), which is what the loop sees.

Pumped bias lines
   With the PFD driving it, a long up pulse settled at 86 % and a long dn pulse at 92 % of the DC
   current (pump bench, tt, schematic). At turn-off the 8 um and 4 um off switches pulled each
   gate toward its rail while the pass switches were still on, so every pulse pushed about 18 fC
   into ``source_bias`` and drew 30 fC from ``sink_bias`` (trains of ideal pulses in a scratch
   bench, tt), and the lines stayed several mV off between pulses. The off switches are 1 um now,
   since the kicks carry the swing, and a long pulse settles at 96 to 99 % of DC at tt, slow and
   fast (pump bench, schematic).

Charge balance by the mid kicks
   With the longer locked pulses up carried more charge than dn, and the charge balanced with fb
   9 ps early at tt (the pump bench's gains about lock, pump held at 0.60 V, schematic). Each um
   on the source mid kick moves that offset about 10 ps toward a later fb and each um off the
   sink's about 5 ps. The sink's went from 9 to 7 um, which also cut dn's overshoot at turn-on from
   5 to 1 % and its turn-on from 440 to 300 ps at tt, and the source's from 6.5 to 6.8 um. The
   offset of zero net charge is +2.8, -0.3 and -3.6 ps at tt, slow and fast (pump bench,
   schematic).

Alternate reference cycles
   refdiv's first stage loads ``ref_b`` differently on alternate cycles, which moves ``ref_rx`` by
   about 1.7 ps (pump deck, tt, schematic). Against locked cycles of the other parity a 15 ps
   nudge read about 11 % high on one side and low on the other, so the gains about lock keep
   every measured cycle and its locked references at one parity.

Warm-up of the bias lines
   From the operating point the kick rails and bias lines take about six cycles to reach their
   pulsed level, and the locked charge moves by 5 fC meanwhile. With one warm-up cycle dn's
   small-signal gain read 1.21, and 1.06 with four (the pump bench's gains about lock, tt,
   schematic, 442 ps pulses). The gains run now warms up for six cycles.

Filter for a gain of one
   With the reset delay the PFD and pump's gain about lock came down to 1.00, 1.05 and 1.02 times
   Icp (see "Small-signal gain of the PFD and pump"), and the filter sized for 1.38 to 1.45 gave
   3.47, 3.66 and 4.02 MHz with 54.1, 54.8 and 48.4 degrees at tt, slow and fast (model bench,
   schematic). R went from 5.45 to 7.43 kOhm, C1 from 20.3 to 15.4 pF and the drawn C2 from 1.02 to
   0.63 pF, which gives 4.50, 4.73 and 5.12 MHz with 55.1, 51.1 and 51.1 degrees. R times C1 stays
   near 115 ns, and the preset brings Vctrl within 15 mV in 11 and 22 ns from either rail, against
   43 and 42 ns before (``benches/cp_preset_tb.sp``, tt, schematic).

   The plan's 5.7 MHz with 52 degrees at the worst corner is out of reach while C2 stays near a
   thirteenth of C1. R times C1 runs from 0.61 times its tt value at fast to 1.60 times at slow,
   while the loop gain at the unity-gain frequency hardly moves, because Icp follows 1/R. The
   filter's phase lead therefore peaks at a different frequency at each corner, and the sampling
   delay and the loop delay take another 6 to 8 degrees near 5.7 MHz. Scaled from the fitted
   values at each corner, with C2 at C1/13.2 at tt, the model finds at best 49.1 degrees at
   5.6 MHz (tt) and 51.2 degrees at 4.5 MHz. With these values ``benches/cp_tb.sp`` counts C2 at
   C1/14.2 (C1/14.0 before), where the model bench's fit of vctrl's impedance, which sees the
   varactors at the lock point, gives C1/13.2 at tt and C1/12.1 and C1/11.8 at slow and fast. At
   C1/13 by cp_tb's count the model finds no more than 50.1 degrees at any bandwidth, so the
   filter keeps the model bench's ratio.

Clip cut long after the timer
   The first clip (a 2 by 4 um MOS timer, a 0.5 um sense inverter and a NOR into the input NANDs)
   took pulse_en low 0.85 and 1.16 ns after a lone pin rose at tt and slow, and the pump stopped
   another 0.2 to 0.3 ns later, because the timer's slow fall crossed a weak inverter that drove
   the NOR's wide gates (a scratch deck of the pump alone with 1 kOhm drives, schematic). The sense
   inverter now has a 4 um PMOS and a 0.3 um NMOS, the NOR a 6 um pull-down, and the timer is
   2 by 0.6 um. A feedback device from the sense back onto the timer did not sharpen the cut and
   loaded the PFD's outputs, so it was taken out again.

Clip against the small-signal gain
   With the clip's stacks gated by the PFD's outputs and pulse_en held by a 2 um and a 1.5 um PMOS
   in series, the small-signal gain at slow rose from 1.050 to 1.075 times Icp while the pulsed
   gain held, and pump_gain_match went from 1.080 to 1.101 against its 1.10 row (pump bench, slow,
   schematic). pump_gain_match read 1.089 with the same stacks off the pins, and 1.097 with only
   pulse_en firmer (gains runs of the pump deck, slow, schematic). The stacks now hang on up_e and dn_e, the
   pins carry only the precharge (0.6 um of gate each), and pulse_en is held by 4 um PMOS. The row
   reads 1.087 at slow (pump bench, schematic).

Clip decision ahead of the flag threshold
   Cutting the pump through the input NANDs takes the sense, the NOR and the pump's own turn-off
   path, some 0.25 to 0.45 ns after the timer trips, so a lone pulse carries more charge than its
   decision time suggests. The first timer (2 by 0.6 um) was sized from the slip formula for the
   missing_edge_slip row at slow, and it cut pairs whose lone part passed 150 to 200 ps at tt and
   100 to 150 ps at fast (pairs from 1 kOhm drives in a scratch deck, schematic), below lockdet's
   flag threshold there (223.9 and 195.0 ps), so that cycles still read in window could be
   clipped. The holdover bench then showed 22.4 and 24.5 ps of slip at tt and slow, far inside the
   62.5 ps row, because the loop starts to correct at the next reference edge. The timer is now
   2 by 1.4 um, which cuts pairs past 200 to 225 ps at fast, 250 to 275 ps at tt and 350 to 375 ps
   at slow. With it the holdover bench reads 31.9, 36.6 and 21.2 ps of slip and 12.2, 7.2 and
   16.6 mV of holdover drift at tt, slow and fast (schematic).

Charge offset at slow after the oscillator change
   With the new oscillator the slow corner locks at Vctrl = 0.7665 V. There the pump's DC up
   current was 2.9 % under dn's, because behind their cascodes the sink rises about 30 uA/V and
   the source falls about 10 uA/V, and with locked pulses near 600 ps charge_offset read 17.19 ps
   against its 10 ps row (pump bench, slow, schematic, before the replica). The lock voltage
   depends on the band that the search keeps and can sit anywhere from about 0.45 to 0.75 V, so a
   fix at one voltage would not do. A better sink alone was not enough either, since the source's
   own slope moves the ratio by about 1 % over that range, which is about 5 ps at slow.

   A replica of the source and sink at 1/5 now has its node held at out by two small OTAs, which
   steer current into ``source_bias`` until the replica's source and sink currents are equal. Over
   0.45 to 0.75 V the DC up/dn ratio is now 0.9993 to 1.0009 at tt, slow and fast, against 0.974 to
   1.016 before (DC sweeps of the pump deck, schematic). The first trim loop had 2 pF on the
   replica node and took about 50 ns to settle. The pulses lift ``source_bias`` by about 7 mV at
   slow and the trim pulled it back during the gains run, so the locked charge drifted and up's
   small-signal gain read 0.86 (the pump bench's first gains run at slow, schematic). With 0.5 pF
   the trim settles within the six warm-up cycles. charge_offset now reads 2.78, -3.83 and -5.23 ps
   at slow, tt and fast, pump_gain_match 1.038, 1.031 and 1.033, and ref_spur -57.93, -58.48 and
   -58.16 dBc (pump bench at each corner, schematic). The replica and the OTAs add about 140 uA
   from vdd at tt. The OTAs' noise reaches ``source_bias`` above the trim loop's bandwidth, and
   the small-signal gain about lock fell to 1.008, 1.022 and 1.029 times Icp. The model bench's
   jitter went from 432, 610 and 299 fs to 505, 696 and 351 fs at tt, slow and fast, with the pump
   giving 472 fs at tt, and ugb from 4.77, 4.41 and 5.64 MHz to 4.73, 4.23 and 5.58 MHz (model
   bench by signoff sim before and after the replica, schematic blocks and model).

   The pulses themselves still move the offset with the voltage. The pump bench's gains run,
   repeated with the pump held at 0.45 and 0.75 V, reads -3.75 and 3.17 ps at slow, -6.64 and
   -0.36 ps at tt and -5.64 and -0.09 ps at fast (schematic).

Clipped operating point with clip low
   The first fix for a clip that fell before the PFD's reset held the timer up through a keeper
   gated by ``clip_fired``, so that a fired timer stays low when clip falls. That made the fired
   state a second DC solution with clip low, and at fast the operating point came out with the
   timer at 0.53 V and the pump off while up was held high, so the DC sweep read no current. A
   bleed of three 0.15 by 20 um PMOS now leaves the running state as the only DC solution. With its
   gates on ``source_bias`` it tied the keeper to the trim loop, and the pump's DC deck found no
   operating point at tt and 0.75 V with dn on. On ``source_kick`` every corner converges from 0.30
   to 0.90 V. The keeper and the bleed first hung between the clip switch and the timer, where
   their channels loaded the timer and the clip at slow came 42 ps later (915.5 against 873.6 ps
   for up, pump bench, slow, schematic). They now sit on the supply side of the switch, and the
   clip at slow reads 885.5 and 818.4 ps for up and dn against 873.6 and 806.6 ps before (pump
   bench, slow, schematic). A side that has fired goes 0.6, 1.1 and 1.8 us after clip falls at
   fast, tt and slow if up and dn never both fall (scratch deck of the pump alone, schematic). The
   holdover bench at slow reads 33.91 ps of slip and 11.85 mV of holdover drift (schematic).

Loop bench
----------

Model on another band
   The loop bench's runs take the band nearest 8.0 GHz in the loop's own deck, while the model's
   parameters took the band nearest 8.0 GHz of the oscillator alone. At slow the runs held band 4,
   locked at 0.43 V with 303 MHz/V, and the model band 5 at 0.77 V with 269 MHz/V, so model_match
   compared two different loops and read 18.94 % and model_gain_check 12.02 % (loop bench by
   signoff sim, slow, schematic). The model's parameters are now measured on the runs' band, and
   the same bench reads 17.23 % and 8.74 %.

Lock run at tt after the replica trim
   With the re-sized filter (R C1 142 ns) and the replica-trimmed pump, whose gain about lock is
   1.008 times Icp at tt, the whole transistor loop at tt held 56.4 ps over the
   last 32 cycles of its run, 230 ns after the enable, against the 50 ps of lock_typical. The
   error was still in the step's slow tail, -41 ps on average over those cycles and -27 ps over the
   last four (clean-clone run of commit cd2a234, schematic). The behavioural settling run at tt,
   500 ns long, held 13.3 ps. The lock run is 90 ns longer now and the loop bench's time-out is
   90 minutes. In the clean-clone run of commit c797dc7 the longer lock run passed the 50 minutes
   that the bench gave its ngspice run, on a machine that also ran two single benches, and gave
   no figure. That limit is 80 minutes now, which has not yet been through a clean-clone run.

Settling run at slow after the filter change
   With R C1 at 142 ns (1.6 times that at slow) the settling run at slow, which starts 49 MHz
   from its band at the preset, still carried the pull-in's tail at 500 ns and held 54.5 ps over
   its last 32 cycles against the 50 ps of lock_corners (clean-clone run of commit 765c734,
   behavioural oscillator and dividers). At 800 ns it holds 14.6 ps (loop bench by signoff sim,
   slow). The first fix ran every corner to 800 ns, and in the clean-clone run of commit ef0e21f,
   on a machine loaded with other runs, the loop bench at tt, whose substitute runs and model runs
   go one after the other beside the lock run, passed its 60 minutes and gave no figure. Only
   slow runs to 800 ns now.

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

Starting point away from band 8
   The starting operating point of the bias block and the clock chain failed at slow with band 5
   (gmin and source stepping failed, and the HBT's temperature function received NaN), while band 8
   at slow, band 12 at fast and band 8 at tt all solve in 2 to 6 CPU s. The starting point is now
   solved at band 8 at every corner. No DC current flows in the bank, so only its code lines
   differ between bands, and the .ic sets them to the run's band.

Bank nodes left out of the .ic
   A first fix left the bank's code lines and switch nodes to the transient's operating point,
   where the logic's outputs still read 0, so every switch started off. b3 then took about 4 ns to
   reach vdd and the oscillator ran 8.04 GHz instead of 8.007 GHz over the first 5 ns (whole loop,
   tt, schematic). The code lines now start at the band's levels.

Clock chain alone runs slow
   The bias block and the clock chain run alone from the starting point, with Vctrl from a source
   at 0.60 V, gave 7.971 GHz for band 8 at tt, and 7.978 GHz with the loop filter on Vctrl, while
   the whole loop runs at 7.999 GHz near 0.60 V (schematic). The cause was not found. The lock
   value of Vctrl is now taken from a 6.5 ns run of the ten-cycle deck itself.

Vctrl lifted at the oscillator's start
   With the preset switch open and the pump off, Vctrl rose from 0.625 to 0.638 V within 1 ns of
   the start while C1 stayed at 0.625 V, and then relaxed through R (whole loop, tt, schematic).
   The varactors' charge moves with the oscillator's amplitude. The ten-cycle runs start Vctrl under
   C1 by the lift that the calibration run measures, so that Vctrl settles where the oscillator
   runs at 8.0 GHz.

Second operating point in one run
   An ngspice run that printed the starting operating point and then ran a transient failed at
   slow in the transient's operating point (timestep too small), although the first one had
   converged. The transient now runs in its own deck from the printed node voltages.

Behavioural filter left to the operating point
   The behavioural settling run at slow held 199 ps over its last 32 cycles, with a 270 ps
   overshoot and a tail of some 100 ns (``benches/loop.py --corner slow``, behavioural). It had no
   .ic, and at its operating point the preset switch is still open, so Vctrl and C1 started at
   0.66 V. The preset then pulled Vctrl to 0.60 V, but C1 behind R stayed about 40 mV high when the
   pump came on, which is a frequency step on top of the phase step. The behavioural run now starts
   Vctrl and C1 at the preset from the corner's starting point, as the transistor run does, and
   held 21.4 ps at slow with the oscillator of the time.

Pump enable in the ten-cycle runs
   With the preset already open, Vctrl still fell 30 mV within 1.5 ns of pump_en rising and came
   back over some 30 ns, while C1 moved 2 mV (in-lock run at slow, schematic). The phase error
   stayed within 11.4 ps, but Vctrl's own move over the ten cycles reads 41 mV. correction_mv is
   therefore taken against the in-lock run from the same starting point, and C1's move is printed
   beside it.

Settling run too short at slow
   Once the oscillator's bands moved, the band nearest 8.0 GHz at slow was band 4, which runs
   47 MHz high at the 0.60 V preset in the loop. The behavioural settling run then held 92.4 ps
   over the last 32 cycles of its 262 ns, still pulling in (``benches/loop.py --corner slow``,
   behavioural). Run to 500 ns, the same loop settled under 50 ps 148 ns after the enable and held
   12.0 ps. The settling run now stops at 500 ns.

Logic loaded into LOCKED straight out of reset
   The first holdover runs loaded LOCKED into the logic as the ten-cycle runs do, 5 ns after the
   reference starts and with every register fresh out of reset. The fb domain's histories still
   held the cycles before the first ref4 edge, so the second clk_log edge in LOCKED judged a flagged
   cycle with a ref4 gap and left for ACQUIRE, before any edge went missing, and the gate never
   opened because the oe synchroniser left reset with the rest (``benches/holdover.py``, slow,
   schematic). The holdover bench's wrapper holds the window decision's inputs as in lock for two
   clk_log cycles while the histories fill, loads the oe synchroniser as enabled, and removes the
   edge, or stops the reference, only after that.

Logic bench and loop model
--------------------------

Railed case that never railed
   With the target 20 MHz past band 15 (1.3 counts of the 128-period window), the search read
   two counts short at the low end and raised cal_fail at 6.7 us, so the case passed without the
   loop ever entering ACQUIRE and the time-out it was written for never ran. The railed targets
   now sit 12 MHz (0.8 counts) past the end band, the varactor window is cut to leave the stated
   shortfall, and a railed case fails unless ACQUIRE was entered.

Residual limit a quarter of a count
   The worst-residual case took one count as f_ref/16/128 times N (3.9 MHz) and printed an
   allowed residual of 40.6 MHz at tt. ref4 is f_ref/4 and the window is 128 ref4 periods, so a
   count is f_ref/(4*128) times N, 15.6 MHz, and the limit is half a band step plus that
   (52.3 MHz at tt, 56.1 MHz at slow, loop model with the plan's values).

Charge test on a dead reference
   The first filter test stopped the reference after one edge, so DN stayed high and the pump
   railed Vctrl to 0 V before the check. The test now turns the pump off after the one pulse and
   checks that C1 and C2 share its charge.

A band check finer than the search
   The model bench's cold start at slow and fast kept bands 5 and 13 where the model's band table
   put bands 4 and 12 nearer to 8.0 GHz, by 7 and 13 MHz, and its own check marked the case
   failed while the bench still printed the lock time (clean-clone run of commit f74e422). One
   count of the search's 128-period window is 15.6 MHz, so the search can't tell such bands
   apart. The cases now accept any band within one count of the nearest, and the model bench
   prints no cold-start or relock time from a case that failed its checks.

Noise model
-----------

Kicks in eight bunches
   The first impulse-sensitivity run spaced its 48 kicks 12.618 nominal cycles apart. Against the
   simulated period of 124.94 ps that advanced each kick by almost exactly 5/8 of a cycle, so the
   kicks fell in eight phase groups (``osc_isf.sp``, tt, schematic). The spacing is now 12 + 1/48
   cycles, so the kicks walk through the cycle in order whatever the period.

Noise parts counted as devices
   ngspice prints each device's noise and then its parts (ic, ib, rb, thermal and so on) under
   names that extend the device's. The first summary kept the parts as devices too, which read the
   tank noise high and put the oscillator at -109.0 instead of -112.0 dBc/Hz at 1 MHz
   (``osc_frozen.sp``, tt, schematic, before the varactor term was added). The test on known names
   caught it, and a name that extends a kept name by an underscore is now dropped.

Root densities
   Without ``set sqrnoise`` ngspice prints noise spectra in V/sqrt(Hz) and its per-device summary
   the same way. Every noise deck sets it, so all densities are V²/Hz or A²/Hz.

Divider chain operating point
   The level shifter with the five TSPC stages of fbdiv behind it found no operating point (gmin
   and source stepping failed, and the HBT self-heating got NaN), while either part alone did.
   The chain run starts from ``uic`` and takes its edges after 10 ns.

A held node that a source drives
   Holding every node of the chain through 1 MH also held the node of the .noise input source,
   which closed a loop of sources and gave a singular matrix at the first bias point. Nodes that a
   voltage source drives are left out of the holds.

Pump flicker noise
   With both halves on, the pump's output noise current has its 1/f corner near 10 MHz
   (1.2e-17 A²/Hz at 1 kHz, 3e-22 A²/Hz white, ``cp_noise.sp``, tt, schematic), from the short
   switched source and sink. Gated by the 160 ps reset pulse it was already the largest source, 211
   of 286 fs at the I output (model estimate, tt, with the plan's loop values). With the locked
   pulses at 462, 603 and 342 ps and the filter for a gain of one it is 391 of 429 fs at tt, 568
   of 630 fs at slow and 257 of 295 fs at fast (model bench, schematic). It is open. Longer
   devices in the switched source and sink would lower it, at a cost in switching speed.

Oscillator phase noise short of its aim
   The oscillator comes out at -110.9 dBc/Hz at 1 MHz (model curve, -111.4 from its Leeson fit,
   tt, schematic) against an aim of -112, and at -106.6 at slow, where the tank swings 0.49 V
   against 0.71 V at tt (``benches/noise/phase_noise.py``, band 5, schematic). In the tank the pair's collector and base noise is 60
   percent of the white noise current over the cycle, and the varactor gates' own noise adds a
   direct frequency modulation that is about -118 dBc/Hz at 1 MHz. The loop suppresses it in band,
   so it gives only about 50 fs of jitter. It is open.

Crossings
---------

Output multiplexer base-collector bias
   outmux's largest forward Vbc is 0.305 to 0.326 V at the four crossings, against the 0.3 V
   that the CML blocks are held to (``benches/crossings.py``, schematic). It is not new there:
   ``benches/outmux_run.py`` gives 0.305 V at tt (xqmc_dp), 0.319 V at slow (xqqs_4) and 0.299 V at
   fast. With ss devices the worst is the select switch under an output pair during a mode
   change, and with ff devices the data pair of the 400 uA latches mc and sq at a gate change. The
   shortest pulse (46.1 to 47.9 percent) and the swing (at least 326 mV) hold. A lower latch swing
   or select level moves the glitch margins, so it is listed, not changed.

PFD pulse at fast and hot
   At fast_hot (ff, 1.14 V, 125 C) the locked up pulse peaks at 1.026 V, 90.0 percent of vdd, in
   the PFD bench's zero-offset cycle. With the pump's previous input stage as load it peaked at
   1.025 V, the bench found no 90 percent crossing for up's rise time, and it stopped. Open in
   the PFD.

Lock detector window at the crossings
   lockdet's margin was an rhigh and MIM delay whose spread stayed small at the corners only
   because rhigh's fall from 25 to 125 C cancelled its wcs sheet resistance. At slow_cold the
   sample came 365 ps after a locked pulse ended and no error up to 400 ps set a flag. At fast_hot
   the margin was 87 ps, under the 150 ps row. At ff_wcs a flag needed 338 ps (late) and 330 ps
   (early), over the 300 ps row. The delay is now made of gates (see "Gate delays for the lock
   window"), and at the crossings the margin is 203 to 242 ps and a flag needs 219 to 269 ps.

Pump at the crossings
   A 150 ps up pulse delivers 2.2 fC at slow_cold against 21.9 fC for dn, and an up and dn pair
   nets -20.1 fC (-29.7 fC at ss_bcs), which a locked loop would offset by about 37 ps (52 ps).
   The DC mismatch is 5.4 and 5.1 percent there, and the off leakage 89 nA at fast_hot
   (``benches/cp_tb.sp``, schematic). At tt, slow and fast the pair nets -10.6, -14.5 and
   -6.0 fC, so the crossings widen a miss that is already there. Open in the pump.

Crossing runs that stop on a missing flag
   pfd_run.py's worst() stops when no offset in the scan sets a flag, which threw away every other
   figure at slow_cold. crossings.py takes such a flag as inf, a miss, and keeps the rest.

Model bench
-----------

No operating point with the output multiplexer in
   The feedback chain deck (``benches/model/fbpath_tb.sp``: the top's clock chain without the
   oscillator, phase detection, pump and filter) found its operating point at tt, but at slow and
   fast Newton and every stepping fell into NaN in the kit's HBT and resistor models, and
   ``optran`` stopped with too small a time step. Without the multiplexer the same deck solves in
   about a second. ``benches/delays.py`` now solves the deck without the multiplexer first and gives
   every node of that point to the whole deck as a ``.nodeset``; held as ``.ic`` instead, the
   first time point failed at fast. The chain run then converges at tt, slow and fast.

Operating point tests that ignored ``.ic``
   An ``.op`` deck made to find the failing block gave misleading answers, because ``.ic`` only
   acts on a transient's operating point and the deck relies on ``.ic v(clk_2g)=0``. The tests
   were rerun as 10 ps transients.

Pump turn-on taken from an isolated pulse
   The first pump timing took the start of the charge of a lone dn pulse (ref 330 ps late). The
   pump's current was still rising 330 ps after fb_rx, and reached its plateau only about 450 ps
   after it (pfd deck, tt, schematic), so the fit refused it. In lock the pulses are about 160 ps
   long and never reach the plateau either, so an isolated pulse is the wrong case anyway. The
   bench now nudges fb 15 ps late and 15 ps early in two locked cycles and takes the centroid of
   the charge that the difference moves. At tt it lies 382 ps after fb_rx's edge.

Control window with one side open
   The window search asked each side of the pump to fall 5 % below its preset current at both
   ends of the sweep, but the source holds its current down to 0.05 V, so the first tt run of the
   model bench failed. Each end of the window is now set by the side that falls away there, and
   the search still fails when neither side does.

vctrl far from the lock point in the filter's AC run
   The AC deck first held vctrl through 1 GOhm, so the operating point was set by the leakage
   into vctrl: 0.87 V at slow and 0.82 V at fast instead of the lock point (0.45 and 0.50 V), and
   C2 read 1.21 and 0.86 pF. Through 10 MOhm vctrl still sat 0.17 V high at slow, about 17 nA of
   leakage. The deck now holds vctrl at the lock point that vco_fit gives through 100 kOhm, and
   the fit subtracts its 10 uS. C2 then reads 1.13 pF at slow and 0.95 pF at fast, and the phase
   margin at fast moved from 49.98 to 48.91 degrees (model bench, schematic).

Lumped filter fit at slow
   With vctrl at 0.45 V at slow the lumped filter fits vctrl's impedance to 7.5 % up to 30 MHz and
   9 % up to 100 MHz, and the fitted C2 moves from 1.16 to 1.06 pF between fits that stop at 10
   and at 100 MHz. The fit stops at 30 MHz, five times the unity-gain frequency, with a 10 %
   tolerance.

Small-signal gain of the PFD and pump
   The first model bench took each side's pulsed charge over DC charge as the pump's gain and
   gave 5.94, 6.04 and 6.69 MHz with 51.5, 44.1 and 48.9 degrees at tt, slow and fast (model
   bench, first cut of the filter). A nudge of fb by 15 ps either way about lock moved 1.38, 1.43
   and 1.45 times Icp per second of phase error, because a locked pulse of 160 ps ended while the
   pump's current still overshot, so the extra charge of a small error came at the high current.
   The model took that small-signal gain, and the filter was re-sized for it: R from 9.9 to 5.45
   kOhm, C1 from 10.1 to 20.7 pF and the drawn C2 from 0.34 to 1.02 pF, which gave 54.9, 51.4 and
   51.3 degrees at 4.52, 4.78 and 5.37 MHz (model bench, schematic blocks).

   That gain was the nudge's charge up to 1.5 ns after fb_rx, read in the pfd bench's deck, whose
   pump runs from an ideal bias current. With the reset delay it read 1.05, 1.16 and 1.04 there
   (model bench with the pfd deck's scan, schematic), while the whole cycle's charge that the same
   nudge adds, with the bias block and the pump held at the lock point, is 1.00, 1.05 and 1.02
   times Icp, against 0.98, 0.97 and 1.00 for up and 0.98, 1.00 and 0.98 for dn over a 200 ps
   step (gains run of ``benches/pump_fit.py``, tt, slow and fast, schematic). In that run the
   nudge's charge up to 1.5 ns after fb_rx is within 0.2 % of its whole-cycle charge, so with the
   longer pulses the window loses almost nothing, and the difference lies in the decks. The model
   now takes ``phase_gain`` (the slope of the whole cycle's charge from the early nudge to the late
   one), ``gain_up`` and ``gain_dn`` (the 200 ps step) from the gains run that the pump bench
   reads, and the filter was re-sized again, see "Filter for a gain of one".

Model against the transistors after a step
   With the small-signal gain the model's phase error after the loop bench's step differs from
   the transistor runs by 25.1, 28.3 and 17.0 percent of the step at tt, slow and fast (loop
   bench). A 200 ps step is answered first with the pulsed gain, 1.02 to 1.15 times Icp, and only
   near lock with the small-signal gain, so a linear model with one gain cannot follow both. The
   same comparison recomputed from that run's saved step responses and the model bench's
   parameters, with the gain alone changed, gives 14.8, 24.6 and 17.8 percent at tt, slow and
   fast with the pulsed gain (1.05, 1.09 and 1.06), and 17.8, 21.3 and 14.2 percent with 1.2
   (by hand, outside CI), so no single gain meets the row at slow, where the run also starts
   5743 ppm off frequency. The model needs the pump's charge against phase error over the whole
   step, not one slope. Those figures came before the reset delay (first attempt, clean-clone run
   of commit 1b6ad95: 24.15, 25.25 and 16.94 percent).

Model against the transistors with one gain
   Second attempt: the same linear model, with the PFD's reset delay, the pump whose gain about
   lock (1.00, 1.05 and 1.02 times Icp) and over a 200 ps step (0.97 to 1.00) now agree, and the
   filter re-sized for it. The model's phase error after the step differs from the transistor
   runs by 7.18, 14.33 and 7.77 percent of the step at tt, slow and fast, against 20 (loop bench
   by hand, schematic: tt with the ten-cycle runs of this revision, slow and fast on the tree of
   commit 7a278e2; the same three figures in the clean-clone run of commit 126dce2), so the row is
   met and the third attempt, the pump's charge against phase error in the time-domain loop, was
   not needed.

Charge per cycle in the ten-cycle runs
   ``model_gain_check`` holds the charge per reference cycle that the 50 ps offset adds, KVCO and
   the divider chain's delay from the two ten-cycle runs to the model's parameters. KVCO and the
   delay agree within 2.1 percent at tt, slow and fast (ten-cycle runs, schematic). The charge
   does not, and four ways of reading it were tried:

   * The filter's charge over the ten cycles from the pump's enable, when ``phase_gain`` counted a
     nudge's charge up to 1.5 ns after fb_rx: 23.2 percent short at slow.
   * The channel currents (``ids``) of the pump's two output cascodes: in the in-lock run at slow
     they netted -25 fC a cycle while C1 moved by -1.5 fC a cycle, since ``ids`` leaves out the
     currents of the devices' own capacitances.
   * A 0 V source between the pump and vctrl, in a copy of the top: it misses the part of each
     pulse's charge that is still on the pump's own output capacitance at the cycle's end. In the
     pump deck at slow a pulse into a lone 1.15 pF read 0.78 of the charge that it gives into the
     held output or into 100 pF, which puts that capacitance near 0.32 pF. In the loop it read
     0.67 of the model's gain in the first cycle after the step at slow.
   * The pump's bias lines and kick rails leave the levels that en low holds them at over its
     first pulses (the in-lock run's charge per cycle moved by 7 fC at slow and 33 fC at fast over
     the ten after pump_en), and with the offset from the enable the filter's charge read 0.833
     and 0.874 of the model's gain at slow and fast. The runs now lock for ten cycles with the pump
     on before the offset run's reference steps 50 ps earlier, as the pump bench warms up before
     its gains, which gives 0.868 and 0.910.

   The charge is now C1 v(mid) plus C2 v(vctrl) with the model's C1 and C2, read 1 ns before the
   first edge after the step and 1 ns before the eleventh. After the warm cycles it is 8.3, 13.2
   and 9.0 percent short of ``icp_a`` times ``phase_gain`` times the mean phase error at tt, slow
   and fast (ten-cycle runs and model bench at each corner, by hand, schematic; 8.3, 12.9 and 8.8
   in the clean-clone run of commit 126dce2), and the row is missed. The same runs do not show a gain that short in other ways. The phase error's fall over
   the ten cycles fits the model best with its own gain (rms difference 1.8 ps at 1.0 and 1.1
   times ``phase_gain``, 3.3 ps at 0.87, slow, by hand). vctrl's step after the first pulse,
   12.5 mV at slow, is the model's charge on 1.39 pF, where the model bench's C2 is 1.40 pF; vctrl
   then falls 2 mV within 0.5 ns, faster than R and C1 take it, which may be the varactors behind
   their feed taking charge that the model's lumped C2 holds at once. C1 is right: the four plates
   read 16.87 pF at slow in an AC run, against the model bench's 16.98 pF. The cause is not found,
   and the row stays on ``signoff/pending``.

   Two later checks, at slow and by hand (schematic), narrow it without closing it. A known
   11.0 fC pushed into vctrl in the in-lock run, 1.6 ns after a reference edge, reads 12.6, 11.9,
   11.2 and 10.5 fC from the filter's nodes with the model's C1 and C2 at 0.2, 0.5, 1.2 and 2.2 ns
   after it, before the pump answers: vctrl carries 1.22 pF at first and 1.69 pF after 2.2 ns,
   against the model's lumped 1.40 pF, so the nodes read a pulse's charge within about 5 percent
   at the quiet point but not exactly. The 0 V source's charge over the ten cycles, with 0.32 pF
   of the pump's own output capacitance times vctrl's move added, gives 0.87 and 0.92 of the
   model's gain at slow and fast, and 0.85 to 0.90 with that capacitance taken 0.2 to 0.45 pF, so
   the two readings agree that the pump gives the loop less charge for the same mean phase error
   than the pump deck gives into a held output. The pump deck into the filter instead of a held
   output reads 0.93 to 1.03 of the model's gain at steps of 30 to 200 ps when the same output
   capacitance is added, against 0.87 in the loop, which leaves part of the difference to the
   loop itself (the real fb edges, the shared supplies and bias, the oscillator on vctrl). A ``phase_gain`` measured with the pump driving
   the filter would follow the loop more closely and would move ugb, phase_margin and jitter; it
   is not made.

Flags read half way at fast
   The gains run finds each lock detector threshold by bisection in ngspice's control section,
   which read each flag 2.2 ns after fb, while the bench read it 1.8 ns after the later of ref and
   fb, as the pfd bench does. Near its threshold the early flag still sat half way then (0.64 and
   0.62 V of 1.26 V, gains run, fast, schematic), so the control section took a cycle as set that
   the bench read as clear, and the threshold was left somewhere in 50 ps. Both now read the flag
   at the same moment.

Bank code stepped in one run
   Stepping the bank code through all 16 bands in one run at 0.60 V read the bands up to 34 MHz
   high at tt and 48 MHz at slow after the carry into b3, and the error decayed over tens of ns
   (band deck with the code bits from PWL sources, 1.0 ns settle, schematic). The presets keep a
   run each, read over 1.9 to 3.5 ns.

Lag against the time step
   With 2.5 ps steps instead of 1 ps the lag runs read 57 ps of lag instead of 89 (tt,
   schematic), although both runs take the same steps. The lag runs keep 1 ps steps and stop
   6.5 ns after the step instead.

Layout of the 4.0 GHz divider
-----------------------------

Strips of the kit's npn13G2 read the wrong way up
   The first drawing put Via1 and Metal2 on the collector and base strips as the inner cell of
   npn13G2 lists them, and the deck found Via1 closer than 0.01 um to the Metal1 edge (V1.c,
   V1.c1). The kit's cell places that inner cell mirrored, so the collector strip is the narrow
   one at the top (1.85 um wide) and the base strip the wide one at the bottom. The cuts now sit
   on the strips as the flattened cell has them, with the Metal2 kept 0.26 um off the emitter
   pad, which is wide enough to need 0.24 um.

Cuts off the 5 nm grid
   Via and contact centres at half-grid positions gave several hundred offgrid errors. Every cut
   is now drawn on the 5 nm grid, and the ring contacts are rounded to 10 nm.

Notches between via pads
   A row of two cuts with a pad around each left 0.15 um notches in Metal1, Metal2 and Metal4
   where the pads stood proud of the resistor heads (M1.b, M2.b, M4.b). The via helper now draws
   one pad around the whole row.

Differential pairs side by side
   In the first clean drawing the mp and mn buses ran 0.5 um apart and kp and kn 0.3 um apart,
   and the extraction (``signoff extract``, capacitance only) put 17.0 fF on mp, 4.1 fF of it to
   mn, and 6.2 fF between kp and kn, which a differential swing counts twice. The buses now run
   1.5 um apart, the cross tracks at a 0.9 um pitch, a grounded shield runs between kp and kn, and
   the four centre verticals are spread so that no pair of opposite phases runs alongside. mp came
   to 13.2 fF and kp to kn to 1.7 fF.

Outer cross tracks with unequal neighbours
   Without shields the outer cross tracks saw the master's bases on one side and the slave's
   collector drops on the other, and sn carried 2.5 % less than mp. A grounded shield at the same
   spacing outside each outer track brought the difference to 1.0 %, at 2.4 fF more on each
   latch output.

Clock pins loaded by one supply line
   rt's vcc line crossed ck_p's Metal5 lead and nothing crossed ck_n's, so ck_p carried 4.5 %
   more than ck_n. rb's vss line now crosses ck_n in the same Metal4 width, and the two read
   5.10 and 5.09 fF.

One follower device a side
   The kit's mismatch model varies every npn13G2's area by 10 % whatever its Nx, and the single
   follower on each output left enough offset to spread the I/Q spacing in the iq bench at slow
   (schematic). Each follower is now four Nx=1 devices in parallel, drawn as two rows of four over
   the latch. i_p's four sit over the data pair and i_n's over the hold pair. The two blocks are
   the same drawing two columns apart, and both output tracks are 4.55 um of Metal3 from the load
   and the same Metal4 run to the top edge. The upper row's bases come down to the mp and mn
   buses in Metal4 over the lower devices, and the lower row's collectors go to a second vcc strap
   between the rows. The block grew from 56.2 x 55.6 um to 56.2 x 59.3 um (3333 um²), and the
   wiring from 198.5 to 230.8 fF. The extraction (``signoff extract``, capacitance only) gives:

   ==============  ======  ======  ==========
   I net / Q net   I (fF)  Q (fF)  difference
   ==============  ======  ======  ==========
   ck_p / ck_n     5.25    5.24    +0.1 %
   kp / kn         15.72   15.82   -0.6 %
   i_p / q_n       10.45   10.45   0.0 %
   i_n / q_p       10.82   10.79   +0.2 %
   mp / sn         16.83   16.71   +0.8 %
   mn / sp         16.22   16.30   -0.5 %
   mt / st         4.38    4.41    -0.5 %
   mh / sh         3.91    3.91    0.0 %
   mtail / stail   6.93    6.93    0.0 %
   ==============  ======  ======  ==========

   Each output doubled (i_p was 5.20 fF), and each latch output gained about 3.6 fF, half of it to
   its own follower's emitter (mp to i_p went from 0.86 to 2.66 fF).

Substrate far from the bottom devices
   The first drawing tied the substrate only on the latch's rings, and the far ends of the
   follower loads and of the clock bias resistors lay 22 to 31 um from the nearest tie. A tie
   strip now runs up between each pair of follower loads and its coupling capacitor (x = ±14 um,
   under the vss line in Metal2) and along the bottom under the vss rail, where it is strapped to
   the rail.

I/Q spacing and mismatch
------------------------

Follower offsets at the divider's outputs
   In 16 mismatch samples at slow the extracted divider gave 85.5 to 91.9 deg (iq bench, sigma
   1.79 deg), and two samples missed 87 deg, while every corner without mismatch gave 89.7 to
   89.8 deg. Samples run with mismatch on one group of devices at a time showed the output
   followers as the main source (sigma 1.29 deg of spacing and 0.36 to 0.51 % of duty, schematic):
   the kit's mismatch model varies each device's area by 10 % whatever its Nx, and one device a
   side left about 6.5 mV of offset on a crossing that moves 12.8 mV/ps. Each follower is now four
   devices in parallel, which brought the same 16 schematic samples to 88.3 to 91.7 deg (sigma
   0.92 deg), and the redrawn divider's extracted netlist to 87.6 to 91.7 deg (sigma 1.22 deg,
   iq bench at slow, ``signoff sim signoff/suclor.toml iq --corner slow --samples 16``).
   Doubling the latch transistors as well gave 0.86 deg on the schematic and was not kept.

Outputs behind the multiplexer
   The same samples read at outmux's outputs (100 fF a side, 4G mode, outmux on the schematic)
   give 85.5 to 97.4 deg and 43.0 to 48.4 % duty with the extracted divider, and 91.4 deg and
   47 % without mismatch. The multiplexer
   has no row of its own for this. The iq bench prints these figures as pins_* beside the judged
   ones.

Benches with the drawn divider
------------------------------

The last fb edge at the end of the chain run
   The noise model's chain run is 16 ns long from uic, and the jitter estimate took the last fb
   edge after 10 ns. With the extracted divider that edge came 47 ps before the end of the run, so
   fb_rx had no edge after it and the model bench failed at tt. The estimate now takes the last fb
   edge whose whole path, receiver included, lies inside the run.

No operating point with four-device followers
   The loop bench's starting point (bias block and clock chain, Newton with gmin and source
   stepping) found no solution once each div4g follower was four devices, and printed NaN on
   every node. The latches start from their balanced state, where the loop gain is highest. A
   nodeset that puts each latch's outputs 0.25 V apart lets gmin stepping finish.

Logic flow
----------

Platform tracks off the cell grid
   With the platform's own routing tracks the stock flow took 9 min 47 s for 840 cells, of which
   pin access alone took 139 s and detailed routing 312 s. The tracks miss the cells' site width
   and row pitch. The flow now lays tracks at 0.48 in x and 0.42 in y on Metal1 to Metal5 and
   holds back 0.3 of the global routing capacity, and a whole run takes 3.5 to 4.7 min.

Congestion at a dense floorplan
   At 50 % utilisation and a placement density of 0.75, with the 0.3 adjustment in place, global
   routing stopped after timing repair with GRT-0116 (congestion). We use 45 % and 0.68, which
   route without a DRC, antenna or unrouted net.

Window decision on the half-cycle path
   The first routed run missed setup by 0.50 ns at slow (flow bench, 5 % derate). The clk_log
   sequencer judges the clk_fb histories combinationally (saw_edge, one_edge, in_window), so
   about 2.1 ns of logic from edge_history into code_next, bank and preset_request must fit in
   the 2 ns from clk_fb's falling edge to clk_log's rising edge. The floorplan, the ABC target
   and a larger setup repair margin brought it only to -0.43 ns. Registering the three flags on
   the same clk_fb falling edge, from the next history values, keeps every decision in the same
   clk_log cycle and brought a scratch copy of the RTL to -0.005 ns. That change is now in
   rtl/suclor_ctrl.sv (logic bench: 0 failures). The constraints also left out that clk_log
   rises two divider stages after clk_fb: 86 ps at fast and 166 ps at slow (log_lag_ps of
   benches/tspc_tb.sp, schematic), now clk_log's early and late source latency. With both, the
   flow bench gave 0.185 ns of setup slack at slow, 0.106 ns of hold slack at fast and no
   violations (signoff sim of the flow bench by hand, and the same figures in the clean-clone run
   of commit 1b6ad95).

ABC target with no effect
   Setting ABC_CLOCK_PERIOD_IN_PS to 2000 or 1500 ps, for the half-cycle crossings, gave the
   same netlist, to the hash, as the 4000 ps taken from the SDC, so the setting was dropped.

Glitch bench and output multiplexer
-----------------------------------

Retiming latch caught undecided
   On the transistor dividers a 4G to 2G change at phase 0 gave a 170 ps pulse against 500 ps,
   a gate opening at phase 6 a first pulse of 87 ps, and a random case where the gate opens as
   the mode goes to 4G a 167 ps pulse against 500 ps (glitch bench at slow, schematic). At slow
   the translated control edge lands about 0.5 ns after the pin edge, which for those phases is
   right on the closing edge of ma or ga, and si or gi follows them within a phase, so an
   undecided latch went straight to the output. Each control now passes a latch of its own (m0,
   g0) that closes half a 2G cycle earlier, which gives it 250 ps to settle.

First pulse after a long low
   The first 4G pulse after the gate opened was 38.9 % of its period, and after a 2G to 4G change
   40.1 % (glitch bench at slow, schematic, 36.5 % in ``outmux_run.py`` at slow). With 1.2 mA into
   360 Ohm a 4G pulse gets only about two thirds of the way to the full drop, while a parked
   output or a 2G half cycle gets all the way, so the next edge starts further from zero. The
   output stages now run 1.7 mA into 250 Ohm, and the park transistor pulls on a tap three
   quarters of the way down the p-side load, so a parked output sits about where a 4G low ends.
   Gate openings are 44.5 % and 2G to 4G changes 43.0 to 43.3 % at slow.

Outputs still settling at the first change
   With the first change at 4.5 ns the steady 4G high pulses at slow grew from 92 to 117 ps
   between 2.5 and 4.5 ns, while outmux's coupled inputs settled (glitch bench at slow,
   schematic), and the stretch before the first change read 43.5 %. The first change is at 6 ns.

Changes that overlapped
   A 2G to 4G change reaches the outputs up to 2.1 ns after its pin edge at slow, through the
   translator and six latches, and with changes 2 ns apart the next one came before the outputs
   had settled (glitch bench at slow, schematic). Mode changes are seven cycles apart and gate
   changes five, and each case must end in the state that it asked for.

Mode changes behind a closed gate
   A mode change while the gate is closed leaves no output pulse to measure, and the first
   measurement stopped there (glitch bench at tt, schematic). Such a case now counts as parked,
   and it is the gate's state at the end of the case that is checked.

No operating point at slow and fast with the new outmux latches
   After outmux gained the mode and gate latches (m0, g0) and its faster output stage, the loop
   bench's starting point found no operating point at slow and fast in the clean-clone run of
   commit 5b42e02, and every node read NaN, so the loop rows at those corners had no value. A
   nodeset on every outmux latch, 0.27 V apart, lets gmin stepping finish at slow (by hand). At
   fast it still failed, with those nodesets, without them and with a nodeset on every outmux
   node from outmux solved alone. The chain without outmux solves at every corner, and so does
   outmux alone with the bias (its inputs are AC-coupled, so at DC the two share only the
   supplies and the bias). The starting point is now solved in those two steps, and then the
   whole chain once more with every node set from them, which converges at once (2 to 22 CPU s in
   all at fast, tt and slow, by hand). The loop rows then had values at every corner in the
   clean-clone run of commit 1b6ad95.
