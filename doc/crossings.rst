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
last row. The bias, pfd, cp and pump rows come from a later run than the others, made on the PFD
with its reset delay, the pump with its new off switches and mid kicks, the re-sized filter and the
lock detector timed by gates (see "The run").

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
cp      mismatch_pct        at most 5         5.433 (misses)   3.812           5.134 (misses)   3.95
cp      leak_na             at most 1         0.01632          89.44 (misses)  0.03108          1.741 (misses)
cp      q_both_150ps_fc     -5 to 5           -21.24 (misses)  -1.389          -29.29 (misses)  -2.885
cp      c1_over_c2          12 to 13          14.72 (misses)   13.66 (misses)  13.58 (misses)   14.81 (misses)
cp      CPU s                                 62               62              61               66
pump    gain_match          0.9 to 1.1        1.026            1.055           1.019            1.033
pump    charge_offset_ps    -10 to 10         -8.596           3.803           16.02 (misses)   -2.263
pump    CPU s                                 84               85              150              81
vco     f_low_ghz           at most 7.8       7.158            7.764           7.761            7.118
vco     f_high_ghz          at least 8.2      8.538            9.153           9.16             8.541
vco     CPU s                                 10               10              9                9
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
   At the crossings with ss devices the pump's two sides part in short pulses. At slow_cold an up
   and dn pair of 150 ps from ideal drivers nets −21.2 fC (−29.3 fC at ss_bcs). With the PFD
   driving the pump and its longer locked pulses, up and dn carry equal charge with fb 8.6 ps early
   at slow_cold and 16.0 ps late at ss_bcs, against the 10 ps of charge_offset, while the small-
   signal and pulsed gains still agree within 6 % at every crossing. The kick rails follow the
   bias, but the share of each kick that reaches the gate does not follow the MOS corner against
   the MIM corner. A long pulse settles at 85 to 88 % of the DC current at slow_cold and at 105
   to 107 % at fast_hot, and reaching that level within 3 % takes the slower side (dn) 890 and
   725 ps there, longer than the 718 and 346 ps that a locked pulse lasts. The DC mismatch over
   the window is 5.4 % at slow_cold and 5.1 % at ss_bcs, and the off leakage is 89 nA at fast_hot
   and 1.7 nA at ff_wcs. C1/C2 with the parasitics at vctrl moves with the MIM corner against the
   pump's own output capacitance, from 13.6 to 14.8. The pair, the mismatch and the leakage are
   not new at the crossings: at tt, slow and fast the same bench gives −9.7, −14.4 and −4.7 fC for
   the pair, 3.9, 4.6 and 3.8 % of mismatch and 0.19, 19.4 and 0.33 nA of leakage
   (``benches/cp_tb.sp``, schematic). It is open in the pump.

Oscillator
   The oscillator covers 7.80 to 8.20 GHz at every crossing, from 7.12 to 8.54 GHz at ff_wcs and
   from 7.76 to 9.16 GHz at ss_bcs. Band 8 at the 0.60 V preset moves with the MIM corner, from
   7.69 GHz (ff_wcs) to 8.34 GHz (ss_bcs), which the band search takes up.

The run
-------

The figures come from ``benches/crossings.py``, the script behind ``make crossings``, with two
ngspice runs at a time. It keeps each run's figures in ``build/crossings/CROSSING/BENCH/result.json``
and prints the tables above with ``--table``. The benches were first run in turn (bias, then div,
ls and tspc, then outmux, then cp, vco and pfd), the pump, oscillator and PFD benches last, which
took about 55 CPU minutes, most of it in the PFD bench. The bias, pfd, cp and pump rows were then
run again on the blocks as they stand in this tree (``benches/crossings.py --benches bias pfd``
and ``--benches cp pump``), which took about 40 CPU minutes. The other blocks did not change
between the two runs; the oscillator's rows are from before the filter change, which does not
reach the vco bench.

The outmux and pump misses are already there at the corners, so the crossings widen them rather
than open them. The pump's charge balance at ss_bcs is new at the crossings. The lock detector's
window, which missed at slow_cold, fast_hot and ff_wcs while its delay was an RC, now holds at all
four with 188.8 to 233.6 ps of margin and flags at 206.8 to 258.9 ps.
