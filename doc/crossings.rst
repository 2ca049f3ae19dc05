Crossings
=========

CI runs every bench at tt, slow and fast, where process, supplies and temperature move together:
slow is ss with wcs passives at 1.14 V, vcc 2.375 V and 125 °C, and fast is ff with bcs passives
at 1.26 V, vcc 2.625 V and −40 °C. The specification's ranges also let them move apart, so each
block's shortest bench is run once more at four crossings, outside CI, by ``make crossings``
(``benches/crossings.py``). Every figure here is from the schematic.

=========  =====  =====  ===================  ======  =======  ===========
Crossing   MOS    HBT    Resistors and caps   vdd     vcc      Temperature
=========  =====  =====  ===================  ======  =======  ===========
slow_cold  ss     wcs    wcs                  1.14 V  2.375 V  −40 °C
fast_hot   ff     bcs    bcs                  1.14 V  2.375 V  125 °C
ss_bcs     ss     wcs    bcs                  1.20 V  2.50 V   25 °C
ff_wcs     ff     bcs    wcs                  1.20 V  2.50 V   25 °C
=========  =====  =====  ===================  ======  =======  ===========

A crossing is written as a header in the layout of ``benches/spice.py`` (model sections, .temp,
vdd and vcc), and each bench runs on it as it runs at a corner. The HBT section goes with
the MOS devices, so "ss devices" means ss MOS and wcs HBTs.

How the benches are run
-----------------------

Several benches stand in an ideal current for the bias block and pick it from vcc (67, 100 or
145 µA). That is right at the three corners, where vcc and the resistor corner move together, but
not at a crossing. At slow_cold, for example, the bias block gives every CML block 103.5 µA,
while the pick from vcc would give 67 µA. The script therefore runs the bias bench first and hands
each of those benches the current that the bias block gives its block at the same crossing.

==========  ==============================  ==========================================================
Bench       Blocks                          What runs at each crossing
==========  ==============================  ==========================================================
bias        bias                            ``benches/bias_tb.sp``: currents, Icp·R, vpre, start-up
div         div4g, div2g, ckdummy, lsdummy  ``benches/div_run.py``: 12 ns in 4G mode and in 2G mode
ls          ls                              ``benches/ls_tb.sp``: 12 ns at 2 GHz into a TSPC stage
tspc        tspc, clkrx, fbdiv, refdiv      ``benches/tspc_tb.sp``: 3 GHz, 0.1 GHz, fbdiv and refdiv
pfd         pfd, lockdet, clkrx             ``benches/pfd_run.py``: offset, lock detector, ref4 timing
outmux      outmux                          ``benches/outmux_run.py``: every mode and gate change
cp          cp, lf                          ``benches/cp_tb.sp``: DC window, pulses, filter, turn-on
pump        clkrx, pfd, lockdet, cp, bias   ``benches/pump_fit.py``: the pump bench's gains about lock,
                                            out held at 0.60 V
vco         vco                             ``benches/vco_tb.sp``: band 15 at the window's low end,
                                            band 0 at its high end and band 8 at 0.60 V
==========  ==============================  ==========================================================

The pump's window is 0.35 to 0.85 V at vdd 1.14 V and 0.30 to 0.90 V at 1.20 V, as in the pump
bench, and the oscillator's points follow it. The oscillator is not run with the pump, so the pump
entry holds out at the 0.60 V preset rather than at a lock voltage.

Aims
----

Each figure is held to the aim of the row that the block feeds, or to the bench's own rule where
no row reaches the block.

======  ==================  =================================================================================
Bench   Figure              Aim from
======  ==================  =================================================================================
bias    icp_r_ratio         Icp times R within 3 % (design review DR-1)
bias    vpre_v              preset at 0.60 V within 15 mV (DR-3)
bias    startup_ns          Icp within 5 % inside the bench's 1 us ramp
div     freq4_ghz           divides by 2
div     freq2_ghz           divides by 4
div     iq4_spacing_deg     iq_spacing row
div     duty_i4_pct         iq_duty row
div     duty_q4_pct         iq_duty row
div     iq2_spacing_deg     iq_spacing row, held in training mode
div     duty_i2_pct         iq_duty row, held in training mode
div     duty_q2_pct         iq_duty row, held in training mode
div     vbc_worst_v         switching HBTs under 0.3 V forward Vbc
ls      freq_ghz            follows i2
ls      tspc_ghz            first TSPC stage divides
ls      out_max             CMOS high above 90 % of vdd
ls      out_min             CMOS low under 10 % of vdd
ls      tail_min            tail NMOS headroom, as ls is sized
ls      tail_max            lv MOS rating
ls      vbc_worst           switching HBTs under 0.3 V forward Vbc
tspc    high_ratio          TSPC divides at 3 GHz
tspc    low_ratio           TSPC divides at 0.1 GHz
tspc    fb_ratio            fbdiv divides by 8
tspc    log_ratio           clk_log is fb divided by 4
tspc    ref4_ratio          refdiv divides by 4
tspc    high_q_max          q reaches vdd at 3 GHz
tspc    high_q_min          q reaches ground at 3 GHz
pfd     static_offset_ps    pfd_offset row
pfd     margin_ps           lockdet_margin row
pfd     flag_ps             lockdet_flag row
pfd     ref4_margin_ns      ref4_margin row
outmux  shortest_pulse_pct  glitch row
outmux  swing_i_mv          swing per side (block budget)
outmux  swing_q_mv          swing per side (block budget)
outmux  vbc_max             switching HBTs under 0.3 V forward Vbc
outmux  lv_over_limit       lv MOS rating
cp      mismatch_pct        up against down over the window (DR-11)
cp      leak_na             off leakage (block budget)
cp      q_both_150ps_fc     net charge of a 150 ps up and dn pair, 10 ps of offset at 0.5 mA (pfd_offset row)
cp      c1_over_c2          C2 from C1/13 to C1/12 with the parasitics (block budget)
pump    gain_match          pump_gain_match row
pump    charge_offset_ps    charge_offset row
vco     f_low_ghz           osc_low row
vco     f_high_ghz          osc_high row
======  ==================  =================================================================================

Results
-------

A missed aim is marked in the table, and each bench's CPU time at each crossing is in its
last row. The pfd rows come from a later run than the div, ls and outmux rows, made on the PFD
with its reset delay and the lock detector timed by gates. The bias, cp, pump and vco rows come
from the latest run, on commit ef0e21f: the pump with its replica trim and the clip's keeper, the
filter at 7.3 kOhm and 19.5 pF, and the oscillator with its varactor taps on a string from vss
(see "The run"). "no OP" marks a bench whose DC operating point ngspice did not find.

======  ==================  ================  ===============  ==============  ===============  ===============
Bench   Figure              Aim               slow_cold        fast_hot        ss_bcs           ff_wcs
======  ==================  ================  ===============  ==============  ===============  ===============
bias    icp_r_ratio         0.97 to 1.03      0.9953           1.017           0.9965           1.012
bias    vpre_v              0.585 to 0.615    0.5967           0.5995          0.5974           0.5976
bias    startup_ns          at most 1000      399.8            197.4           239.8            243.6
bias    CPU s                                 3                3               3                3
div     freq4_ghz           3.999 to 4.001    4                4               4                4
div     freq2_ghz           1.999 to 2.001    2                2               2                2
div     iq4_spacing_deg     87 to 93          89.73            89.71           89.67            89.82
div     duty_i4_pct         47 to 53          50.01            50              50               50.01
div     duty_q4_pct         47 to 53          50               50              50               50
div     iq2_spacing_deg     87 to 93          90.63            90.53           90.56            90.58
div     duty_i2_pct         47 to 53          50.03            50.02           50.02            50.03
div     duty_q2_pct         47 to 53          50.02            50.02           50.01            50.02
div     vbc_worst_v         at most 0.3       0.2579           0.2938          0.2665           0.2943
div     CPU s                                 60               48              46               47
ls      freq_ghz            1.999 to 2.001    2                2               2                2
ls      tspc_ghz            0.999 to 1.001    1                1               1                0.9998
ls      out_max             at least 0.9 vdd  1.206            1.179           1.26             1.248
ls      out_min             at most 0.1 vdd   -0.05035         -0.03009        -0.04421         -0.03524
ls      tail_min            at least 0.35     0.4773           0.6182          0.52             0.5254
ls      tail_max            at most 1.32      0.5595           0.6928          0.6005           0.6031
ls      vbc_worst           at most 0.3       -0.1645          -0.08417        -0.2706          -0.2153
ls      CPU s                                 5                5               5                5
tspc    high_ratio          1.99 to 2.01      2.002            2               2.001            2
tspc    low_ratio           1.99 to 2.01      2                2.002           2                2
tspc    fb_ratio            7.96 to 8.04      7.999            7.999           7.999            8.001
tspc    log_ratio           31.8 to 32.2      32               32              32               32
tspc    ref4_ratio          3.98 to 4.02      4                4               4                4
tspc    high_q_max          at least 0.9 vdd  1.189            1.168           1.245            1.236
tspc    high_q_min          at most 0.1 vdd   -0.0436          -0.02795        -0.04071         -0.03395
tspc    CPU s                                 51               51              59               61
pfd     static_offset_ps    -10 to 10         -3.335           3.755           0.3953           -0.7935
pfd     margin_ps           at least 150      233.6            223.3           209.4            188.8
pfd     flag_ps             at most 300       258.9            254.5           233.2            206.8
pfd     ref4_margin_ns      at least 1.5      1.656            1.779           1.692            1.794
pfd     CPU s                                 446              446             460              458
outmux  shortest_pulse_pct  at least 40       47.9             46.17           46.11            47.52
outmux  swing_i_mv          at least 300      325.5            351             342.6            365.6
outmux  swing_q_mv          at least 300      325.8            352.3           340.9            365.9
outmux  vbc_max             at most 0.3       0.3054 (misses)  0.322 (misses)  0.3257 (misses)  0.3198 (misses)
outmux  lv_over_limit       at most 0         0                0               0                0
outmux  CPU s                                 131              157             140              172
cp      mismatch_pct        at most 5         no OP            1.167           no OP            1.189
cp      leak_na             at most 1         no OP            89.5 (misses)   no OP            1.77 (misses)
cp      q_both_150ps_fc     -5 to 5           no OP            -1.776          no OP            -3.049
cp      c1_over_c2          12 to 13          no OP            17.21 (misses)  no OP            18.68 (misses)
cp      CPU s                                 149              125             139              119
pump    gain_match          0.9 to 1.1        no OP            1.053           1.037            1.035
pump    charge_offset_ps    -10 to 10         no OP            5.372           3.512            -2.368
pump    CPU s                                 21               114             118              126
vco     f_low_ghz           at most 7.8       7.128            7.767           7.736            7.126
vco     f_high_ghz          at least 8.2      8.541            9.182           9.168            8.582
vco     CPU s                                 13               12              11               11
======  ==================  ================  ===============  ==============  ===============  ===============

Misses
------

Output multiplexer base-collector bias
   outmux's largest forward Vbc is 0.305 to 0.326 V at the crossings, against the 0.3 V that the
   CML blocks are held to. It is not new there: ``benches/outmux_run.py`` gives 0.305 V at tt,
   0.319 V at slow and 0.299 V at fast (schematic). With ss devices the worst is the select switch
   under an output pair (qis_4, qqs_4) during a mode change, and with ff devices the data pair of
   the 400 µA latches mc and sq at a gate change. The shortest pulse and the swing hold at every
   crossing. A lower latch swing or select level would move the margins that outmux's glitch
   figures rest on, so it is listed here rather than changed.

PFD pulse at fast and hot
   Before the reset delay the locked up pulse at fast_hot peaked at 1.026 V, 90.0 % of the 1.14 V
   supply, because it ended while still rising. A locked pulse now lasts 344 ps there and reaches
   the supply (pfd bench at this crossing, schematic).

Pump
   With the replica trim, up and dn carry equal charge with fb 5.4 ps late at fast_hot, 3.5 ps
   late at ss_bcs and 2.4 ps early at ff_wcs, against 16.0 ps late at ss_bcs before the trim, and
   the DC mismatch over the window is 1.2 % at fast_hot and ff_wcs, against 3.8 to 5.4 % before.
   At slow_cold, and for the pump's own bench at ss_bcs, ngspice finds no DC operating point. At
   slow_cold the pump's DC deck holds up high with pump_clip low. Without the bleed it solves with
   the pump off, because a fired clip timer is then a second DC state, and without the trim
   amplifiers its first point solves and its second does not (the deck by hand, schematic). The
   failure at ss_bcs, at the bench's 0.30 V point, was not looked into. In the loop the timer is
   precharged whenever up and dn are both low, so a fired state does not last there, but the DC
   decks at these two crossings are open. The off leakage is 89.5 nA at fast_hot and 1.8 nA at
   ff_wcs, as before.
   C1/C2 with the parasitics at vctrl is 17.2 and 18.7, above the 12 to 13 of the block budget,
   because the filter was re-sized with C1 about 16 times the capacitance on vctrl for phase
   margin with the wider varactors (see the design failures). Before the trim, an up and dn pair
   of 150 ps from ideal drivers netted -21.2 fC at slow_cold and -29.3 fC at ss_bcs. It is open in
   the pump.

Oscillator
   The oscillator covers 7.80 to 8.20 GHz at every crossing, from 7.13 to 8.54 GHz at slow_cold
   and from 7.77 to 9.18 GHz at fast_hot (``benches/vco_sweep.py`` with the taps on a string from
   vss).

The run
-------

The figures come from ``benches/crossings.py``, the script behind ``make crossings``, with two
ngspice runs at a time. It keeps each run's figures in ``build/crossings/CROSSING/BENCH/result.json``
and prints the tables above with ``--table``. The benches were first run in turn (bias, then div,
ls and tspc, then outmux, then cp, vco and pfd), the pump, oscillator and PFD benches last, which
took about 55 CPU minutes, most of it in the PFD bench. The bias, pfd, cp and pump rows were then
run again on the blocks as they stand in this tree (``benches/crossings.py --benches bias pfd``
and ``--benches cp pump``), which took about 40 CPU minutes. After the pump's replica trim, the
re-sized filter and the oscillator's new taps, the bias, cp, pump and vco rows were run once more
on commit ef0e21f (``--benches bias cp pump vco``), which took about 17 CPU minutes. The div, ls,
tspc, outmux and pfd blocks did not change since their runs.

The outmux miss and the pump's leakage are already there at the corners, so the crossings widen
them rather than open them. The pump's DC decks at slow_cold and ss_bcs are new at the crossings,
and C1/C2 is above the block budget by design since the filter change. The lock detector's
window, which missed at slow_cold, fast_hot and ff_wcs while its delay was an RC, now holds at all
four with 188.8 to 233.6 ps of margin and flags at 206.8 to 258.9 ps.
