# Suclor

Suclor is the clock IP for the PHY of a wide stacked-memory interface on IHP SG13G2. It is an
integer-N charge-pump PLL: an HBT LC oscillator at 8.0 GHz, locked to a 250 MHz reference with a
feedback ratio of 32, feeds two CML quadrature dividers that give I/Q clocks at 4.0 GHz (mission
mode) and 2.0 GHz (training mode). The feedback is taken after the second divider, so the lane
clocks themselves are locked. The supervisor logic is clocked from the oscillator and sees the
reference only through a transistor divide-by-4 and a synchroniser, so it keeps running when the
reference fails.

```
 ref 250M ─► RX ─┬──────────────────────────► PFD ─ up/dn ─► CP ──┬── vctrl ──► VCO 8.0G ──► DIV4G ─┬─ I/Q 4.0G ───────────┐
                 │                            ▲  └─► LOCKDET      LF        (bank[3:0])             │                      ├─► OUTMUX ─► I, Q
                 └─► REFDIV ÷4 ─ ref4 ─┐      RX   fb 250M                                          └► DIV2G ─┬─ I/Q 2.0G ─┘   (gate, mode)
                                       │      ▲                                                               │
                                       │      └── TSPC ÷8 ◄── LS ◄────────────────────────────────────────────┘
                                       │           └─► ÷4 ─ clk_log 62.5M
                                       └─► LOGIC (clk_fb, clk_log) ─► bank, pump_en, preset, gate, mode_sel, lock, ref_lost, cal_fail
 iref ─► BIAS ─► every tail, Icp and the 0.60 V preset
```

Every analog block is a hand-written SPICE subcircuit in `blocks/`, and the parents that connect
them are in `blocks/top/`. The supervisor is `rtl/suclor_ctrl.sv`, and it runs inside ngspice
through d_cosim on Icarus in the loop bench. ref and fb reach the PFD and the lock detector through
equal receivers (RX, `blocks/clkrx.sp`), and REFDIV is clocked from the inverted reference, so it
divides on the rising edge that the PFD locks.

## Results

Every figure below is from the schematic (no block is drawn yet). The loop figures come from the
loop bench, `benches/loop.py`, at tt; the PFD figures from the `pfd` bench, `benches/pfd_run.py`, at
each corner. Both run in `signoff run signoff/suclor.toml`, and the figures below were printed by
the sign-off run of a clean clone (`.ci/run`). The other block figures come from each block's own bench, named in the table.

| Figure | Value | Run | Source |
|---|---|---|---|
| largest phase error, last 32 reference cycles (lock_typical, at most 50 ps) | 19.1 ps | loop bench, tt | schematic |
| power, locked in 4.0 GHz mode with the gate open, 100 fF a side (power, at most 60 mW) | 45.96 mW | loop bench, tt | schematic |
| phase step when the pump is enabled, reference ahead | 198.6 ps | loop bench, tt | schematic |
| phase error under 50 ps | from 35.6 ns after the enable | loop bench, tt | schematic |
| mean phase error, last 32 and last 4 reference cycles | -9.0 and -4.0 ps (fb early) | loop bench, tt | schematic |
| oscillator cycles per fb period after the enable | 32 in every period | loop bench, tt | schematic |
| fb before the enable, band 8 at the preset | -84 ppm from 250 MHz | loop bench, tt | schematic |
| lock and gate | both high from 112.4 ns on, no lock detector flag and I at 4.0 GHz in the last 32 cycles | loop bench, tt | schematic |
| PFD static offset, tt, slow and fast | -1.3, +0.5 and +1.0 ps | pfd bench | schematic |
| ref pin to UP and fb pin to DN, tt | 244 and 245 ps | pfd bench | schematic |
| locked UP and DN width, tt | 160 and 159 ps | pfd bench | schematic |
| lock detector sample after a locked pulse ends, setup counted, tt, slow and fast | 233, 206 and 181 ps | pfd bench | schematic |
| smallest phase error that sets a flag, tt, slow and fast | 254, 252 and 204 ps | pfd bench | schematic |
| ref4 change to clk_fb's sampling edge, 40 and 60 % duty, tt, slow and fast | 1.75, 1.65 and 1.82 ns | pfd bench | schematic |
| band 8 at Vctrl 0.60 V | 7.993 GHz | `benches/vco_sweep.py point`, tt | schematic |
| KVCO at 0.60 V, band 8 | 260 MHz/V | `benches/vco_sweep.py point`, tt | schematic |
| oscillator power | 11.3 mW | `benches/vco_tb.sp`, tt | schematic |
| I/Q spacing at 4.0 GHz, with ckdummy | 89.8 deg | `benches/div_tb.sp`, tt | schematic |
| div4g and div2g power | 8.9 and 5.4 mW | `benches/div_tb.sp`, tt | schematic |
| outmux shortest pulse on gate and mode changes | 47.4 % (36.5 % at slow) | `benches/outmux_run.py`, tt and slow | schematic |

The loop bench starts the whole transistor loop from band 8 (bank_ovr_en) and the bias block's
0.60 V preset. To keep the run short, the bench's Icarus wrapper loads the logic into ACQUIRE at
16 ns, so pump_en rises on the next clk_log edge and preset opens a clk_fb fall later. fb runs free
until then and nothing before the enable depends on the reference, so a first 16 ns run of the same
deck reads fb's phase, and the reference is placed 200 ps ahead of fb for the main run. The run is
too short for 64 in-window cycles, so at 100 ns the wrapper loads the in-window count with 63. The
logic then takes LOCKED by its own rule on the next in-window clk_log cycle and opens the output
gate, and power is taken over the last 32 reference cycles with the outputs switching. The run
stops at 262 ns. The mean error over the last 32 cycles still carries the slow tail of the step
response (the filter's R times C1 is about 100 ns), which is why it is larger than the error at the
end of the run and than the PFD's own offset.

The same bench with a behavioural oscillator and ideal dividers around the transistor PFD, pump,
filter, bias, lock detector and the logic (`make loop-behavioural`, by hand) holds 35.7 ps over its
last 32 cycles and ends 23.3 ps from lock with fb late. Its fb edge is not the TSPC's, for which the
fb receiver is set, so it does not yet stand in for the transistor loop at slow and fast (see
`signoff/pending`).

Every other row of the specification is open and listed, with its reason, in `signoff/pending`.

## Run time

The whole transistor loop holds about 350 MOS devices (with the kit cells between the logic and the
blocks) and 120 HBTs. With d_cosim in the circuit, ngspice drops its trtol to 1 for every device,
and the bench sets `.options xtrtol=7` to keep the default. Run both ways on the first-cut phase
detection, the figures moved by 1.6 ps of hold (42.7 against 44.3 ps) and 0.8 ps of mean error,
and power not at all (`benches/loop.py` with and without `--xtrtol 0`, by hand, schematic). The
steps then sit at the 2.5 ps limit, about 400 a ns, at about 16 ms a step. The loop bench's start
point, first 16 ns run and 262 ns main run took 1725 CPU s in the sign-off run of a clean clone (`.ci/run`).

A clean clone's `.ci/run` of commit d38c828 took 1785 s on this 8-core machine: installing the Python
packages, 107 pytest cases in 1 s, and the sign-off run (1756 s), where the loop bench at tt set the
time and the pfd bench ran beside it at its three corners (613 to 637 CPU s each). The CI aims at 30
minutes, and the loop bench alone takes most of that.

## Sign-off

Suclor needs the `signoff` command, which judges every row of the specification from the project's
benches. Only a run whose last line is SIGNOFF PASS is signed off. While rows are still open, the
run ends in SIGNOFF OPEN and every open item is listed, with its reason, in `signoff/pending`.

## Set-up and commands

The machine needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and `signoff`.
Python packages are installed into `build/venv` from `requirements.txt`.

| Command | What it does |
|---|---|
| `make signoff` | the main job: builds the logic and runs `signoff run` on each configuration in `signoff/` |
| `make test` | the tests: pytest, then `signoff run` on each configuration, then prints `signoff/pending` |
| `make loop-tt` | the loop bench alone at the typical corner, while designing |
| `make loop-behavioural` | the same run with behavioural oscillator and dividers, by hand |
| `make loop-trtol` | the lock run without `xtrtol=7`, to compare, by hand |
| `make pfd` | the PFD bench at tt, slow and fast, by hand |
| `make sizing` | remakes the gm/ID, HBT and CML tables in `sizing/tables/` |

CI runs `.ci/run`, which checks the tools and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/`, `blocks/top/` | leaf subcircuits, and the parents osc, clocks, fbdiv, refdiv and suclor |
| `rtl/` | the supervisor logic |
| `benches/` | ngspice decks and bench scripts, the loop bench in `benches/loop.py` |
| `model/` | waveform measurements (the loop model comes later) |
| `sizing/` | sweeps and tables that the sizes are taken from |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with test inputs in `tests/cases/` |
| `doc/` | design review, design failures |
