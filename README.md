# Suclor

Suclor is the clock IP for the PHY of a wide stacked-memory interface on IHP SG13G2. It is an
integer-N charge-pump PLL: an HBT LC oscillator at 8.0 GHz, locked to a 250 MHz reference with a
feedback ratio of 32, feeds two CML quadrature dividers that give I/Q clocks at 4.0 GHz (mission
mode) and 2.0 GHz (training mode). The feedback is taken after the second divider, so the lane
clocks themselves are locked. The supervisor logic is clocked from the oscillator and sees the
reference only through a transistor divide-by-4 and a synchroniser, so it keeps running when the
reference fails.

```
 ref 250M ──┬─────────────────────► PFD ─ up/dn ─► CP ──┬── vctrl ──► VCO 8.0G ──► DIV4G ─┬─ I/Q 4.0G ─┐
            │                        ▲  └─► LOCKDET      LF        (bank[3:0])            │            ├─► OUTMUX ─► I, Q
            └─► REFDIV ÷4 ─ ref4 ─┐  │ fb 250M                                             └► DIV2G ─ I/Q 2.0G ─┘   (gate, mode)
                                  │  └── TSPC ÷8 ◄── LS ◄───────────────────────────────────────┘
                                  │        └─► ÷4 ─ clk_log 62.5M
                                  └─► LOGIC (clk_fb, clk_log) ─► bank, pump_en, preset, gate, mode_sel, lock, ref_lost, cal_fail
 iref ─► BIAS ─► every tail, Icp and the 0.60 V preset
```

Every analog block is a hand-written SPICE subcircuit in `blocks/`, and the parents that connect
them are in `blocks/top/`. The supervisor is `rtl/suclor_ctrl.sv`, and it runs inside ngspice
through d_cosim on Icarus in the loop bench.

## Results

Every figure below is from the schematic (no block is drawn yet). The loop figures come from the
loop bench, `benches/loop.py`, run by `signoff run signoff/suclor.toml` at tt; the block figures come
from each block's own bench at tt, named in the table.

| Figure | Value | Run | Source |
|---|---|---|---|
| oscillator cycles per fb period, whole loop | 32 in every fb period once the band is set | loop bench, first 40 ns, tt | schematic |
| oscillator frequency, band 8 at the 0.60 V preset, whole loop | 8.004 GHz | loop bench, first 40 ns, tt | schematic |
| power before the pump runs, both supplies, 100 fF a side | 45.7 mW | loop bench, first 40 ns, tt | schematic |
| largest phase error, last 32 reference cycles (lock_typical) | not measured | the 400 ns lock run is not in CI, see Run time | |
| power, locked in 4.0 GHz mode (power) | not measured | the same | |
| band 8 at Vctrl 0.60 V | 7.993 GHz | `benches/vco_sweep.py point`, tt | schematic |
| KVCO at 0.60 V, band 8 | 260 MHz/V | `benches/vco_sweep.py point`, tt | schematic |
| oscillator power | 11.3 mW | `benches/vco_tb.sp`, tt | schematic |
| I/Q spacing at 4.0 GHz, with ckdummy | 89.8 deg | `benches/div_tb.sp`, tt | schematic |
| div4g and div2g power | 8.9 and 5.4 mW | `benches/div_tb.sp`, tt | schematic |
| outmux shortest pulse on gate and mode changes | 47.4 % (36.5 % at slow) | `benches/outmux_run.py`, tt and slow | schematic |
| PFD reset pulse | 156 ps | `benches/pfd_tb.sp`, tt | schematic |
| lock detector tap | 455 ps | `benches/pfd_tb.sp`, tt | schematic |

A 150 ns run of the whole transistor loop at tt, by hand (`benches/loop.py --stop 150e-9`,
schematic, 2,146 CPU s), shows the loop acting: the logic enabled the pump at 111 ns with the
reference aimed 178 ps ahead of fb, the PFD answered with 350 ps UP and 134 ps DN pulses, and the
pump's enable transient first pulled Vctrl down 45 mV before it turned up (see doc/failures.rst).
The run was too short to settle. The loop was first closed with a behavioural oscillator and ideal
dividers around the transistor PFD, pump, filter, bias and lock detector and the logic in d_cosim,
where it locked with 8.8 ps of largest phase error over the last 32 reference cycles (by hand,
`benches/loop.py --behavioural`).

Every other row of the specification is open and listed, with its reason, in `signoff/pending`.
The loop bench's CPU time and the CI's total time are given under Run time.

## Run time

The whole transistor loop holds about 400 MOS devices (with the kit cells between the logic and the
blocks) and 118 HBTs. A 20 ns slice at tt, started as a power-up while the bias was still off, took
139 CPU seconds (about 8,100 time steps, 17 ms a step). Started from its operating point, with every
block biased and switching, the first 4 ns took 119 CPU seconds (2,087 steps, 57 ms a step, with
other runs sharing the machine), and the bench's first 40 ns took 707 CPU seconds (19,373 steps,
36 ms a step) in `signoff sim signoff/suclor.toml loop --corner tt`. The 400 ns lock run therefore takes about 2.5 CPU hours, so CI runs
the loop bench's first 40 ns only and `make loop-long` runs the rest by hand. Cutting the loop's
device count is the next step before lock_typical can be a CI row.

A clean clone's `.ci/run` took 514 s on this 8-core machine: installing the Python packages, 44
pytest cases in 1 s, and the sign-off run, whose loop bench took 476 s (473 CPU s of ngspice for the
first 40 ns at tt, with slow and fast printing nothing yet).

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
| `make loop-long` | the 400 ns lock run of the whole transistor loop at tt, outside CI |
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
