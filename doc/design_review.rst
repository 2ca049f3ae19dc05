Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults below, each with the case that shows it.
A second review of the plan later added the cases R2-1 to R2-4. The table gives the fix we carry and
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
     - ``benches/bias_tb.sp`` at tt, slow and fast (run by hand, figures in the datasheet); the model
       bench with corner-measured R, C, Icp and KVCO comes with the loop model.
   * - DR-2
     - A bias resistor in the varactor path adds a 100 to 200 MHz pole and 400 ps of divider delay
       costs about a degree, leaving 47 to 49 degrees at tt.
     - breaks phase_margin
     - Vctrl drives the varactors' source and drain directly and the gates are biased from a fixed
       node. Loop delay beyond Tref/2 is budgeted at 0.4 ns.
     - ``benches/vco_lag.py`` measures the control port's step response; the model takes it with
       the loop model.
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
     - ``benches/cp_tb.sp`` at three corners; the pump bench with the spur is pending.
