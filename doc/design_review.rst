Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults below, each with the case that shows it.
A second review of the plan later added the cases R2-1 to R2-4, and a review of the changes made
while building the first transistor loop (the LOCKED exit, the RESET rule, the clock crossing, the
oscillator's tail and varactor feed, the measured loop delays, the loop bench's run time and its
starting point) added R3-1 to R3-7. The figures in the failing cases are the reviewers' hand
calculations; the figures in the fixes name the run that made them. The table gives the fix we carry and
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
     - ``benches/div_tb.sp`` with and without the dummy; the iq bench on the extracted divider
       comes with the layout.
   * - DR-9
     - Retiming every mode change into a common low phase leaves a 28 to 31 percent pulse at 4G
       to 2G.
     - breaks glitch
     - 4G to 2G changes in the common high phase after the i4 edge that clocks i2, and 2G to 4G in
       the common low phase. I and Q have their own retiming latches.
     - ``benches/outmux_tb.sp`` at tt; the glitch bench over all eight phases at every corner is
       pending.
   * - DR-10
     - A loop bench that repeats the model bench before a 25 minute transistor run overruns the
       default 30 minute limit.
     - breaks lock rows
     - The loop bench keeps only the transistor run at tt and sets ``minutes = 60``. A 20 ns slice
       was timed before the run length was fixed.
     - The loop bench (``benches/loop.py --slice``), and the CI time in the README.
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
     - Not built yet. The vco bench must bench each band's drift from -40 to 125 C and require a
       reach of 56 MHz plus that drift; the tail now follows 1/R(rppd), 170 ppm/K.
     - ``temperature_drift`` on ``signoff/pending``, to be covered by the vco bench.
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
     - ``whole_loop_corners`` and ``suclor:spec:lock_corners`` on ``signoff/pending``; the slice is
       ``benches/loop.py --slice``.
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
     - Start the lockdet delay from a replica of the ref-to-UP delay plus the reset pulse, and
       check the window at every corner. The PFD bench now shows the window edge at 110 to 130 ps
       at tt and 60 to 75 ps at fast.
     - ``lock_window`` on ``signoff/pending``.
   * - R3-4
     - The whole-loop run at tt overruns the bench's 60 minutes.
     - breaks lock_typical, power
     - Confirmed and worse: once every block is biased and switching, the loop costs about 45 ms a
       time step at tt (119 CPU s for the first 4 ns from the starting point), so 400 ns takes
       about 2.5 CPU hours. CI runs the first 40 ns; the device count and the run must come down
       before the lock run can be a CI row.
     - ``suclor:spec:lock_typical`` and ``suclor:spec:power`` on ``signoff/pending``.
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
