Suclor datasheet
================

Suclor is an integer-N charge-pump PLL on IHP SG13G2 that clocks the PHY of a wide stacked-memory
interface. An HBT LC oscillator at 8.0 GHz with a 4-bit band bank is locked to a 250 MHz reference
with a feedback ratio of 32, and CML quadrature dividers give I/Q clocks at 4.0 GHz (mission mode)
and 2.0 GHz (training mode). A supervisor clocked from the oscillator picks the band at start-up,
reports lock, and holds the loop through a loss of reference.

The table of rows (Results) and the paragraphs beside it are from the clean-clone sign-off run of
commit cd2a234 (``signoff run`` on ``signoff/suclor.toml`` and ``signoff/div4g.toml``). Unless it
names another run, every other figure in this datasheet is from the clean-clone sign-off run of
commit 1b6ad95, before the PFD's reset delay, the pump's new gains, the re-sized filter and the
gate-timed lock detector; the timing and relock figures of the supervisor were not rerun since.
Each figure names its bench and corner and says whether it comes from the model, the schematic or
the extracted layout. Every bench that contains the 4.0 GHz divider simulates the netlist extracted from its
layout.

Pins
----

Suclor comes as the analog top (``blocks/top/suclor.sp``) and the supervisor
(``rtl/suclor_ctrl.sv``), which is placed beside it. The PHY connects the reference, the current
reference, the four outputs, the supplies and the supervisor's register ports. Every logic pin is
CMOS at vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 32 32

   * - Pin
     - Direction
     - Domain and level
     - Function
     - Drive or load
   * - ref
     - in
     - vdd CMOS, 250 MHz
     - Reference clock. The loop locks fb to its rising edge, and the reference divider makes ref4
       from the same edge.
     - The benches drive it rail to rail from 100 Ω with 50 ps source edges, which gives a 40 ps
       rise (10 to 90 %) at the pin (pfd bench, tt, schematic). Reference duty cycles of 40 and
       60 % are covered by the ref4_margin row. The load is one receiver inverter.
   * - iref
     - in
     - current, pin at 0.60 V
     - Current reference for every tail, the pump current Icp and the 0.60 V preset. The bias
       block sets its currents from iref times a local 12 kΩ rppd.
     - Drive a bandgap voltage through an rppd of the same size (w 2 µm, l 92.3 µm), so the pin
       sits at 0.60 V at every resistor corner. The benches use 1.2 V through that resistor, which
       is 50 µA at typical.
   * - i_p, i_n
     - out
     - vcc CML
     - I clock at 4.0 GHz (mode 0) or 2.0 GHz (mode 1). While the gate is closed, i_p is held low
       and i_n high.
     - 250 Ω rsil loads to vcc on a 1.7 mA tail. The benches load each side with 100 fF, which
       gives 395 mV per side at 4 GHz (outmux bench, tt, schematic, run of 6e4550a).
   * - q_p, q_n
     - out
     - vcc CML
     - Q clock, a quarter period after I, held like I while the gate is closed.
     - As i_p and i_n.
   * - vcc
     - supply
     - 2.50 V
     - Oscillator, CML dividers, level shifter and outputs.
     - See Supplies and power.
   * - vdd
     - supply
     - 1.20 V
     - CMOS blocks, kit buffers and the supervisor.
     - See Supplies and power.
   * - vss
     - ground
     -
     - Common ground of both supplies.
     -
   * - rst_n
     - in
     - vdd CMOS, asynchronous
     - Supervisor reset, active low. Its release is synchronised to clk_fb and clk_log, which run
       from the oscillator during reset.
     - Hold it low until vcc, vdd and iref are up. Its release starts the sequence below.
   * - oe, mode, bank_ovr_en, bank_ovr[3:0]
     - in
     - vdd CMOS, any clock
     - CTRL fields (see Register map).
     - Each is synchronised to clk_log inside the supervisor.
   * - lock, ref_lost, cal_fail, state[2:0], bank[3:0]
     - out
     - vdd CMOS, clk_log
     - STATUS fields (see Register map).
     - Synchronise them to the register block's clock before they are read.

The other ports of the top connect it to the supervisor alone. Each passes through a kit buffer
(sg13g2_buf_1) inside the top. In the loop bench they reach the supervisor in Icarus through
d_cosim bridges with 10 ps delays.

.. list-table::
   :header-rows: 1
   :widths: 22 10 20 48

   * - Top port
     - Direction
     - Supervisor port
     - Signal
   * - clk_fb_d
     - out
     - clk_fb
     - fb, the TSPC divider's 250 MHz output that the PFD compares with ref
   * - clk_log_d
     - out
     - clk_log
     - 62.5 MHz logic clock, fb divided by 4
   * - ref4_d
     - out
     - ref4
     - ref divided by 4
   * - late_d, early_d
     - out
     - late, early
     - lock detector flags, set by a phase error wider than the lock window
   * - bank0_l to bank3_l
     - in
     - bank[3:0]
     - oscillator band
   * - pump_en_l
     - in
     - pump_en
     - pump enable, low tristates the pump
   * - pump_clip_l
     - in
     - pump_clip
     - turns the pump off on a long lone UP or DN pulse (see Pump clip and a missing edge)
   * - preset_l
     - in
     - preset
     - holds Vctrl at the 0.60 V preset
   * - gate_l
     - in
     - gate
     - output gate
   * - mode_sel_l
     - in
     - mode_sel
     - 0 for the 4.0 GHz outputs, 1 for 2.0 GHz

The supervisor goes through the kit's stock OpenROAD flow (flow bench). It routes with no DRC,
antenna or unrouted-net violation, with 0.100 ns of setup slack at slow and 0.111 ns of hold
slack at fast under a 5 % derate (flow bench at commit ef0cc9d, routed logic). The worst setup
path runs from the ref4 history, registered on clk_fb's falling edge, through the sequencer's next
state to gate in the 2 ns before clk_log rises. The constraints take clk_log as clk_fb divided by
4, lagging clk_fb by the 86 to 166 ps measured at the feedback divider's outputs (tspc bench
deck, schematic, fast and slow; both clocks then pass one kit buffer each), and ref4, late and
early as asynchronous into the first stage of their synchronisers. The wires between the
supervisor and the top are not drawn.

Supplies and power
------------------

Suclor runs from two supplies, each within 5 % of nominal, from −40 to 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 10 10 18 62

   * - Supply
     - Nominal
     - Range
     - Feeds
   * - vcc
     - 2.50 V
     - 2.375 to 2.625 V
     - oscillator, both CML dividers, ckdummy, lsdummy, the level shifter's input stage, the output
       multiplexer, and the bias block's current outputs to them
   * - vdd
     - 1.20 V
     - 1.14 to 1.26 V
     - receivers, reference divider, PFD, lock detector, pump, the level shifter's CMOS stage, TSPC
       dividers, kit buffers, the bias block's amplifiers, and the supervisor

The benches run at three corners, where process, supplies and temperature move together.
``doc/crossings.rst`` records each block's shortest bench at the crossings where they move apart.

.. list-table::
   :header-rows: 1
   :widths: 10 10 26 12 12 16

   * - Corner
     - MOS
     - HBT, resistors and capacitors
     - vdd
     - vcc
     - Temperature
   * - tt
     - tt
     - typical
     - 1.20 V
     - 2.50 V
     - 25 °C
   * - slow
     - ss
     - wcs
     - 1.14 V
     - 2.375 V
     - 125 °C
   * - fast
     - ff
     - bcs
     - 1.26 V
     - 2.625 V
     - −40 °C

The oscillator's varactor taps sit on a resistor string from vss, fed by a cascoded copy of the
bias current, so the lock point barely follows vcc. The band that the search keeps moves 2.5 and
1.8 MHz/V of vcc at tt, 1.6 and 4.0 MHz/V at slow and 6.3 and 0.7 MHz/V at fast, at −40 and
125 °C (supply_pushing, vco bench by signoff sim, schematic). 5 mV of ripple on vcc at the worst
frequency from 1 to 20 MHz gives a sideband at I of −56.5, −51.0 and −61.6 dBc at tt, slow and
fast through the closed loop (supply_spur, model bench by signoff sim with the replica-trimmed
pump, from AC runs of the taps and the loop model). The bias current itself still rises about
11 % a volt of vcc, because the bias block's vcc outputs have no cascode.

Locked in 4.0 GHz mode with the gate open and 100 fF on each output side, Suclor draws 50.28 mW
from vcc and vdd together at tt (loop bench, schematic with the divider extracted), averaged over
the last 32 reference cycles of the lock run. That figure contains the kit buffers, but not the
supervisor, which runs in Icarus, and not the source of iref. The power row is set at tt alone, so
no bench measures the whole of Suclor at slow or fast, and the loop bench prints no split by supply
or by block. The div bench prints what the dividers and their dummies draw from vcc in 4.0 GHz
mode, in its own circuit with the divider extracted. There the bias block is stood in for by ideal
bias currents of 100, 67 and 145 µA at tt, slow and fast, so its slow and fast figures show the
trend rather than Suclor's own draw. Nothing else is split by any bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block (div bench)
     - tt
     - slow
     - fast
   * - div4g, 4.0 GHz divider
     - 9.02 mW
     - 6.69 mW
     - 12.35 mW
   * - div2g, 2.0 GHz divider
     - 5.35 mW
     - 4.03 mW
     - 7.24 mW
   * - ckdummy on q4
     - 2.29 mW
     - 1.50 mW
     - 3.47 mW
   * - lsdummy on q2
     - 0.74 mW
     - 0.47 mW
     - 1.13 mW

Register map
------------

Suclor has one control register (CTRL) and one status register (STATUS) in the die's register
block, and each field is a port of the supervisor. The supervisor passes every CTRL field through
a two-stage synchroniser on clk_log, so a write takes effect two or three clk_log cycles later.
bank_ovr must be written before bank_ovr_en is set, or under reset, because its bits are
synchronised one by one. STATUS fields change on clk_log, which is not the register block's
clock, so the register block must synchronise them before they are read.

.. list-table:: CTRL
   :header-rows: 1
   :widths: 14 8 10 68

   * - Field
     - Bits
     - Reset
     - Meaning
   * - oe
     - 0
     - 0
     - Output enable. The output gate opens when oe is set and the loop is locked, and closes
       whenever either falls.
   * - mode
     - 1
     - 0
     - 0 selects the 4.0 GHz I/Q outputs, 1 the 2.0 GHz training outputs. The change reaches the
       output multiplexer as mode_sel and takes effect through its retiming latches.
   * - bank_ovr_en
     - 2
     - 0
     - Skips the band search and uses bank_ovr, for bring-up. The time-out still applies: the
       first one presets Vctrl again for 16 clk_log cycles in SEARCH, and a second in a row sets
       cal_fail.
   * - bank_ovr
     - 7:4
     - 1000
     - Band used while bank_ovr_en is set.

.. list-table:: STATUS
   :header-rows: 1
   :widths: 14 8 10 68

   * - Field
     - Bits
     - Reset
     - Meaning
   * - lock
     - 0
     - 0
     - The loop has been in window for 64 consecutive clk_log cycles, and has not since left the
       window for two consecutive cycles or shown a ref4 gap with an out-of-window cycle.
   * - ref_lost
     - 1
     - 0
     - The reference is missing (no rising ref4 edge for 8 clk_fb cycles) and the loop is in
       HOLD. It falls when ref4 edges have been back for 4 clk_log cycles.
   * - cal_fail
     - 2
     - 0
     - The band search cannot reach the target, or two acquisitions in a row timed out. It stays
       set until rst_n.
   * - state
     - 6:4
     - 000
     - Sequencer state, see below.
   * - bank
     - 11:8
     - 1000
     - Band driven to the oscillator: the trial code during the search, then the band kept, or
       bank_ovr when bank_ovr_en is set. Higher codes add bank capacitance and lower the
       frequency.

Sequencer states
~~~~~~~~~~~~~~~~

After rst_n the sequencer waits in RESET with Vctrl held at the 0.60 V preset until ref4 has
shown an edge in 4 consecutive clk_log cycles. It then runs the band search, closes the loop in
ACQUIRE and raises lock in LOCKED. A clk_log cycle is in window when it holds exactly one rising
ref4 edge and the lock detector flags neither late nor early in it. Only rising edges of ref4 are
counted, here and wherever this datasheet speaks of ref4 edges, so its duty does not matter.

.. list-table::
   :header-rows: 1
   :widths: 8 12 9 10 9 8 44

   * - state
     - Name
     - pump_en
     - pump_clip
     - preset
     - gate
     - Leaves
   * - 0
     - RESET
     - 0
     - 0
     - 1
     - 0
     - to SEARCH (to ACQUIRE with bank_ovr_en) once ref4 is present
   * - 1
     - SEARCH
     - 0
     - 0
     - 1
     - 0
     - to ACQUIRE with the band kept, or to FAIL when an end band reads 2 or more counts short
       of the target
   * - 2
     - ACQUIRE
     - 1
     - 0, or 1 after a ref4 gap in LOCKED
     - 0
     - 0
     - to LOCKED after 64 consecutive in-window cycles; after 256 cycles without lock, to SEARCH,
       or to FAIL when the previous acquisition also timed out
   * - 3
     - LOCKED
     - 1
     - 1
     - 0
     - oe
     - to ACQUIRE with pump_clip kept high on a ref4 gap in an out-of-window cycle or in the cycle
       after one, and with the full pump after two consecutive out-of-window cycles without a
       gap. Once LOCKED has lasted 256 cycles, the next time-out searches again instead of
       failing.
   * - 4
     - HOLD
     - 0
     - 0
     - 0
     - 0
     - to ACQUIRE with the same band once ref4 is back for 4 cycles
   * - 5
     - FAIL
     - 0
     - 0
     - 1
     - 0
     - only by rst_n

LOCKED keeps lock and the gate through one out-of-window cycle, so that a stray flag from the lock
detector does not stop the PHY's clocks, and leaves after two in a row. A missing reference edge is
told apart by the ref4 gap that it leaves, and it closes lock and the gate within two clk_log
cycles (see Pump clip and a missing edge).

ACQUIRE gives up after 256 cycles without lock, because a band that cannot reach the target
leaves the loop railed. It then runs the search again, and a second time-out in a row sets
cal_fail. A lock that lasts 256 cycles in LOCKED shows that the band was good and clears the
retry. For example, if the lock point drifts past the pump's reach long after start-up, LOCKED
falls to ACQUIRE, which times out, searches and relocks on the neighbouring band, and a second
drift later does the same instead of ending in FAIL. A railed loop that only passes through lock
cannot stay in window for 256 more cycles, so it still ends in FAIL.

FAIL ignores the reference. It holds Vctrl at the preset with the pump off and the gate closed, and
keeps the last band, so the oscillator and clk_log keep running at a known frequency. Loss of
reference and HOLD are described under Reference loss and relock.

Band search
~~~~~~~~~~~

For each code bit from the MSB, the search sets the trial code, waits 16 clk_log cycles for the
oscillator to settle, and counts clk_fb cycles between two ref4 edges that are 64 periods apart
(128 for the LSB). Both edges pass the same synchroniser, so a count is good to one. At lock a
ref4 period holds 4 clk_fb cycles, so the target is 256 counts in a 64-period window and 512 in a
128-period window, and one count in the long window is 15.6 MHz of oscillator frequency. A band
that counts at or above the target keeps its bit. The search then counts the neighbouring band
toward the target in a 128-period window and keeps whichever of the two is closer. The LSB trial
is always an odd code, so band 0 is only reached as the neighbour of band 1, and band 15 has no
neighbour above it. When band 15 reads fast the search keeps it after four windows and never
wraps to band 0.

For example, with band 5 at 8020 MHz and band 6 at 7925 MHz the trials are bands 8, 4, 6 and 5,
band 5 reads 513 or 514 counts and band 6 reads 507 or 508, so band 5 is kept. An end band that
is kept and still reads 2 or more counts short of the target on the far side (band 0 at 510 or
less, band 15 at 514 or more) sets cal_fail.

Timing
~~~~~~

The table gives the sequencer's own time with clk_log and ref4 both at 62.5 MHz (16 ns), as the
Icarus testbench (``tests/cases/ctrl_tb.sv``) counts it. The search steps come from its flat-bank
case, where every band runs at 8.0 GHz and the search ends after four windows, and the whole search
adds the neighbour's window, which takes as long as the LSB trial. The other rows come from its
time-out, loss, return, missing-edge and retune cases. During the search clk_log runs at the trial band's
frequency, so the settling wait scales with it while the windows do not.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Step
     - clk_log cycles
     - Time
   * - Reset release and reference present (2 synchroniser and 4 edge cycles)
     - 6
     - 0.10 µs
   * - Trial of bit 3, 2 or 1 (16 settling, 64 window, 2 to read and judge the count), each
     - 82
     - 1.31 µs
   * - Trial of bit 0, and the neighbouring band (16, 128, 2), each
     - 146
     - 2.34 µs
   * - Whole search, five windows
     - 538
     - 8.61 µs
   * - ACQUIRE to lock, loop already in window
     - 64
     - 1.02 µs
   * - ACQUIRE time-out
     - 256
     - 4.10 µs
   * - Missing reference edge to lock and the gate falling (3 to 9 clk_fb cycles and 150 ps)
     - 0.76 to 2.26
     - 12.15 to 36.15 ns
   * - Last ref4 edge to ref_lost, at most
     - under 4
     - 0.06 µs
   * - First returning ref4 edge to ACQUIRE, from HOLD
     - 4 to 5
     - 0.06 to 0.08 µs
   * - Target moved past the band's reach, to lock again (2 to leave LOCKED, the time-out, a
       whole search and 64 in-window cycles)
     - 859
     - 13.7 µs

Reset release to lock thus takes 608 clk_log cycles (9.73 µs) of sequencer time, and the loop's
settling in ACQUIRE adds to it (see Start-up). A start that needs the second search spends
256 + 538 cycles (12.7 µs) more and misses the specification's 15 µs, and a loop that fails twice
raises cal_fail 1594 cycles (25.5 µs) after reset release. A lock point that moves out of reach in
service costs 859 cycles (13.7 µs) from the move to lock again, and the logic bench's retune case
gives 13.6 µs at tt (loop model with the logic in Icarus).

Start-up
--------

Suclor starts on its own once vcc, vdd and iref are up. The oscillator runs from the bias block,
which needs no start-up circuit, so clk_fb and clk_log run before the reference arrives and while
rst_n is low. Under reset the supervisor holds Vctrl at the 0.60 V preset with the pump off, band 8
(1000) selected and the gate closed. Set oe before or during the start if the outputs should open
at lock. The steps after rst_n is released are:

.. list-table::
   :header-rows: 1
   :widths: 16 52 14 18

   * - Step
     - What happens
     - clk_log cycles
     - Time at 62.5 MHz (Icarus testbench)
   * - Reset release
     - Two synchroniser cycles, then RESET waits for a ref4 edge in 4 consecutive cycles.
     - 6
     - 0.10 µs
   * - Band search
     - SEARCH tries each bit from the MSB and then the neighbouring band, in five windows of 64 or
       128 ref4 periods.
     - 538
     - 8.61 µs
   * - Acquisition
     - ACQUIRE enables the pump and releases the preset, and the loop settles from 0.60 V into the
       lock window.
     - set by the loop
     -
   * - Lock flag
     - 64 consecutive in-window cycles, then LOCKED and lock.
     - 64
     - 1.02 µs
   * - Gate opening
     - gate rises on the same clk_log edge as lock when oe is set. The output multiplexer then
       opens I and Q at phase 6 and 7 of the 2.0 GHz period, once its retiming latches have passed
       the change.
     - 0
     - not measured

The model bench closes the supervisor in Icarus around the loop model, which takes its parameters
from that corner's schematic runs, and starts the reference at a seeded random phase. It gives
the time from rst_n release to lock (the cold_start row).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Model bench, cold start
     - tt
     - slow
     - fast
   * - rst_n release to lock
     - 10.30 µs
     - 10.17 µs
     - 10.03 µs
   * - Band kept
     - 8
     - 5
     - 13
   * - Band nearest 8.0 GHz at the preset, in the model's band table
     - 8
     - 4
     - 12

The bench prints only the total, so no bench gives the steps separately at each corner. Apart from
the loop's settling in ACQUIRE, the steps are counted in ref4 periods and clk_log cycles, and only
the 16 settling cycles of each trial run at the trial band's own frequency. The loop bench's lock
run at tt shows lock and gate rising together (112.2 ns, schematic with the divider extracted), and
no bench prints when the outputs start to switch. The model starts with the oscillator already
running, and the loop bench starts it from its operating point rather than from power-up, so the
oscillator's start is not measured by any bench. The start-up budget carries 0.3 µs for it. Times
in the model are read on clk_log's falling edge and can be up to 8 ns late.

At slow and fast the search kept band 5 and band 13, 49 and 41 MHz below 8.0 GHz in the model's
band table, while bands 4 and 12 lie nearer (42 and 28 MHz above). Both differences are smaller
than one count of the long window (15.6 MHz), which is the resolution of the search, and the loop
locked on the band it kept. The cocotb cases accept any band within one count of the nearest, and
the model bench prints no cold-start or relock time from a case that fails its own checks.

Modes and the output gate
-------------------------

Mode 0 is the mission mode, with I and Q at 4.0 GHz from the first divider. Mode 1 is the training
mode, with I and Q at 2.0 GHz from the second divider. Both dividers run in either mode and the
feedback is always taken after the second one, so a mode change needs no relock and does not
disturb the loop. A write to CTRL.mode reaches the output multiplexer as mode_sel two or three
clk_log cycles later.

The output gate opens when the loop is LOCKED and oe is set, and closes on the next clk_log edge
after either falls. It is closed in every other state, and while it is closed every output pair is
parked with its p side low.

The output multiplexer retimes every change separately for I and Q, with latches clocked by the
divider outputs, so that each output switches only where the two clocks it chooses between are at
the same level. Phases are eighths of the 2.0 GHz period, counted from the i4 rising edge that
clocks i2, so q4 rises at phase 1 and q2 at phase 2.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - I switches in
     - Q switches in
   * - mode 0 to 1 (4.0 to 2.0 GHz)
     - phases 0 to 1 (i4 and i2 high)
     - phase 2 (q4 and q2 high)
   * - mode 1 to 0 (2.0 to 4.0 GHz)
     - phases 6 to 7 (i4 and i2 low)
     - phase 5 (q4 and q2 high)
   * - gate open or closed
     - phase 6
     - phase 7

mode and gate are asynchronous to the clocks, so each first passes a latch of its own that closes
half a 2.0 GHz cycle before the retiming chain takes it. That adds up to 250 ps of latency and
gives a change that lands on a closing edge time to settle. The glitch bench changes the gate and
the mode at all eight phases both ways and at 16 random phases, on the transistor dividers, and
the shortest output pulse is 45.75, 42.09 and 47.16 % of the longer period it touches at tt, slow
and fast (glitch bench, schematic with the divider extracted), against at least 40 %.

The I/Q spacing and duty of each mode are below. The mismatch rows judge the divider's outputs. At
the pins the multiplexer spreads them much further, and no row judges the pins yet (``iq_pins`` on
``signoff/pending``). The mismatch rows are from the clean-clone run of commit ef0e21f, whose iq
bench gave the same divider figures as that of cd2a234.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - fast
     - Bench and source
   * - 4.0 GHz spacing at the divider, 16 mismatch samples (iq_spacing)
     -
     - 88.64 to 92.03°
     -
     - iq, extracted divider
   * - 4.0 GHz duty at the divider, the same samples (iq_duty)
     -
     - 49.42 to 50.59 %
     -
     - iq, extracted divider
   * - 4.0 GHz spacing at the pins, the same samples
     -
     - 86.79 to 101.57°
     -
     - iq, extracted divider, multiplexer schematic
   * - 4.0 GHz duty at the pins, the same samples
     -
     - 43.12 to 49.94 %
     -
     - iq, extracted divider, multiplexer schematic
   * - 4.0 GHz spacing at the pins, no mismatch
     - 90.75°
     - 91.87°
     - 90.41°
     - quad, extracted divider, multiplexer schematic
   * - 4.0 GHz duty of I and Q at the pins, no mismatch
     - 49.07 and 48.84 %
     - 46.93 and 46.31 %
     - 49.68 and 49.53 %
     - quad, extracted divider, multiplexer schematic
   * - 2.0 GHz spacing at the divider (iq2_spacing)
     - 90.52°
     - 90.74°
     - 90.37°
     - div, schematic with the divider extracted

Reference loss and relock
-------------------------

The supervisor runs from the oscillator, so it keeps working when the reference stops. Once ref4
edges are missing (the rule is given under ref_lost in STATUS), RESET, SEARCH and ACQUIRE go
straight to HOLD. LOCKED gets there through ACQUIRE, because the first missing edge has already
closed the gate as described below. In HOLD ref_lost is set, lock falls, the gate is closed, the
pump and its clip are off and the band is kept. From ACQUIRE the full pump sinks Icp until HOLD
is reached and drives Vctrl toward the rail, and once the pump is off C2 shares its charge with
C1, so Vctrl rests between the rail and the old lock point. From LOCKED the clipped pump stops
after the clip time, so Vctrl stays near its lock point and the oscillator keeps close to its
locked frequency until the reference returns.

When ref4 edges have been back for 4 clk_log cycles, ref_lost falls and the sequencer returns to
ACQUIRE with the same band, without a new search. lock rises again after 64 in-window cycles, and
the gate reopens with it if oe is still set. The model bench runs a 2 µs loss that starts in
LOCKED (the relock row). The figures below are from its runs at each corner with the clip at the
300 ps aim (schematic block parameters), and its closed loop repeated on commit ef0cc9d from the
same parameters gives the same figures.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Model bench, 2 µs loss in LOCKED
     - tt
     - slow
     - fast
   * - Gate closed, ahead of ref_lost
     - 24.0 ns
     - 24.0 ns
     - 24.0 ns
   * - Start of the loss to ref_lost
     - 48.0 ns
     - 64.0 ns
     - 48.0 ns
   * - Vctrl at the end of the loss
     - 0.612 V
     - 0.447 V
     - 0.488 V
   * - Vctrl's settled move from its lock point
     - 8.7 mV
     - 5.4 mV
     - 13.9 mV
   * - End of the loss to lock (relock)
     - 1.15 µs
     - 1.17 µs
     - 1.56 µs

The specification asks for detection within 32 reference periods (128 ns). The detection and Vctrl
figures are in ``cold_start/results.json`` in the model bench's run folder, and the relock times
are its printed figures.

A loss that starts in ACQUIRE relocks in the same way, in 1.16, 1.38 and 1.14 µs at tt, slow and
fast (logic bench at commit ef0cc9d, loop model with the logic in Icarus). A loss that starts in
RESET or SEARCH is an exception. HOLD then keeps the preset on and the band at 1000, and the
search starts again from its MSB when the reference returns, because a half-finished code is no
band. Such a loss costs a whole cold start, 9.72 to 10.19 µs from the end of the loss over the
same bench's cases at the three corners.

Pump clip and a missing edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A missing reference edge leaves DN high on its own for a whole reference period. With the full
pump that is Icp times 4 ns (2 pC), which drives Vctrl to the rail. While
pump_clip is high, the pump turns both sides off once UP or DN has been high without the other
for longer than its clip time, and keeps them off until the PFD resets, so the edge costs only
Icp times the clip time. The timer cuts a lone part past lockdet's flag threshold at each corner,
so that a locked pulse is never cut. The pump bench measures the clip on a long lone pulse with
clip high: the up side's current falls to half 645, 886 and 484 ps after up rises, and the charge
that it lets through is Icp times 391, 560 and 307 ps at tt, slow and fast (pump bench by signoff
sim on the replica-trimmed pump, schematic). The model bench takes the same measurement from its
own gains run and gives it to the time-domain loop as clip_s. pump_clip is high in
LOCKED and in the ACQUIRE that follows a missing edge. It is low in every other state, and in
every other ACQUIRE (acquisition, a relock after HOLD, and after a phase disturbance), where the
loop needs the full pump.

A side that the clip has turned off stays off when pump_clip falls first, until UP and DN are both
low. Only a weak bleed, which gives the pump a single DC state with pump_clip low, ends that wait,
after 0.6, 1.1 and 1.8 µs at fast, tt and slow (a scratch deck of the pump alone, schematic).

The edge is told apart from a stray flag by the ref4 gap that it leaves. Every rising ref4 edge
after it comes one reference period late, so ref4 shows more than four clk_fb cycles without a
rising edge, read through the same synchroniser as the window. A gap in an out-of-window cycle,
or in the cycle after one, closes lock and the gate on that cycle's clk_log edge. The band and the
phase are still good, so the sequencer relocks in ACQUIRE with pump_clip still high and raises
lock and the gate again after 64 in-window cycles, without a search. Two out-of-window cycles in
a row without a gap are a real phase disturbance and relock with the full pump.

The latency from the missing edge to the gate follows from the lock placement. fb sits on the
reference, the clk_fb falling edges lie 2 ns after each reference edge (T + 2 ns + k x 4 ns for an
edge missing at T), and ref4 and the lock detector's flags reach their synchronisers ahead of the
falling edge that follows their reference edge (ref4 about 1.75 ns ahead, see the ref4_margin
row).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Time after T
     - Step
   * - 2 ns
     - The early flag is captured, because DN is still high at the lock detector's sample.
   * - 6 ns
     - The flag passes the synchroniser's second stage.
   * - 10 ns
     - The flag enters the window history.
   * - 10 to 22 ns
     - The ref4 gap enters its history, at 10 ns when the missing edge is the one that would have
       raised ref4 and at 22 ns when it is the one after.
   * - 12.15 to 36.15 ns
     - The clk_log cycle that holds the gap ends, 2.15 ns after a falling edge and up to three
       falling edges later, and lock and the gate fall on that edge.

The gate thus falls 12.15 ns after the missing edge at best and 36.15 ns at worst, when the gap
comes in the first slot of its clk_log cycle. A ref4 that reached its synchroniser just after its
sampling edge, outside the ref4_margin row, would move the gap one clk_fb cycle later (40.15 ns),
still within the cycle after the flag. The Icarus testbench, which leaves out one edge in each
of the four slots after a rising ref4 edge against each of the four clk_log phases, gives
exactly that range. The logic bench runs the same 16 misses on the loop model, whose corner files
carry the plan's loop (Icp 0.5 mA, 9.9 kOhm and 10.1 pF) with the clipped charge that the pump
bench measured at each corner (logic bench by signoff sim with the replica-trimmed pump's clip,
loop model with the logic in Icarus).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Logic bench, one missing edge in LOCKED, 16 phases
     - tt
     - slow
     - fast
   * - Missing edge to the gate falling
     - 12.19 to 36.18 ns
     - 12.19 to 36.18 ns
     - 12.20 to 36.19 ns
   * - Largest time error at I while the gate is open
     - 47.8 ps
     - 46.6 ps
     - 54.3 ps
   * - Largest move of Vctrl's settled value
     - 17.8 mV
     - 17.3 mV
     - 20.2 mV
   * - Gate closed to lock again
     - 1.02 µs
     - 1.02 µs
     - 1.02 µs

The time error stays under a quarter period of I (62.5 ps), and Vctrl's move is the clipped
charge over C1 + C2. The plan's C1 is about half the filter's 19.5 pF, so for the same charge
these moves are larger than the filter's. The holdover bench runs the same event on the whole transistor loop, started in
lock with the ten-cycle deck, at each corner: I's largest time error while the gate is open is
30.7, 33.9 and 28.9 ps, and with the reference stopped Vctrl is 13.6, 11.9 and 16.5 mV from its lock value 100 ns later, at
tt, slow and fast (rows missing_edge_slip and holdover_vctrl, schematic). A reference that stops in LOCKED
is seen first as a gap, so the gate closes 24 ns ahead of ref_lost (see the table above).


Results
-------

The table holds every row of the specification's limits and of the drawn divider's own
configuration, in their order. At each corner it gives the worst figure, the range over the
samples for the mismatch rows, and the worse of the two temperature ends for the oscillator rows.
A blank corner is one that the row does not judge. The model's jitter is an estimate from
simulated sensitivities and device noise, not the jitter of a noiseless run.

.. include:: rows.rst

Every row that is not met or not measured yet stands on ``signoff/pending`` with its reason. The
model meets model_match at every corner: its answer to the loop bench's phase step differs from
the transistors' by 10.62, 17.23 and 8.75 percent of the step at tt, slow and fast, with its
parameters measured on the band that the transistor runs use. The whole transistor loop at tt
missed lock_typical in that run (56.41 ps against 50), because its run ended in the step's slow
tail; the run is now longer and has not been through a clean-clone run (see the design failures,
"Lock run at tt after the replica trim"). The project's row model_gain_check is missed at 5.99,
8.74 and 7.92 percent: at tt and slow the ten-cycle transistor runs hold KVCO within 1.9 percent
and the divider chain's delay within 0.2 percent of the model's, but the charge per cycle that
their 50 ps step adds, read from the filter's nodes, falls short of the model's (see the design
failures, "Charge per cycle in the ten-cycle runs").

One open item on ``signoff/pending`` matters to the PHY beyond the rows: the I/Q spread at the
pins, described under Modes and the output gate (``iq_pins``). The bands that the search can keep
for 8.0 GHz now reach 68.9 to 81.3 MHz within 0.25 V of the preset, more than the search's
residual plus the drift from −40 to 125 °C and the pushing over vcc's whole range, so a part whose
search ended with the largest residual keeps lock across the whole temperature range (reach_margin
of the vco bench, and the temperature cases of the logic bench).

The project's own rows in ``signoff/suclor.toml`` (lock_quiet, model_gain_check, pfd_offset,
lockdet_margin, lockdet_flag, ref4_margin, pump_gain_match, charge_offset, iq2_spacing,
missing_edge_slip, holdover_vctrl, supply_pushing, supply_spur, reach_margin and band_settling)
are judged in the same run and are not in this table. Their figures are in the README.

The 4.0 GHz divider
-------------------

The quadrature divider that makes the 4.0 GHz I/Q clocks is the one drawn block of Suclor, so its
I/Q rows are judged on the netlist extracted from its layout (capacitance only). The layout is
drawn by ``layout/div4g.py`` and is shown in ``doc/plots/div4g_layout.png``. The master latch (I)
and the slave latch (Q) are mirror images about the block's centre line, and the clock routes, the
latch cross-connections and the four output routes are matched in length and neighbours. The
extraction puts 5.25 and 5.24 fF on ck_p and ck_n and 10.45 and 10.79 fF on i_p and q_p.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Size
     - 56.2 × 59.3 µm, 3332.7 µm² (bounding box)
   * - Devices
     - 28 npn13G2, 3 NMOS, 2 MIM capacitors, 15 resistors
   * - Clock inputs (ck_p, ck_n)
     - Metal5 at the bottom edge, AC-coupled inside the block
   * - Outputs (i_p, i_n, q_p, q_n)
     - Metal4 at the top edge, one emitter follower of four devices each
   * - ibias
     - Metal2 at the left edge
   * - vcc, vss
     - 2 µm rails along the top (Metal5) and the bottom (Metal3)

The size is the bounding box that ``signoff run signoff/div4g.toml`` measured on the GDS from
``make gds`` (its LVS check, figure div4g.area_um2) in the sign-off run of a clean clone of commit
1b6ad95. The same run gave 89.79, 89.71 and 89.89 deg of I/Q spacing at tt, slow and fast for the
extracted divider alone (quad bench), and the iq bench gave 87.50 to 91.72 deg and 49.38 to
50.83 % duty over 16 mismatch samples at slow.
