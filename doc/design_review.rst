Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults below, each with the case that shows it.
A second review of the plan later added the cases R2-1 to R2-4, and a review of the changes made
while building the first transistor loop (the LOCKED exit, the RESET rule, the clock crossing, the
oscillator's tail and varactor feed, the measured loop delays, the loop bench's run time and its
starting point) added R3-1 to R3-7. The first whole transistor loop was then reviewed by rerunning
its lock run and reading its netlists and benches, which gave FL-1 to FL-7. A fresh review of the
revision that repairs them (clock receivers, the reference divider's clock edge, the lock
detector's replica timing and samplers, and the loop bench's start and aim), given only the
specification and the changed plan, added R4-1 to R4-7. A review of the revision that completes the
supervisor, changes the pump's kicks and adds lsdummy and the corner benches, again given only the
specification and the changed plan, added R5-1 to R5-7 and five open questions, which are worked
through as R5-8 to R5-12. The review of the signed-off design gave SR-1 to SR-11; the rows below
carry SR-1, SR-6, SR-7, SR-9 and SR-10, which the revision with one pump gain from lock to a step
repairs, and the others stay open in that review until their parts are built. A fresh review of
that revision (the PFD's reset delay, the pump's gains, the re-sized filter, the gate-timed lock
detector, the lock band's tuning curve in the time-domain loop, the gain check and the model bench's
single gains run), given only the specification and the changed plan, added R6-1 to R6-8. The rows SR-2, SR-4,
SR-5 and R5-12 are carried by the revision that holds lock in service (the pump's clip and the
supervisor's gap rule, the varactor taps on a string from vss, the wider varactors and the re-sized
filter, and the bank's feeds), and a fresh review of that revision, given only the specification
and the changed plan, added R7-1 to R7-6. The
figures in the failing cases are the
reviewers' hand calculations or their reruns; the figures in the fixes name the run that made them. The table gives the fix we carry and
the test or run that covers each finding. Where the covering part is not built yet, the row says
which part will build it, and the item stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - rsil spans 0.69 to 1.49 times typical between fast and slow, so with a fixed Icp the loop
       reaches 7.4 MHz and 46.8 degrees at slow and 4.5 MHz and 49.2 degrees at fast.
     - breaks ugb, phase_margin
     - Every tail and Icp come from a flat voltage (iref times a local rppd) forced across rsil
       copies, so Icp times R and the CML swings hold.
     - The bias block's own bench, ``benches/bias_tb.sp``, at tt, slow and fast; the model bench
       with corner-measured R, C, Icp and KVCO comes with the loop model.
   * - DR-2
     - A bias resistor in the varactor path adds a 100 to 200 MHz pole and 400 ps of divider delay
       costs about a degree, leaving 47 to 49 degrees at tt.
     - breaks phase_margin
     - Vctrl drives the varactors' source and drain directly and the gates are biased from a fixed
       node. Loop delay beyond Tref/2 is budgeted at 0.4 ns.
     - ``benches/vco_sweep.py step`` measures the control port's step response; the model takes
       it with the loop model.
   * - DR-3
     - A vdd/2 preset moves to 0.57 V at slow and 0.63 V at fast, so one side of the window keeps
       only 0.27 V and the loop can rail after the search.
     - risks cold_start, lock_corners
     - The preset is a fixed 0.60 V from the bias block. The LSB and neighbour windows count 128
       ref4 periods. Each band must reach 60 MHz either way within 0.25 V.
     - The loop bench starts from the 0.60 V preset. The vco bench's reach per band and the
       cocotb worst-residual case come with the band search.
   * - DR-4
     - A lock test on the ref4 slot alone accepts a 31 MHz error, so a railed loop raises lock in
       most starts.
     - risks cold_start
     - A cycle is in-window only when lockdet sees no wide pulse. ACQUIRE times out after 256
       clk_log cycles, searches once more and then raises cal_fail.
     - ``tests/test_ctrl_icarus.py`` covers the lockdet flags; the time-out and its cocotb case
       come with the band search.
   * - DR-5
     - A reference that is late or lost during SEARCH sends HOLD back to ACQUIRE on a half-finished
       code, and the loop rails with no flag.
     - risks logic_bench, cold_start
     - A loss that starts in RESET or SEARCH restarts the search on return.
     - ``tests/test_ctrl_icarus.py`` (loss in SEARCH returns to SEARCH); the cases in each search
       window come with the search.
   * - DR-6
     - A target 90 MHz beyond band 15 reads 62.5 MHz, under the threshold, so cal_fail stays low.
     - risks logic_bench
     - cal_fail rises when an end band reads 2 or more counts short in the 128-period window.
     - Comes with the band search (pending).
   * - DR-7
     - Five search windows take 6.45 us, not 5.6 us.
     - costs margin
     - The start-up budget carries 8.5 us for the search and 10.8 us to lock.
     - The model's cold_start run (pending).
   * - DR-8
     - div2g loads i4 alone, which skews I against Q by 6 to 12 degrees at 4 GHz.
     - breaks iq_spacing
     - q4 carries ``ckdummy``, a copy of div2g's clock input.
     - ``benches/div_tb.sp`` with and without the dummy; the iq bench runs every mismatch sample
       at slow on the extracted divider with ckdummy (iq_spacing, iq_duty) and again without it
       (nodummy_spacing_deg, 83.3 to 87.3 deg, a listed miss that no row judges). The bench takes its
       chain from ``blocks/top/clocks.sp``, and the fault ckdummy_off_q4 is caught by iq_spacing.
   * - DR-9
     - Retiming every mode change into a common low phase leaves a 28 to 31 percent pulse at 4G
       to 2G.
     - breaks glitch
     - 4G to 2G changes in the common high phase after the i4 edge that clocks i2, and 2G to 4G in
       the common low phase. I and Q have their own retiming latches.
     - ``benches/outmux_tb.sp`` at tt, and the glitch bench (``benches/glitch_run.py``): gate and
       mode changed at all eight phases both ways and at 16 fixed-seed random phases, on the
       transistor dividers at every corner. It found undecided retiming latches at slow, and mode
       and gate now each pass a latch of their own first.
   * - DR-10
     - A loop bench that repeats the model bench before a 25 minute transistor run overruns the
       default 30 minute limit.
     - breaks lock rows
     - The loop bench keeps only the transistor run at tt and sets ``minutes = 60``. A 20 ns slice
       was timed before the run length was fixed (R2-3), and the run was later shortened (FL-3).
     - The loop bench's ``cpu_s``, and the CI time in the README.
   * - DR-11
     - A 1.5 mA gate-switched pump needs 1.3 mm of PMOS at 1.14 V, which kicks C2 by 0.18 V an edge.
     - risks ref_spur
     - Icp is 0.5 mA with R 9.9 kOhm and C1 10.1 pF. The window is 0.35 to 0.85 V at slow.
     - The pump's own bench, ``benches/cp_tb.sp``, at tt, slow and fast; the pump bench with the
       spur is pending.
   * - R2-1
     - A band kept at -40 C with 56 MHz of residual leaves 4 MHz of the 60 MHz reach for the drift to
       125 C, while the oscillator (and a tail that once followed rsil at 3100 ppm/K) drifts far
       more. Vctrl leaves the window in service although every row passes at one temperature.
     - risks lock in service
     - The vco bench measures each band's drift from -40 to 125 C and holds the reach of the bands
       that the search can keep to the residual plus that drift and a supply term (SR-5); the tail
       follows 1/R(rppd), 170 ppm/K.
     - Row ``reach_margin`` of the vco bench at every corner in CI.
   * - R2-2
     - In LOCKED with the gate open, three missing reference edges stretch the ref4 gap to 7
       clk_fb cycles, below the 8 that declare a loss. The pump rails Vctrl, the outputs slip, and
       lock and gate stay high.
     - breaks the loss detection of the specification
     - Fixed. Any out-of-window clk_log cycle in LOCKED clears lock, closes the gate and returns to
       ACQUIRE; missing ref4 edges raise ref_lost through HOLD.
     - ``tests/test_ctrl_icarus.py`` and ``benches/cosim/smoke.py`` (lock drops on the first
       out-of-window cycle after ref4 stops); the cocotb cases come with the logic bench.
   * - R2-3
     - The plan's own device costs put the 400 ns whole loop at 17 to 21 minutes, yet it runs the
       substitute runs at slow and fast, so lock_corners could pass with no transistor loop settled
       there.
     - risks lock_corners
     - The premise does not hold here. A timed 20 ns slice at tt took 139 to 188 CPU seconds (about
       400 MOS with the kit cells and 118 HBTs, 17 to 22 ms a step), so a corner's 400 ns takes 46 to
       62 minutes and the substitute runs apply. They are not built yet.
     - ``whole_loop_corners`` and ``suclor:spec:lock_corners`` on ``signoff/pending``; the slice was
       timed with the first loop bench, and the lock run's own CPU time is in the README.
   * - R2-4
     - A gate-bias resistor of 10 kOhm on 100 fF adds about 1 ns of lag, 2.1 degrees at 5.8 MHz,
       which takes the slow corner's phase margin under 50 degrees while the static KVCO bench
       passes.
     - risks phase_margin
     - The feed is 2.0 kOhm. A 20 mV Vctrl step passes 83 percent at once and the rest with 0.5 ns,
       an equivalent frequency lag of 0.1 ns at tt (``benches/vco_sweep.py step``, schematic). The
       model must still carry it.
     - ``varactor_lag`` and ``suclor:spec:phase_margin`` on ``signoff/pending``, to be covered by
       the model bench.
   * - R3-1
     - At slow with KVCO 10 percent high, the measured 0.8 ns of loop delay and the varactor
       lead-lag leave 49.7 to 49.9 degrees of phase margin at C1/C2 = 12.
     - breaks phase_margin
     - Size C2 for C1/C2 = 13 (51.1 degrees at slow, fu 5.85 MHz) and carry the measured delays
       and the varactor step response in the model.
     - ``suclor:spec:phase_margin`` and ``varactor_lag`` on ``signoff/pending``, for the model
       bench.
   * - R3-2
     - If the divide-by-4 that makes clk_log toggled on falling clk_fb edges, clk_log would rise
       about 0.2 ns after the falling edge that shifts the ref4 and flag histories, and a torn
       read could drop lock with a perfect reference.
     - risks the lock rows
     - Already handled by the divider's wiring: the clk_log stages are clocked from qb8, so clk_log
       moves two TSPC delays after a rising fb edge, 2 ns from the falling edges that update the
       histories. The flow's constraints must declare clk_log as generated from clk_fb.
     - ``blocks/top/fbdiv.sp``; a check of the edge order in the loop waveforms and the flow's
       timing come with the flow (``suclor:spec:logic_setup`` on ``signoff/pending``).
   * - R3-3
     - UP ends 261 to 341 ps after ref at tt (141 ps to rise plus the reset pulse), and lockdet
       samples it at 320 to 480 ps, so a locked loop can flag late and, with the LOCKED exit,
       lock can chatter.
     - risks lock rows, cold_start, relock
     - Fixed with FL-5: the lockdet taps copy the PFD's reset path, and the sample comes 181 to 234
       ps after a locked pulse ends at tt, slow and fast.
     - Rows ``lockdet_margin`` and ``lockdet_flag`` of the ``pfd`` bench in CI.
   * - R3-4
     - The whole-loop run at tt overruns the bench's 60 minutes.
     - breaks lock_typical, power
     - Confirmed at the time, and repaired with FL-3: the lock run now starts close to the pump's
       enable, stops at 262 ns and keeps ngspice's default trtol.
     - The loop bench at tt in CI (``lock_typical``, ``power``).
   * - R3-5
     - The 2.0 kOhm varactor feed loads each tank side like 2.9 kOhm, taking Q from 10 to about 9.1
       and about 9 percent of the swing.
     - costs margin
     - Budget it in the vco bench at the low-tail corner, or raise the feed to about 6 kOhm once
       the phase margin has room.
     - The vco bench (``suclor:spec:osc_low`` on ``signoff/pending``).
   * - R3-6
     - With no reference at power-up the logic waits in RESET with ref_lost low, although a lost
       reference must raise a flag.
     - risks logic_bench
     - Raise ref_lost in RESET too.
     - ``band_search`` on ``signoff/pending`` (the sequencer's next revision).
   * - R3-7
     - Code bit b3 adds a tail segment for bands 8 to 15, which may shift those bands against
       bands 0 to 7 and eat the overlap at the 7/8 boundary.
     - risks band_overlap
     - Check the overlap at the 7/8 boundary in the vco bench.
     - ``suclor:spec:band_overlap`` on ``signoff/pending``.
   * - FL-1
     - refdiv toggled on the falling reference edge, so ref4 reached the logic about 140 ps from
       clk_fb's sampling edge at tt, and each percent of reference duty moved it by 40 ps.
     - breaks lock in service, cold_start, relock
     - Fixed. refdiv is clocked from ``ref_b``, the inverted middle node of the ref receiver in
       ``clkrx``, so it divides on the rising edge. ref4 changes 1.65 to 1.82 ns ahead of the
       sampling edge at 40 and 60 percent duty at tt, slow and fast (``benches/pfd_run.py``,
       schematic). The logic's benches must still place ref4 at that delay.
     - Row ``ref4_margin`` of the ``pfd`` bench in CI at every corner; the logic bench's cases
       ``duty_40`` and ``duty_60`` at each corner's parameters, with ref4 placed 1.65 to 1.82 ns ahead
       of the sampling edge.
   * - FL-2
     - The pump's pulsed gain at slow is up to 1.43 times its DC gain, which takes the phase margin
       to 44 to 47 degrees there.
     - breaks phase_margin at slow
     - The kick drivers now swing between vdd and ``source_kick`` and between ``sink_kick`` and vss,
       diode copies of the bias lines, so each side's extra charge per second of pulse over DC is
       1.02 and 1.07 at tt, 1.15 and 1.08 at slow, 1.05 and 1.06 at fast (pump bench, schematic).
       The loop's gain is the PFD and pump's small-signal charge per second of phase error. With
       the reset delay it is 1.00, 1.05 and 1.02 times Icp over the whole cycle (R5-2). The model
       carries that gain, and the filter was re-sized for it (R5-1).
     - ``gain_up`` and ``gain_dn`` of the pump bench and ``phase_gain``, ``ugb`` and
       ``phase_margin`` of the model bench at every corner, in CI.
   * - FL-3
     - The 400 ns lock run took 4549 CPU s even with ``xtrtol=7``, past the loop bench's 60 minutes.
     - breaks lock_typical, power
     - Fixed. ``.options xtrtol=7`` (the figures moved by 1.6 ps of hold and 0.8 ps of static error
       against a run without it, both on the first-cut phase detection), lockdet's kit flip-flops
       replaced by 11-device samplers (100 to 48 MOS devices), and a run that starts close to the
       pump's enable: the bench's wrapper loads the logic into ACQUIRE at 16 ns, and the run stops at
       262 ns. The loop bench prints ``cpu_s``.
     - The loop bench at tt in CI (``lock_typical``, ``power``); its CPU time is in the README.
   * - FL-4
     - fb to DN took 176 ps and ref to UP 143.5 ps as the top drives them, so the loop settled with
       fb 32 to 34 ps ahead of ref.
     - risks lock_typical, lock_corners, ref_spur
     - Fixed. ``clkrx`` receives ref and fb. The fb receiver's first stage has a low threshold for
       fb's slower edge, and a 2 kOhm rppd adds the rest. The PFD bench gives a static offset of
       -1.3, +0.5 and +1.0 ps at tt, slow and fast. The whole transistor loop ends its run at tt
       4.0 ps from lock, still closing in on the tail of its step response (``signoff sim`` of the
       loop bench, schematic).
     - Row ``pfd_offset`` of the ``pfd`` bench at every corner in CI; the loop bench prints
       ``static_error_ps`` and ``end_error_ps`` at tt.
   * - FL-5
     - lockdet sampled only 60 to 130 ps after the end of a locked UP pulse, and one out-of-window
       clk_log cycle in LOCKED closes the output gate.
     - breaks the gate in service, glitch
     - The circuit half is fixed. Each tap copies the PFD's reset path at half width and adds a
       delay, first an rhigh and cap_cmim RC and now gates, which also hold at the crossings
       (SR-6). The sample comes 179 to 232 ps after a locked pulse ends and a flag sets at 195 to
       261 ps of phase error, at tt, slow and fast (``benches/pfd_run.py``, schematic). LOCKED now returns to ACQUIRE only after two consecutive out-of-window clk_log
       cycles; a lost reference still goes straight to HOLD, and three missing edges still drop lock.
     - Rows ``lockdet_margin`` and ``lockdet_flag`` of the ``pfd`` bench at every corner and row
       ``lock_quiet`` of the loop bench at tt, in CI; the Icarus checks of ``tests/cases/ctrl_tb.sv``
       and the logic bench's case ``isolated_flag_in_locked`` at every corner's parameters.
   * - FL-6
     - The loop bench re-aimed the reference at 100 ns by stepping its source a full vdd, and the
       behavioural closure stopped there without convergence. Its probes named transistor-only nodes.
     - breaks the settling runs at slow and fast
     - Fixed. fb runs free until the pump is enabled and nothing before that depends on the
       reference, so a first 16 ns run of the same deck reads fb's phase, and the reference is placed
       before the main run. Each deck has its own probes. The behavioural closure now runs to the
       end (``make loop-behavioural``).
     - The loop bench at tt in CI, and its settling runs at tt, slow and fast (``hold_ps``).
   * - FL-7
     - The level shifter loads i2 and not q2, so I/Q at 2.0 GHz is 84 to 87 degrees.
     - costs the training mode
     - ``lsdummy``, a copy of the shifter's input stage on q2, is in the clock chain. The 84 to 87
       degrees came from the div bench's stand-in for ls; with the real ls, lsdummy and the real
       outmux as loads the 2.0 GHz spacing is 90.58, 90.75 and 90.42 degrees at tt, slow and fast
       (div bench, schematic). The 0.4 to 0.75 degrees left come from outmux, which hangs two latch
       clock pairs on i2 and three on q2.
     - Row ``iq2_spacing`` of the ``div`` bench at every corner in CI.
   * - R4-1
     - The receivers add about 96 ps to the fb path at tt and 133 ps at slow. With the dividers,
       shifter and TSPC ripple the loop delay is 0.6 ns at tt and 0.8 to 0.95 ns at slow, past the
       plan's 0.4 ns, and the phase margin at slow with KVCO high falls to 49.7 to 50.0 degrees at
       C1/C2 = 12.
     - breaks phase_margin at slow
     - The model bench measures the loop delay from the oscillator through the dividers, shifter,
       TSPC, receiver and PFD to the pump's charge: 0.94, 1.32 and 0.67 ns at tt, slow and fast
       (schematic). With it, and the small-signal pump gain of R5-2, the filter is now R 7.43 kOhm,
       C1 15.4 pF and C2 0.63 pF drawn (C1/C2 13 at tt and 12 at slow and fast with vctrl's own
       capacitance).
     - Rows ``ugb`` and ``phase_margin`` of the model bench at every corner in CI.
   * - R4-2
     - If band 8 sat 37 MHz from 8.0 GHz at the 0.60 V preset, the lock run would be a phase step and
       a frequency step at once, and a model fed only the phase step would miss model_match.
     - risks model_match, lock_typical
     - The premise does not hold for the built oscillator: band 8 at the preset runs fb 84 ppm slow
       before the enable (21 kHz at fb, 0.33 ps a reference cycle) in the loop bench at tt, which
       prints it as ``start_offset_ppm``. Vctrl and C1 now start at the bias block's preset from the
       starting operating point. The model must still start from the measured offset.
     - ``start_offset_ppm`` of the loop bench in CI; ``suclor:spec:model_match`` on
       ``signoff/pending``.
   * - R4-3
     - No row held the new lock detector, so one that flagged every cycle, or never, would pass CI.
     - risks lock behaviour, cold_start
     - The ``pfd`` bench now runs in CI at every corner with rows on the margin and the flag
       threshold, and the loop bench counts flags over its last 32 reference cycles.
     - Rows ``lockdet_margin``, ``lockdet_flag`` and ``lock_quiet`` in CI.
   * - R4-4
     - The power row was taken with the output gate closed, so the outputs did not switch into their
       100 fF loads.
     - the power figure does not mean what its row says
     - The bench's wrapper loads the in-window count with 63 at 100 ns. The logic then takes LOCKED
       by its own rule on the next in-window clk_log cycle and opens the gate, and the bench fails
       unless lock and the gate are high through the last 32 reference cycles and the I output
       switches at 4 GHz there. Power is taken over that window.
     - The loop bench at tt in CI (``power``, with ``lock_ns``, ``gate_ns`` and ``i_ghz``).
   * - R4-5
     - The plan costed the lock run from device counts at 4 to 5 CPU minutes per 100 ns, against
       12.4 minutes measured, so a 400 ns run plus fits would overrun the bench's 60 minutes.
     - risks a time-out of lock_typical
     - The run stops at 262 ns, and the README gives its measured CPU time. The settling runs and
       fits at slow and fast will be separate runs.
     - The loop bench's ``cpu_s`` in CI.
   * - R4-6
     - fb's receiver is tuned for the TSPC's edge, so a behavioural fb with another edge shifts the
       static error, and lock_corners could be judged on a loop that the transistors do not have.
     - risks lock_corners
     - The behavioural fb now drives the real last three TSPC stages, so fb reaches the receiver
       with the TSPC's own edge. At tt the behavioural settling run holds 17.64 ps against the
       transistor loop's 17.49 ps over the last 32 cycles and settles under 50 ps at the same
       63.6 ns. It ends 17.4 ps from lock with fb late, where the pump's charge balances (18.0 ps
       at tt, ``charge_offset`` on ``signoff/pending``), while the transistor run ends 1.4 ps from
       lock, still on the slow tail of its step response (loop bench, schematic and behavioural).
     - ``hold_ps`` of the loop bench at tt, slow and fast in CI, with ``beh_hold_ps`` at tt beside
       the transistor figure.
   * - R4-7
     - A loop railed 3.2 to 4.0 MHz short drifts 1.6 to 2.0 ps a cycle and stays inside the 203 to 259
       ps window for 256 cycles, so it can raise lock, and open the gate, for a few clk_log cycles
       before ACQUIRE gives up.
     - risks logic_bench, cold_start
     - ACQUIRE's give-up counts only time spent in ACQUIRE, and the retry is cleared only after 256
       clk_log cycles in LOCKED (R5-5). In the loop model a loop railed 3 to 5 MHz short stays in
       window for at most 170 reference cycles at tt and 216 at slow, against the 256 that lock
       needs, and ends in cal_fail.
     - The logic bench's ``railed_*`` cases at every corner's parameters.
   * - R5-1
     - The plan's 50.8 degrees at slow left out Icp times R's 3 percent, most of the loop delay (fb to
       DN alone is 342 ps at slow) and the varactor lag. With the plan's 0.4 ns scaled to slow the
       margin is 50.0 degrees, and the first model bench gave 44.1 at slow and 48.9 at fast.
     - breaks phase_margin
     - The model carries every term per corner from its own runs: KVCO and lag of the lock band, the
       small-signal pump gain, R, C1 and C2 with vctrl's capacitance, and the measured delay. The
       filter was re-sized with it (R4-1): 4.50, 4.73 and 5.12 MHz and 55.1, 51.1 and 51.1 degrees
       at tt, slow and fast (model bench, schematic blocks). The plan's 5.7 MHz with 52 degrees is
       out of reach with C2 near C1/13, see "Filter for a gain of one" in the design failures.
     - Rows ``ugb`` and ``phase_margin`` of the model bench at every corner in CI.
   * - R5-2
     - Pulsed charge over DC charge is not the loop gain. A current that ramps for 60 ps gives 0.81
       against a small-signal gain of 1.00, and a fixed kick reads high, so the model's margin is
       wrong in both directions.
     - breaks ugb, phase_margin
     - Confirmed on the schematic: the charge that a 15 ps nudge of fb adds was 1.38, 1.43 and 1.45
       times Icp per second at tt, slow and fast, against pulsed gains of 1.02 to 1.15. With the
       reset delay the whole cycle's charge of the nudge is 1.00, 1.05 and 1.02 times Icp, and 0.97
       to 1.00 over a 200 ps step (model bench, schematic). The model takes the first
       (``phase_gain``) and, for the time-domain model, the second (``gain_up``, ``gain_dn``), both
       from the gains run that the pump bench reads.
     - ``phase_gain`` of the model bench at every corner; ``test_loop_gain_follows_the_small_signal_phase_gain``.
   * - R5-3
     - Over ten cycles at slow, a loop with 1.35 times the gain and 1.0 ns of delay (43.5 degrees)
       differs from the model (50.3 degrees) by 18.6 percent of a 50 ps step, inside model_match's 20
       percent.
     - risks phase_margin at slow
     - Built. The loop bench reads three gains from the two ten-cycle runs at every corner and holds
       each to the model's parameter within 5 percent: the charge per cycle that the 50 ps offset
       adds, KVCO (each cycle's oscillator frequency against Vctrl) and the divider chain's delay
       (oscillator edge to fb_rx). The runs now lock for ten cycles with the pump on before the
       offset run's reference steps. KVCO and the delay agree within 2.1 percent, but the charge,
       C1 v(mid) plus C2 v(vctrl) with the model's C1 and C2, is 8.3, 12.9 and 8.8 percent short at
       tt, slow and fast (loop bench, clean-clone run of commit 126dce2, schematic), while the
       phase error's fall in the same runs fits the model's own gain best. The cause is not found
       (design failures, "Charge per cycle in the ten-cycle runs").
     - Row ``model_gain_check`` of the loop bench, unmet and on ``signoff/pending``.
   * - R5-4
     - The settling runs at slow and fast started from 0.60 V with the band nearest 8.0 GHz, which
       at slow sits 47 MHz away at the preset, so a 262 ns run had not settled (92.4 ps of hold).
     - breaks lock_corners
     - The settling run now stops at 500 ns and starts Vctrl and C1 at the preset from the corner's
       starting point; the band is found by the bench's own search at the preset.
     - ``hold_ps`` of the loop bench at slow and fast in CI.
   * - R5-5
     - The retry flag was cleared only by rst_n, so two drifts of the lock point past the pump's
       reach, hours apart, ended in a permanent FAIL.
     - breaks lock in service
     - The retry is cleared once LOCKED has lasted 256 clk_log cycles, so cal_fail means two
       time-outs in a row. Clearing it on entry to LOCKED would let a railed loop that grazes lock
       retry for ever.
     - The Icarus retune checks and ``short_lock_keeps_retry``; ``retune_twice`` in the logic bench
       at every corner's parameters.
   * - R5-6
     - The plan's CPU figures were 2.5 times too low, and a 312 ns tt run alone takes 40 minutes.
     - misses CI's 30-minute aim
     - The tt lock run stops at 262 ns and runs beside the substitute runs in a second process, and
       the substitute runs at slow and fast run their two ten-cycle runs side by side. A clean
       clone's ``.ci/run`` took 1553 s (commit 7a49b88), and the loop bench's lock run 1042 CPU s.
     - The CI time in the README.
   * - R5-7
     - KVCO of 250 MHz/V plus or minus 10 percent allows 230 MHz/V, which reaches 57.5 MHz in
       0.25 V, short of the reach rule.
     - risks the reach rule
     - Confirmed in another form: the bands the search could keep for 8.0 GHz reached 57 to 70 MHz
       in 0.25 V against a residual of 51 to 62 MHz plus 22 to 25 MHz of drift (vco bench,
       schematic). Fixed with SR-5: the kept bands now reach 68.9 to 81.3 MHz (vco bench by signoff
       sim, commit 765c734, schematic).
     - Row ``reach_margin`` of the vco bench at every corner in CI.
   * - R5-8
     - "Exactly one ref4 edge" per clk_log cycle did not say rising edges only.
     - costs clarity
     - The logic counts rising edges only, and the datasheet says so.
     - ``locked_cycles_hold_one_rising_edge`` (Icarus) and ``one_edge_per_locked_cycle`` (logic
       bench).
   * - R5-9
     - If band 15 or band 0 were the LSB trial's result, the neighbour could wrap to the other end.
     - risks logic_bench
     - Does not occur: the LSB trial is odd, and band 15 reading fast is kept without a neighbour.
     - ``wrap_high``, ``wrap_low`` and the ``end_*`` cases.
   * - R5-10
     - One missing reference edge in LOCKED might bring a second out-of-window cycle and drop lock.
     - risks the gate in service
     - In the loop model the flag and any empty ref4 cycle fall in one clk_log cycle, and the
       transient peaks at 114 to 125 ps (123 ps at slow with KVCO 10 percent high). The model now
       ignores the PFD's inputs during its 120 ps reset, without which it slipped a cycle.
     - ``missing_edge_in_locked`` at every corner's parameters.
   * - R5-11
     - Vctrl is not held at the rail in HOLD, because C2 shares charge with C1 once the pump is off.
     - costs relock time
     - The loop model shares the charge; Vctrl holds at 0.32 to 0.38 V and relock takes 1.44 to 1.48
       microseconds.
     - ``relock`` of the model bench at every corner.
   * - R5-12
     - Settling of the oscillator within 16 clk_log cycles after a band change, and clk_log's
       latency in the logic's flow, are not tested on transistors.
     - risks cold_start
     - The vco bench steps the bank's code from 0111 to 1000 and back and times the frequency to
       within 1 MHz of its final value. The bank's feeds were 98 kOhm of rhigh, which took 115 ns
       at slow and 125 C. They are 20 kOhm, and the slower step settles in 27.1, 46.1 and 23.4 ns
       at tt, slow and fast at -40 C and in 19.1, 28.1 and 15.3 ns at 125 C, against the 256 ns
       that the search waits (vco bench by signoff sim, commit 765c734, schematic). clk_log's lag
       behind clk_fb is measured (``log_lag_ps`` of ``benches/tspc_tb.sp``, 86 ps at fast and
       166 ps at slow, schematic) and given to the flow as clk_log's source latency.
     - Row ``band_settling`` of the vco bench at every corner and both temperature ends in CI; row
       ``logic_setup`` of the flow bench in CI.
   * - SR-1
     - The locked up and dn pulses (about 160 ps at tt) ended before each side of the pump had
       settled. A 15 ps nudge about lock added 1.38 to 1.45 times Icp per second and a 200 ps step
       1.02 to 1.15, so the loop's gain changed by 40 percent between lock and a step, model_match
       read 24.2, 25.3 and 16.9 percent, and up and dn carried equal charge with fb 18, 27 and
       12 ps late.
     - breaks model_match; costs lock margin at the crossings
     - The PFD's reset path has a delay (two inverters with an rhigh and a MIM between them), set
       from the slower side's turn-on at the worst crossing: a locked pulse lasts 462, 602 and
       340 ps and the reset pulse 656, 867 and 477 ps at tt, slow and fast (pfd bench, schematic).
       The pump's off switches are 1 um and its mid kicks 6.8 and 7 um, for equal charge at equal
       widths. The whole cycle's gain about lock is 1.00, 1.05 and 1.02 times Icp and 0.97 to 1.00
       over a 200 ps step (gains run of the model bench, schematic). The filter was re-sized for it
       (R 7.43 kOhm, C1 15.4 pF, C2 0.63 pF): ugb 4.50, 4.73 and 5.12 MHz, phase margin 55.1, 51.1
       and 51.1 degrees, jitter 429, 630 and 295 fs, of which the pump gives 391, 568 and 257 fs
       (model bench, schematic). In the clean-clone run of commit 126dce2 the small-signal and
       pulsed gains of each side agree within 1.020, 1.080 and 1.035 (pump_gain_match), up and dn
       carry equal charge with fb 2.75 ps late, 0.08 ps late and 3.78 ps early (charge_offset), and
       model_match is 7.18, 14.33 and 7.77 percent, at tt, slow and fast.
     - Rows ``pump_gain_match`` and ``charge_offset`` of the pump bench at every corner in CI; the
       pump entry of ``make crossings`` (``doc/crossings.rst``, with its miss at ss_bcs); rows
       ``ugb``, ``phase_margin``, ``jitter`` and ``model_match``.
   * - SR-6
     - lockdet's sample was timed by an rhigh and MIM delay that did not track the PFD's gates: at
       slow_cold no error up to 400 ps set a flag, at ff_wcs a flag needed 338 ps, and at fast_hot
       the sample came 87 ps after a locked pulse ended.
     - breaks lock detection at a legal operating point
     - Each tap copies the PFD's reset path at half width, its rhigh and MIM scaled so that each
       time constant is the PFD's, and the sample delay after it is made of gates: a three-high NMOS
       stack discharging a MOS capacitor, a long-channel PMOS and an inverter; up and dn reach the
       samplers through an inverter and a thick-oxide NMOS. The margin is 204.8, 232 and 179.3 ps
       and a flag needs 223.9, 261 and 195 ps at tt, slow and fast (``benches/pfd_run.py``,
       schematic); at the four crossings the margin is 188.8 to 233.6 ps and a flag needs 206.8 to
       258.9 ps (``benches/crossings.py``, schematic).
     - Rows ``lockdet_margin`` and ``lockdet_flag`` of the pfd bench at every corner in CI; the pfd
       entry of ``make crossings``, recorded in ``doc/crossings.rst``.
   * - SR-7
     - The loop model clamped the oscillator's frequency at the pump window's ends while Vctrl runs
       to the rails, so the relock and missing-edge figures ran on an oscillator that the
       transistors do not have.
     - costs margin; model rows optimistic
     - The model bench measures the lock band's frequency from 0 V to vdd (0.05 V steps over the
       window, 0.1 V beyond) and the time-domain loop follows that curve; the railed cases of the
       logic bench cut the oscillator's reach with ``tuning_limits_v`` instead. The ten-cycle
       transistor runs print their charge per reference cycle, KVCO and divider chain's delay and
       hold each to the model's parameters (R5-3). The missing edge against the ten-cycle deck with
       one edge removed comes with the pump's holdover (SR-4), which is not built.
     - The model bench's tuning curve at every corner; ``test_timeloop`` cases on the curve; row
       ``model_gain_check`` of the loop bench; ``missing_edge_in_locked`` and ``relock`` at every
       corner's parameters.
   * - SR-9
     - The clean-clone ``.ci/run`` took 3659 to 5153 s. The loop bench started 14 minutes in, and
       the pump fault reran the model bench (666 CPU s at tt) at three corners.
     - misses CI's aim
     - The lock lists the loop's rows first, so signoff starts the loop bench first. One run of the
       pump deck gives the model bench its gains, widths, delays and both lock detector
       thresholds, which cut the model bench from 479 to 509 CPU s a corner to 235, 250 and 256 at
       tt, slow and fast (model bench, clean-clone run of commit 126dce2), so the pump fault still
       moves ugb (3.54 MHz at tt in that run) and stays short. CI's time and its parts are in the
       README.
     - The CI time and its parts in the README.
   * - SR-10
     - model/ ran ngspice and imported a bench, so the model did not read like its equations and a
       bench change could break it.
     - costs clarity
     - model/ holds the loop, the time-domain loop, the noise model and start-up. The block fits
       that run ngspice (``vco_fit``, ``pump_fit``, ``delays``, ``parameters``,
       ``noise_sources``) are in benches/, and the model and loop benches call them from there.
     - ``tests/test_model_imports.py``: no module of model/ imports benches.
   * - R6-1
     - At slow the phase margin is 51.1 degrees with the measured KVCO; with KVCO 10 percent high it
       falls to about 49.6 degrees.
     - risks phase_margin at slow
     - Not changed. The margin is bounded by R times C1's spread over the corners and by C2 near
       C1/13 (see "Filter for a gain of one" in the design failures); the row is held with the
       KVCO that the model bench measures at each corner.
     - Row ``phase_margin`` of the model bench at every corner in CI.
   * - R6-2
     - At slow_cold the pump's gain is about 0.88 of its slow value, which would put the
       unity-gain frequency near 3.7 to 4.0 MHz.
     - risks ugb at a crossing
     - Not run: the model bench is not run at the crossings.
     - ``crossings`` on ``signoff/pending``.
   * - R6-3
     - A missing reference edge in LOCKED still rails Vctrl (SR-4).
     - breaks holdover
     - Not built; it comes with the pump's holdover.
     - ``missing_edge_in_locked`` at every corner's parameters covers the logic; the transistor
       case is not built.
   * - R6-4
     - The lock detector's window must track the PFD's reset path over the crossings and over
       mismatch.
     - risks lockdet_margin, lockdet_flag
     - The margin and flag hold at tt, slow, fast and the four crossings (SR-6). Mismatch is not
       run on the PFD and lock detector.
     - Rows ``lockdet_margin`` and ``lockdet_flag`` in CI; the pfd entry of ``make crossings``.
   * - R6-5
     - At slow the settling run starts some 47 MHz off the band's frequency at the preset, and the
       pump's current against Vctrl over that pull-in is not in the model.
     - risks model_match at slow
     - The loop bench compares the model with the settling run at slow, which holds it.
     - Row ``model_match`` at slow in CI.
   * - R6-6
     - The loop bench takes the longest of the benches at each corner, and its CPU time sets CI's
       time.
     - risks CI's aim
     - The README gives CI's time and its parts, the loop bench's among them.
     - The CI time in the README.
   * - R6-7
     - The PFD and pump's share of the jitter at slow, 568 fs, exceeds its 450 fs line of the
       plan's 700 fs budget, and the total at slow, 630 fs, leaves 70 fs for the other sources.
     - risks jitter at slow
     - The row holds at every corner: 429, 630 and 295 fs against 1500 (stretch aim 1100), with the
       pump giving 391, 568 and 257 fs (model bench, schematic). The longer locked pulses carry
       the pump's noise for longer; the plan's budget line is exceeded and written as such.
     - Row ``jitter`` of the model bench at every corner in CI.
   * - R6-8
     - The gains run's time step (up to 8 ps) might limit the resolution of the 15 ps nudge.
     - risks phase_gain
     - Checked: at slow with reltol 1e-5, chgtol 1e-16 and a 1 ps step the small-signal gains were
       1.042 and 1.058 and the step gains 0.972 and 0.998, within 0.5 percent of the default run
       (pump deck, by hand, schematic).
     - ``phase_gain`` and row ``pump_gain_match`` at every corner in CI.
   * - SR-2
     - Every varactor tap was a fixed share of vcc while Vctrl is referred to vss, so the lock point
       moved at -105 to -121 MHz/V of vcc, and the taps' 3.7 MHz filter corner let vcc ripple near
       the loop bandwidth reach the varactors whole.
     - breaks lock in service; no row saw supply noise
     - The taps sit on a string from vss (rsil, then rppd and an hv NMOS diode at the foot) fed by
       a cascoded hv PMOS copy of ibias, with 8 pF on each tap. The lock band moves 0.66 to
       6.30 MHz/V of vcc over the corners and temperature ends (vco bench by signoff sim, commit
       765c734, schematic). 5 mV of vcc ripple at the worst frequency from 1 to 20 MHz gives
       -56.5, -51.0 and -61.6 dBc at I through the closed loop at tt, slow and fast (model bench by
       signoff sim with the replica-trimmed pump, schematic blocks and model).
       ib_vco itself still rises about 11 % a volt of vcc, because the bias block's vcc outputs
       have no cascode.
     - Rows ``supply_pushing`` of the vco bench and ``supply_spur`` of the model bench at every
       corner in CI; the supply term of ``reach_margin``.
   * - SR-4
     - A missing reference edge in LOCKED railed Vctrl within about 1 ns, and lock and the gate
       stayed up for 22 to 38 ns while the oscillator ran at least 77 MHz low.
     - breaks holdover and the lanes' clock in service
     - The supervisor's pump_clip is high in LOCKED. With it, an up or dn pulse that runs alone past
       the clip time (a gate-timed capacitor, cut past lockdet's flag threshold) turns both pump
       sides off until the PFD resets. In LOCKED a flagged cycle with a ref4 gap, or the cycle
       after one, closes lock and the gate, 12.15 to 36.15 ns after the missing edge (Icarus
       testbench), and the loop relocks in ACQUIRE with the clip held. The holdover bench starts
       the whole transistor loop in lock: after one missing edge I's largest time error while the
       gate is open is 30.7, 33.9 and 28.9 ps, and 100 ns after the reference stops Vctrl is 13.6, 11.9 and 16.5 mV from
       its lock value, at tt, slow and fast (holdover bench, schematic).
     - Rows ``missing_edge_slip`` and ``holdover_vctrl`` of the holdover bench at every corner in
       CI; ``missing_edge_in_locked`` and the loss cases of the logic bench with the model's clip;
       the gap rule's case in ``tests/test_ctrl_icarus.py`` with its planted bug.
   * - SR-5
     - The bands that the search can keep reached 57 to 70 MHz within 0.25 V of the preset against
       a residual of 51 to 62 MHz plus 22 to 25 MHz of drift, before any supply term.
     - breaks lock in service over the temperature range
     - The foot diode and the rppd part of the tap string take most of the drift out (3.5 to
       9.0 MHz), the varactors are 24.7 um wide, and the filter is 7.3 kOhm and 19.5 pF so that
       ugb and phase_margin hold with the higher KVCO. The reach margin, with vcc's whole range as
       the supply term, is 8.1 to 17.2 MHz at tt, 3.4 to 15.7 MHz at slow and 8.6 to 11.5 MHz at
       fast over the two temperature ends (vco bench by signoff sim on commit 63b1508, schematic). The logic bench locks at each
       temperature end with the target at the worst residual and ramps through the drift and the
       supply move to the other end. Every case stays locked with the gate open, and Vctrl stays
       between 0.349 and 0.851 V (logic bench by signoff sim, loop model).
     - Row ``reach_margin`` of the vco bench at every corner and both temperature ends in CI;
       ``temperature_cold_to_hot`` and ``temperature_hot_to_cold`` of the logic bench at every
       corner.
   * - R7-1
     - With a stopped reference the clipped side was released as soon as pump_clip fell, because
       the clip timer precharged while clip was low, so the pump could rail Vctrl in the stretch
       between the gap rule and HOLD.
     - breaks holdover
     - A fired timer is now held low through a keeper gated by ``clip_fired``, so a clipped side
       stays off when pump_clip falls until up and dn are both low. A weak bleed keeps the running
       state the pump's only DC state with pump_clip low, and it ends the wait 0.6, 1.1 and 1.8 us
       after pump_clip falls at fast, tt and slow if up and dn never both fall (scratch deck of the
       pump alone, schematic). With a stopped reference pump_clip falls only with HOLD, where the
       pump is off as well.
     - Row ``holdover_vctrl`` of the holdover bench (reference stopped) at every corner in CI; the
       clip figures of the pump bench.
   * - R7-2
     - vcc ripple can reach the varactors through the coupling from the tank into each tap, not
       only through the string, and the pushing at DC understates the spur above a few MHz.
     - risks supply_spur
     - The spur is taken from AC runs of each tap's transfer from vcc over 1 to 20 MHz, not from
       the DC pushing. The couplers' bias resistors and capacitors put their corner near 0.4 ns,
       far above the ripple band, so the couplers pass about 5 % of vcc to each tap and the 8 pF
       on each tap sets the rest.
     - Row ``supply_spur`` of the model bench at every corner in CI.
   * - R7-3
     - At 2.375 V the tap string's cascoded hv PMOS copy could run out of headroom, so the taps
       would follow vcc again at the low end of its range.
     - risks supply_pushing at slow
     - The cascode gate sits 1.54 V under vcc, and from 2.375 to 2.625 V the string's current
       follows the copy's to 0.1 % (operating points at tt and slow, schematic). The pushing is
       measured between the two supply ends, so a copy that left saturation would show in it.
     - Row ``supply_pushing`` of the vco bench at slow and both temperature ends in CI.
   * - R7-4
     - The taps' decoupling sets a corner that must stay well below the loop bandwidth for the
       supply, but the taps must also settle from power-up before the band search measures.
     - risks cold_start
     - Not run on transistors. By hand, the string (about 8.7 kOhm in all) with 8 pF on each of its
       three taps settles within a few hundred ns, while RESET holds the search until ref4 runs and
       the first band count takes 16 clk_log cycles after that. No bench times the taps from
       power-up.
     - Not covered by a row; the model's cold start (``cold_start`` of the model bench) takes the
       oscillator as settled.
   * - R7-5
     - The reach margin took a supply term of half vcc's range, while the search can run at one
       end of the range and the loop then hold at the other. The ramp cases started from the
       worst residual but at a fixed vcc.
     - risks reach_margin
     - The supply term is the lock band's pushing times vcc's whole 0.25 V range, and the logic
       bench's temperature ramps move the oscillator by the drift and that supply term together,
       in the adverse direction.
     - Row ``reach_margin`` of the vco bench; the temperature cases of the logic bench.
   * - R7-6
     - The foot diode's compensation of the varactors' drift depends on the diode tracking the
       varactors' threshold over process, and a corner where it does not could leave the drift
       large.
     - risks reach_margin
     - The diode is the varactors' hv NMOS at their length, and the drift is measured at every
       corner and both temperature ends: 6.0, 3.5 and 9.0 MHz at tt, slow and fast (vco bench by
       signoff sim, commit 765c734, schematic). Mismatch is not run on the string.
     - Row ``reach_margin`` of the vco bench at every corner in CI.
