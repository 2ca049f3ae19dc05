"""Loop bench: the whole Suclor loop in transistors with the supervisor in d_cosim, and the
settling and ten-cycle runs that stand in for it at every corner."""

import argparse
import multiprocessing
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import ROOT, STDCELL, SimulationError, corners, run  # noqa: E402
from benches.cosim.smoke import PROBE, compile_rtl, read_vcd  # noqa: E402
from benches.vco_sweep import deck as oscillator_deck, measures as oscillator_measures  # noqa: E402
from benches.measure import (WaveformError, average_power, chain_delay, crossings, cycle_means,  # noqa: E402
                             cycles_per_period, fall_time, falling_edges, hold_error, phase_errors,
                             read_wrdata, rising_edges, worst_count)

REF_PERIOD = 4e-9
CLK_LOG_PERIOD = 16e-9
HOLD_CYCLES = 32
HOLD_LIMIT = 50e-12
STEP_ERROR = 200e-12
REF_EDGE = 50e-12
PRESET = 0.60

# The logic's SEARCH_START, which the bank reads until the override is through its synchroniser
PRESET_BAND = 8

# The sequencer is loaded into ACQUIRE here, and pump_en rises on the next clk_log edge
ACQUIRE_AT = 16e-9

# The reference is aimed at fb's edge here, inside the clk_log cycle in which the pump is enabled
AIM_AT = ACQUIRE_AT + 12e-9

# The in-window count is loaded with 63 here, so that lock and the output gate can follow in the run
LOCK_LOAD_AT = 100e-9

# Run after the latest possible pump enable. Lock and the gate follow the load within a clk_log
# cycle, and the hold window is the last 32 reference cycles. The step leaves a tail that decays
# with the filter's R C1 (142 ns at tt): with the replica-trimmed pump the run that ended 230 ns
# after the enable held 56.4 ps over its last 32 cycles, with -27 ps over the last four
# (clean-clone run of commit cd2a234, tt, schematic), so the run is 90 ns longer.
LOCK_RUN = 320e-9

PARENTS = ["blocks/top/coil.sp", "blocks/top/osc.sp", "blocks/top/fbdiv.sp", "blocks/top/refdiv.sp",
           "blocks/top/clocks.sp", "blocks/top/suclor.sp"]
BEHAVIOURAL = ["benches/loop/clocks_behavioural.sp", "blocks/top/refdiv.sp", "blocks/top/suclor.sp"]
COMMON_PROBES = ["v(ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(pump_en_a)", "v(preset_a)", "v(xtop.up)",
                 "v(xtop.dn)", "v(late_a)", "v(early_a)", "v(lock_a)", "v(gate_a)", "v(i_p)", "v(i_n)",
                 "i(vdd)", "i(vcc)"]
OSC_PROBES = ["v(xtop.xclocks.osc_p)", "v(xtop.xclocks.osc_n)"]

# Ten-cycle runs started in lock. ngspice stops at SHORT_AIM, reads fb's phase and places the
# reference on it, held low until then, so nothing before the stop depends on it. The logic is
# loaded into LOCKED at LOCKED_AT, once the reference runs, and the pump comes on at the next clk_log
# edge. The loop runs WARM_CYCLES reference cycles in lock, and the offset run's reference then
# steps SHORT_OFFSET earlier, in its low half. The run ends SHORT_CYCLES cycles after the step.
# The pump's bias lines and kick rails leave the levels that en low holds them at over its first
# pulses: the in-lock run's charge per cycle moved by 7 fC at slow and 33 fC at fast over the ten
# after the enable. With the offset from the enable the gain check's charge read 0.833 and 0.874
# of the model's at slow and fast, and after the warm cycles 0.868 and 0.910 (ten-cycle runs,
# schematic).
SHORT_AIM = 10e-9
LOCKED_AT = SHORT_AIM + 5e-9
SHORT_CYCLES = 10
WARM_CYCLES = 10
SHORT_OFFSET = 50e-12
STEP_IN_CYCLE = 3.0e-9
SHORT_GUARD = LOCKED_AT + CLK_LOG_PERIOD + (WARM_CYCLES + SHORT_CYCLES + 2) * REF_PERIOD
PATH_PROBES = ["v(xtop.xclocks.i4_p)", "v(xtop.xclocks.i4_n)", "v(xtop.xclocks.i2_p)", "v(xtop.xclocks.i2_n)",
               "v(xtop.xclocks.clk_2g)", "v(xtop.xclocks.xfbdiv.qb2)", "v(xtop.xclocks.xfbdiv.qb4)"]
SHORT_PROBES = ["v(ref)", "v(xtop.fb)", "v(xtop.fb_rx)", "v(xtop.vctrl)", "v(xtop.xlf.mid)", "v(pump_en_a)",
                "v(preset_a)", *OSC_PROBES, *PATH_PROBES]

# Loop gains from the ten-cycle runs. The filter's charge, C1 v(mid) plus C2 v(vctrl) with the
# model's C1 and C2, is read 1 ns before the first reference edge after the step and 1 ns before
# the edge that ends the tenth cycle, each as the mean over the QUIET_SPAN before it (two
# oscillator periods, so that the oscillator's ripple on vctrl averages out). The pulses are over by
# then, but vctrl still holds most of the last pulse's step on C2, which C2 v(vctrl) counts. A 0 V
# source between the pump and vctrl would miss the part of each pulse's charge that stays on the
# pump's own output capacitance at the cycle's end: it read 0.67 of the model's gain in the first
# cycle after the step at slow, against 0.83 from the filter's nodes, and the two drew together as
# the steps on vctrl shrank (ten-cycle runs, slow, schematic). With the model's C2 scaled by 0.8 or
# 1.3 the ten cycles' gains from the nodes spread by 22 to 31 percent of their mean at slow and
# fast; with C2 as the model bench measures it, by 5.9 and 4.2 percent (the same runs).
QUIET_LEAD = 1e-9
QUIET_SPAN = 0.25e-9
KVCO_SPREAD = 2e-3

# Oscillator fits: the band nearest the target at the preset, and its frequency at three voltages
TARGET = 8.0e9
BANDS = 16
FIT_VOLTAGES = (0.5, 0.6, 0.7)

# The settling run starts at the preset, where the band nearest 8.0 GHz can leave some 50 MHz to
# pull in on top of the 200 ps step, so it runs longer than the lock run. The pull-in leaves a tail
# that decays with the filter's R C1, 142 ns at tt and about 1.6 times that at slow. At slow the run
# that ended at 500 ns held 54.5 ps over its last 32 cycles, 49 MHz from its band at the preset,
# and came under 50 ps 367 ns after the enable (behavioural, schematic), so slow runs to 800 ns.
# The longer run at tt made the loop bench's tt run, beside the lock run, pass its 60 minutes on a
# loaded machine (clean-clone run of commit ef0e21f).
SETTLING_STOP = 500e-9
SETTLING_STOP_SLOW = 800e-9

# A first run of the ten-cycle deck stops here, before the reference starts, and gives the
# oscillator's frequency in the loop over its last 24 cycles
CALIBRATION_RUN = 6.5e-9


def probes(behavioural):
    return COMMON_PROBES if behavioural else COMMON_PROBES + OSC_PROBES


def cells():
    config = tomllib.loads((ROOT / "signoff" / "suclor.toml").read_text())
    return config["library"]["cells"]


def netlist(folder):
    """Our cells as signoff gives them, or straight from blocks/ when run by hand."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in cells()))
    return path


def compile_logic(folder, loads=None):
    """The logic in its probe wrapper with the bench's loads, dumping to ctrl_probe.vcd."""
    if loads is None:
        loads = {"ACQUIRE_AT_PS": round(ACQUIRE_AT * 1e12), "LOCK_LOAD_AT_PS": round(LOCK_LOAD_AT * 1e12)}
    return compile_rtl(folder / "suclor_ctrl.vvp", PROBE, defines=loads)


def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def preamble(title, cells_path, parents):
    return [title, ".include header.spice", f'.include "{STDCELL}"', f'.include "{cells_path}"',
            *(f".include {path}" for path in parents)]


def deck(cells_path, stop, behavioural, ref_delay, band=PRESET_BAND, start=None, xtrtol=7, saved=None,
         control=("run",), parameters=None):
    step = "10p" if behavioural else "2.5p"
    cosim = (ROOT / "benches" / "cosim" / "ctrl.inc").read_text().replace("@VVP@", "./suclor_ctrl.vvp")
    parents = BEHAVIOURAL if behavioural else PARENTS
    bits = [(band >> index) & 1 for index in range(4)]
    saved = saved or probes(behavioural)
    # d_cosim drops ngspice's trtol to 1 for the whole circuit; xtrtol puts back the default of 7
    tolerance = f" xtrtol={xtrtol}" if xtrtol else ""
    lines = [
        *preamble("* Suclor whole loop", cells_path, parents),
        cosim,
        *(f".param {name}={value:.6g}" for name, value in (parameters or {}).items()),
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "",
        "* reference: 250 MHz, 50 ps edges from 100 Ohm",
        f"vref refsource 0 pulse(0 {{vdd}} {ref_delay * 1e9:.6f}n {REF_EDGE * 1e12:g}p {REF_EDGE * 1e12:g}p 1.95n 4n)",
        "rref refsource ref 100",
        "",
        "* die current reference: a bandgap-like 1.2 V over rppd",
        "vbandgap bandgap 0 1.2",
        "xrbandgap bandgap iref 0 rppd w=2u l=92.3u",
        "",
        "* register inputs",
        "* rst_n starts high, so Icarus sees its fall and resets every register before the clocks run",
        "vrst rst_n_a 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 0.3n 0 0.35n {vdd})",
        "voe oe_a 0 {vdd}",
        "vmode mode_a 0 0",
        "vovr bank_ovr_en_a 0 {vdd}",
        *(f"vovr{index} bank_ovr{index}_a 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits)),
        "",
        "* Suclor with its outputs loaded by 100 fF a side",
        "xtop ref iref i_p i_n q_p q_n clk_fb_a clk_log_a ref4_a late_a early_a",
        "+ bank0_a bank1_a bank2_a bank3_a pump_en_a pump_clip_a preset_a gate_a mode_sel_a vcc vdd 0 suclor",
        "cip i_p 0 100f",
        "cin i_n 0 100f",
        "cqp q_p 0 100f",
        "cqn q_n 0 100f",
        "",
        "* starting point: bias and clock chain at their operating point, the rest from 0 V",
        *(start or []),
        f".options method=trap{tolerance}",
        f".save {' '.join(saved)}",
        f".tran {step} {stop:.4e} 0 {step}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        f"wrdata waves.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The oscillator sits balanced at its operating point. Its core bases are held 4 mV apart for
# the operating point of the transient and let go at time 0, which starts it.
KICK = {"xtop.xclocks.xosc.xvco.base_p": 0.002, "xtop.xclocks.xosc.xvco.base_n": -0.002}


def start_lines(title, cells_path, parents, band):
    """Supplies, bandgap, bias, Vctrl at the preset and the band's code lines of the starting point."""
    bits = [(band >> index) & 1 for index in range(4)]
    return [
        *preamble(title, cells_path, parents),
        "vdd vdd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "vbandgap bandgap 0 1.2",
        "xrbandgap bandgap iref 0 rppd w=2u l=92.3u",
        "xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd 0 bias",
        "rcp ib_cp 0 6k",
        f"vctrl vctrl 0 {PRESET}",
        *(f"vbank{index} b{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits)),
        "vmode mode 0 0",
        "vgate gate 0 0",
    ]


START_PARENTS = [path for path in PARENTS if not path.endswith(("fbdiv.sp", "refdiv.sp", "suclor.sp"))]
CLOCKS_LINE = ["xclocks vctrl b0 b1 b2 b3 ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux mode gate",
               "+ fb clk_log i_p i_n q_p q_n vcc vdd 0 clocks"]
OP_CONTROL = [".control", "op", "print all", ".endc", ".end"]


def chain_without_mux():
    """The top's clock chain with outmux left out, for the first step of the starting point."""
    text = (ROOT / "blocks" / "top" / "clocks.sp").read_text()
    stripped, count = re.subn(r"(?m)^xmux .*$", "* outmux is solved on its own", text)
    if count != 1:
        raise WaveformError("blocks/top/clocks.sp has no single xmux line to leave out")
    return stripped


def chain_deck(cells_path, chain_path, band=PRESET_BAND):
    """First step: the bias and the clock chain without outmux."""
    parents = [path for path in START_PARENTS if not path.endswith("clocks.sp")]
    lines = [
        *start_lines("* Suclor starting point, clock chain without outmux", cells_path,
                     [*parents, f'"{chain_path}"', "benches/loop/fbdiv_open.sp"], band),
        *CLOCKS_LINE,
        ".nodeset v(iref)=0.6 v(vpre)=0.6 v(ib_vco)=1.45 v(ib_div4)=0.77 v(ib_div2)=0.77 v(ib_dummy)=0.77",
        "+ v(ib_ls)=0.64 v(ib_mux)=0.65",
        "* Each div4g latch starts with its outputs apart. With the four-device followers, Newton",
        "* and its stepping found no point from the latches' balanced state.",
        ".nodeset v(xclocks.xdiv4.mp)={vcc} v(xclocks.xdiv4.mn)={vcc-0.25} v(xclocks.xdiv4.sp)={vcc}",
        "+ v(xclocks.xdiv4.sn)={vcc-0.25}",
        *OP_CONTROL,
    ]
    return "\n".join(lines) + "\n"


MUX_INPUTS = ("i4_p", "i4_n", "q4_p", "q4_n", "i2_p", "i2_n", "q2_p", "q2_n")


def mux_deck(cells_path, chain, band=PRESET_BAND):
    """Second step: outmux on its own with the bias, its inputs held at the chain's levels. Every
    input is AC-coupled, so at DC outmux and the chain share only the supplies and the bias."""
    lines = [
        *start_lines("* Suclor starting point, outmux on its own", cells_path, [], band),
        *(f"v{name} {name} 0 {chain[f'xclocks.{name}']}" for name in MUX_INPUTS),
        f"xmux {' '.join(MUX_INPUTS)} mode gate i_p i_n q_p q_n ib_mux vcc vdd 0 outmux",
        ".nodeset v(iref)=0.6 v(vpre)=0.6 v(ib_mux)=0.65",
        *OP_CONTROL,
    ]
    return "\n".join(lines) + "\n"


def start_deck(cells_path, nodesets, band=PRESET_BAND):
    """Last step: the bias and the whole clock chain, every node set where the two steps left it."""
    lines = [
        *start_lines("* Suclor starting point", cells_path, [*START_PARENTS, "benches/loop/fbdiv_open.sp"], band),
        *CLOCKS_LINE,
        *(f".nodeset v({name})={value}" for name, value in sorted(nodesets.items())),
        *OP_CONTROL,
    ]
    return "\n".join(lines) + "\n"


def solved_nodes(log):
    """Node voltages that an operating point printed, less device-inner nodes and driven ones."""
    values = dict(re.findall(r"(?m)^(\S+) = (\S+)$", log))
    return {name: value for name, value in values.items()
            if not (inner_or_driven(name) or name in ("mode", "gate") or BANK_BIT.match(name))}


def operating_point(cells_path, folder, corner, band=PRESET_BAND):
    """The starting operating point in three steps, and the log of the last.

    Newton and its stepping find no point of the bias and the whole clock chain at fast, nor at
    slow without nodesets, since outmux latches mode and gate. The chain without outmux and outmux
    on its own each solve, and with every node set from them the whole chain solves at once.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chain_path = folder / "clocks_without_mux.sp"
    chain_path.write_text("* generated by benches/loop.py from blocks/top/clocks.sp: outmux left out\n"
                          + chain_without_mux())
    chain = solved_nodes(run(chain_deck(cells_path, chain_path.resolve(), band), folder / "chain", corner,
                             minutes=10, netlist=cells_path))
    missing = [name for name in MUX_INPUTS if f"xclocks.{name}" not in chain]
    if missing:
        raise WaveformError(f"the clock chain's operating point printed no {', '.join(missing)}")
    alone = solved_nodes(run(mux_deck(cells_path, chain, band), folder / "mux", corner, minutes=10,
                             netlist=cells_path))
    # the chain's run leaves outmux's outputs and bias pin open, so those come from outmux's run
    nodesets = {name: value for name, value in chain.items() if name not in OUTPUTS}
    nodesets.update({f"xclocks.{name}": value for name, value in alone.items() if name.startswith("xmux.")})
    nodesets.update({name: alone[name] for name in ("ib_mux", *OUTPUTS) if name in alone})
    return run(start_deck(cells_path, nodesets, band), folder, corner, minutes=10, netlist=cells_path)


SKIPPED = ("0", "vdd", "vcc", "bandgap", "vctrl", "ib_cp", "fb", "clk_log")
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
BENCH_NODES = ("iref", *OUTPUTS)
BANK_BIT = re.compile(r"^b([0-3])$")


def inner_or_driven(name):
    """Nodes that the starting point does not hand on: device-inner nodes (cap_cmim's plate behind
    55 mOhm, thermal and substrate nodes), since holding them stops the first time step, the open
    feedback divider's, and the nodes that sources drive."""
    return ("#" in name or name.startswith(("@", "xclocks.xfbdiv")) or name in SKIPPED
            or re.search(r"\.(1|t|dt|s1)$", name) is not None)


def starting_point(log, vctrl=None, band=None, capacitor=None):
    """.ic lines for the loop from the starting operating point, named as in the loop's deck.

    Vctrl and C1 start at the preset, or at vctrl when given, and C1 at capacitor when that is
    given too. When band is given the bank's code lines start at that band. No DC current flows in
    the bank, so its other nodes are the same in every band.
    """
    lines = []
    values = dict(re.findall(r"(?m)^(\S+) = (\S+)$", log))
    if "vpre" not in values or "vdd" not in values:
        raise WaveformError("the starting operating point printed no vpre or vdd")
    for name, value in values.items():
        if inner_or_driven(name):
            continue
        bit = BANK_BIT.match(name)
        if band is not None and bit:
            value = values["vdd"] if (band >> int(bit.group(1))) & 1 else "0"
        full = name if name in BENCH_NODES else "xtop." + name
        if full in KICK:
            value = f"{float(value) + KICK[full]:.6g}"
        lines.append(f".ic v({full})={value}")
    if len(lines) < 20:
        raise WaveformError("the starting operating point printed too few node voltages")

    # Vctrl and C1 start at the bias block's preset, where the preset switch holds them
    held = values["vpre"] if vctrl is None else f"{vctrl:.5f}"
    plate = held if capacitor is None else f"{capacitor:.5f}"
    lines.append(f".ic v(xtop.vctrl)={held} v(xtop.xlf.mid)={plate}")
    return lines


def aim(time, fb, vdd, target=AIM_AT):
    """Reference delay that puts a rising reference edge STEP_ERROR ahead of fb's edge nearest target.

    fb runs free until the pump is enabled, and nothing before that depends on the reference, so
    its edges from a first run of the same deck give its phase in the second.
    """
    edges = rising_edges(time, fb, vdd / 2)
    edges = edges[edges > time[-1] - 3.5 * REF_PERIOD]
    if edges.size < 3:
        raise WaveformError(f"the first run shows {edges.size} fb edges in its last 14 ns, 3 needed")
    period = float(np.mean(np.diff(edges)))
    if abs(period / REF_PERIOD - 1) > 0.02:
        raise WaveformError(f"fb runs at {1e-6 / period:.1f} MHz before the pump is enabled")
    target_edge = edges[-1] + period * round((target - edges[-1]) / period)
    # the source's delay is where its edge starts, half an edge before it crosses vdd/2
    delay = (target_edge - STEP_ERROR - REF_EDGE / 2) % REF_PERIOD
    return (delay if delay > 0.2e-9 else delay + REF_PERIOD), period


def simulate(folder, corner, stop, behavioural, vdd, xtrtol=7, parameters=None, start=None):
    """Start, aim and run the loop. Returns the waveforms, the CPU seconds of every ngspice run and
    fb's period before the enable."""
    folder.mkdir(parents=True, exist_ok=True)
    cells_path = netlist(folder)
    compile_logic(folder)
    before = children_cpu()
    start = start or []
    if not behavioural:
        start = starting_point(operating_point(cells_path, folder / "start", corner))

    # first run: fb's phase up to the load into ACQUIRE
    first = folder / "aim"
    first.mkdir(exist_ok=True)
    compile_logic(first)
    run(deck(cells_path, ACQUIRE_AT, behavioural, 1e-9, start=start, xtrtol=xtrtol, parameters=parameters), first,
        corner, minutes=10, netlist=cells_path)
    early = read_wrdata(first / "waves.txt", ["v(xtop.fb)"])
    delay, period = aim(early["time"], early["v(xtop.fb)"], vdd)

    # The 320 ns tt run takes some 2500 CPU s. With 50 minutes it was stopped in the clean-clone run of
    # commit c797dc7, on a machine that also ran two single benches.
    minutes = float(os.environ.get("LOOP_MINUTES", 80))
    run(deck(cells_path, stop, behavioural, delay, start=start, xtrtol=xtrtol, parameters=parameters), folder,
        corner, minutes=minutes, netlist=cells_path)
    cpu = children_cpu() - before
    return read_wrdata(folder / "waves.txt", probes(behavioural)), cpu, period


def first_rise(time, value, threshold, what):
    edges = rising_edges(time, value, threshold)
    if edges.size == 0:
        raise WaveformError(f"{what} never rose")
    return float(edges[0])


def divider_count(waves, vdd, after):
    """Fewest and most oscillator cycles in an fb period, over the fb periods that start after `after`."""
    time = waves["time"]
    fb = rising_edges(time, waves["v(xtop.fb)"], vdd / 2)
    fb = fb[fb > after]
    if fb.size < 3:
        raise WaveformError("the divider chain gave fewer than 3 fb edges")
    osc = rising_edges(time, waves["v(xtop.xclocks.osc_p)"] - waves["v(xtop.xclocks.osc_n)"], 0.0)
    counts = [int(np.count_nonzero((osc >= start) & (osc < stop))) for start, stop in zip(fb[:-1], fb[1:])]
    return min(counts), max(counts)


def in_lock(waves, vdd, start, stop):
    """Lock and gate before the window [start, stop], lock detector flags and the I output's frequency in it."""
    time, half = waves["time"], vdd / 2
    figures = {}
    for name in ("lock", "gate"):
        rise = first_rise(time, waves[f"v({name}_a)"], half, name)
        if rise > start:
            raise WaveformError(f"{name} rose at {rise * 1e9:.1f} ns, inside the last 32 reference cycles")
        if np.any(waves[f"v({name}_a)"][time >= start] < half):
            raise WaveformError(f"{name} fell inside the last 32 reference cycles")
        figures[f"{name}_ns"] = rise * 1e9
    flags = [rising_edges(time, waves[f"v({name}_a)"], half) for name in ("late", "early")]
    held = [waves[f"v({name}_a)"][(time >= start) & (time <= stop)] for name in ("late", "early")]
    figures["window_flags"] = sum(int(np.count_nonzero((edges >= start) & (edges <= stop))) for edges in flags)
    figures["window_flags"] += sum(int(level.size > 0 and level[0] > half) for level in held)
    output = rising_edges(time, waves["v(i_p)"] - waves["v(i_n)"], 0.0)
    output = output[(output >= start) & (output <= stop)]
    if output.size < 3:
        raise WaveformError("the I output did not switch in the last 32 reference cycles")
    figures["i_ghz"] = (output.size - 1) / (output[-1] - output[0]) * 1e-9
    return figures


def settling(waves, vdd, enable):
    """Hold and mean error over the last HOLD_CYCLES reference cycles, and the step from the enable on.

    Also returns each reference edge after the enable with its phase error, for the model.
    """
    time = waves["time"]
    ref = rising_edges(time, waves["v(ref)"], vdd / 2)
    fb = rising_edges(time, waves["v(xtop.fb)"], vdd / 2)
    hold, errors = hold_error(ref, fb, HOLD_CYCLES, REF_PERIOD)
    after = ref[ref > enable]
    if after.size < HOLD_CYCLES:
        raise WaveformError("fewer than 32 reference cycles after the pump was enabled")
    steps = phase_errors(after, fb)
    outside = np.nonzero(np.abs(steps) >= HOLD_LIMIT)[0]
    settled = float(after[outside[-1] + 1] - enable) if outside.size else 0.0
    figures = {"hold_ps": hold * 1e12, "initial_error_ps": float(steps[0]) * 1e12,
               "static_error_ps": float(np.mean(errors)) * 1e12, "end_error_ps": float(np.mean(errors[-4:])) * 1e12,
               "settle_ns": settled * 1e9, "vctrl_end_v": float(waves["v(xtop.vctrl)"][-1])}
    return figures, after, steps


def measure(waves, vdd, vcc, enable):
    """Hold, static error and power over the last HOLD_CYCLES reference cycles, and the step at the enable."""
    time = waves["time"]
    ref = rising_edges(time, waves["v(ref)"], vdd / 2)
    start, stop = ref[-HOLD_CYCLES - 1], ref[-1]
    power = average_power(time, [(vdd, -waves["i(vdd)"]), (vcc, -waves["i(vcc)"])], start, stop)
    settled, _, _ = settling(waves, vdd, enable)
    return {"tr_hold_ps": settled["hold_ps"], "power_mw": power * 1e3, "initial_error_ps": settled["initial_error_ps"],
            "static_error_ps": settled["static_error_ps"], "end_error_ps": settled["end_error_ps"],
            "settle_ns": settled["settle_ns"], "vctrl_end_v": settled["vctrl_end_v"], "pump_enable_ns": enable * 1e9,
            **in_lock(waves, vdd, start, stop)}


def lock_run(folder, corner, stop, vdd, vcc, xtrtol):
    """The whole transistor loop from the preset with the reference 200 ps ahead (lock_typical, power).

    Returns its figures, and each reference edge after the enable with its phase error.
    """
    waves, cpu, period = simulate(folder, corner, stop, False, vdd, xtrtol)
    enable = first_rise(waves["time"], waves["v(pump_en_a)"], vdd / 2, "pump_en")
    figures = measure(waves, vdd, vcc, enable) | {"start_offset_ppm": (REF_PERIOD / period - 1) * 1e6, "cpu_s": cpu}
    low, high = divider_count(waves, vdd, enable)
    figures.update(osc_per_fb_min=low, osc_per_fb_max=high)
    # the logic's own count of in-window cycles, before the bench loads it
    counts = read_vcd(folder / "ctrl_probe.vcd", ["inwin_count"])["inwin_count"]
    figures["inwin_count_max"] = max(value for at, value in counts if at < LOCK_LOAD_AT * 1e9)
    _, edges, errors = settling(waves, vdd, enable)
    return figures, {"edges": edges - enable, "errors": errors,
                     "step": float(errors[0]), "offset_ppm": (REF_PERIOD / period - 1) * 1e6}


# Oscillator fits

def nearest_band(frequency_at, target=TARGET, bands=BANDS):
    """The band whose frequency lies nearest target, found as the band search does.

    A higher code adds bank capacitance, so the frequency falls as the code rises. A binary search
    finds the first band at or under target, and its faster neighbour is tried as well.
    """
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if frequency_at(middle) > target:
            low = middle + 1
        else:
            high = middle
    candidates = [low, low - 1] if low > 0 else [low]
    return min(candidates, key=lambda band: abs(frequency_at(band) - target))


def quadratic(voltages, frequencies, centre=PRESET):
    """Frequency, slope and curvature at centre, from three or more points."""
    if len(voltages) < 3 or len(set(voltages)) != len(voltages):
        raise ValueError("a quadratic fit needs three different voltages")
    curve, slope, frequency = np.polyfit(np.asarray(voltages) - centre, frequencies, 2)
    return float(frequency), float(slope), float(curve)


def lock_voltage(fit, target=TARGET, centre=PRESET, window=(0.3, 0.9)):
    """Control voltage at which the fitted oscillator runs at target."""
    frequency, slope, curve = fit
    if abs(curve) * 0.09 < 1e-3 * abs(slope):
        roots = [(target - frequency) / slope]
    else:
        roots = np.roots([curve, slope, frequency - target])
        roots = [float(root.real) for root in roots if abs(root.imag) < 1e-12]
    if not roots:
        raise WaveformError("the fitted band never reaches the target")
    voltage = centre + min(roots, key=abs)
    if not window[0] <= voltage <= window[1]:
        raise WaveformError(f"the fitted band reaches the target at {voltage:.3f} V, outside the control window")
    return voltage


def fit_oscillator(folder, corner, cells_path):
    """The band nearest 8.0 GHz at the preset and its frequency against Vctrl, from the vco bench."""
    found = {}

    def measured_at(band, vctrl=PRESET):
        if (band, vctrl) not in found:
            text = oscillator_deck(band, vctrl, 10)
            if ".include blocks/vco.sp" not in text:
                raise ValueError("the vco bench no longer includes blocks/vco.sp, so its cells can't be swapped")
            text = text.replace(".include blocks/vco.sp", f'.include "{cells_path}"')
            log = run(text, folder / "vco", corner, netlist=cells_path)
            found[band, vctrl] = oscillator_measures(log)["f_ghz"] * 1e9
        return found[band, vctrl]

    band = nearest_band(measured_at)
    fit = quadratic(FIT_VOLTAGES, [measured_at(band, vctrl) for vctrl in FIT_VOLTAGES])
    return band, fit


def slope_at(fit, vctrl, centre=PRESET):
    _, slope, curve = fit
    return slope + 2 * curve * (vctrl - centre)


def frequency_at(fit, vctrl, centre=PRESET):
    frequency, slope, curve = fit
    return frequency + slope * (vctrl - centre) + curve * (vctrl - centre) ** 2


def echoed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    if not found:
        raise WaveformError(f"ngspice printed no {name}")
    return float(found[-1])


# Ten-cycle runs

def short_control(vdd, offset, warm=WARM_CYCLES):
    """Control lines of a ten-cycle run: place the reference on fb at SHORT_AIM, wait for the pump
    and `warm` locked cycles, step the reference `offset` earlier, stop after ten cycles.

    The reference is placed on the first fb edge after the stop, from fb's last edge and the
    oscillator's period over the last 24 cycles. It was held low until then and stays low until its
    first edge, so that alteration steps nothing. The step comes STEP_IN_CYCLE after the last warm
    cycle's edge, where the reference is low before and after it. The in-lock run makes the same
    stops and alterations with no offset.
    """
    if warm < 1:
        raise ValueError("the step needs at least one locked cycle with the pump on before it")
    half = vdd / 2
    window = SHORT_AIM - 3.3e-9
    osc = "v(xtop.xclocks.osc_p)=v(xtop.xclocks.osc_n)"
    pulse = f"{REF_EDGE:.4e} {REF_EDGE:.4e} 1.95e-09 {REF_PERIOD:.4e}"
    return [
        f"stop when time > {SHORT_AIM:.4e}",
        "run",
        f"meas tran fb_last when v(xtop.fb)={half:g} rise=last",
        f"meas tran osc_first when {osc} rise=1 from={window:.4e}",
        f"meas tran osc_last when {osc} rise=25 from={window:.4e}",
        "let fb_period = 32*(osc_last - osc_first)/24",
        f"let fb_next = fb_last + fb_period*ceil(({SHORT_AIM + 0.5e-9:.4e} - fb_last)/fb_period)",
        f"let ref_start = fb_next - {REF_EDGE / 2:.4e}",
        "echo aim_fb_period = $&fb_period",
        "echo aim_ref_start = $&ref_start",
        f"alter @vref[pulse] = [ 0 {vdd:g} $&ref_start {pulse} ]",
        "delete all",
        f"stop when v(pump_en_a) > {half:g}",
        "resume",
        "let enable = time[length(time) - 1]",
        f"let first_edge = ref_start + {REF_EDGE / 2:.4e} + {REF_PERIOD:.4e}*ceil((enable - ref_start - {REF_EDGE / 2:.4e})/{REF_PERIOD:.4e})",
        f"let step_at = first_edge + {(warm - 1) * REF_PERIOD + STEP_IN_CYCLE:.4e}",
        "echo short_step = $&step_at",
        "delete all",
        "stop when time > $&step_at",
        "resume",
        f"let ref_stepped = ref_start - {offset:.4e}",
        f"alter @vref[pulse] = [ 0 {vdd:g} $&ref_stepped {pulse} ]",
        f"let end = first_edge + {(warm + SHORT_CYCLES) * REF_PERIOD - offset + 0.3e-9:.4e}",
        "echo short_end = $&end",
        "delete all",
        "stop when time > $&end",
        "resume",
    ]


def loop_from_lock(folder, corner, cells_path, start, band, stop, control, saved):
    """The whole transistor loop from a starting point with Vctrl at its lock value, the logic held
    until LOCKED_AT and the bank at `band`. Returns the log."""
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, {"LOCKED_AT_PS": round(LOCKED_AT * 1e12), "BANK_HELD": f"4'd{band}"})
    return run(deck(cells_path, stop, False, 1e-6, band=band, start=start, saved=saved, control=control), folder,
               corner, minutes=30, netlist=cells_path)


def calibration_control():
    osc = "v(xtop.xclocks.osc_p)=v(xtop.xclocks.osc_n)"
    window = CALIBRATION_RUN - 3.3e-9
    return ["run", f"meas tran osc_first when {osc} rise=1 from={window:.4e}",
            f"meas tran osc_last when {osc} rise=25 from={window:.4e}",
            f"meas tran vctrl_mean avg v(xtop.vctrl) from={window:.4e}",
            f"meas tran plate_mean avg v(xtop.xlf.mid) from={window:.4e}",
            "let osc_hz = 24/(osc_last - osc_first)", "echo calibration_hz = $&osc_hz",
            "echo calibration_vctrl = $&vctrl_mean", "echo calibration_plate = $&plate_mean"]


def short_run(folder, corner, cells_path, start, band, vdd, offset):
    """Ten reference cycles of the whole transistor loop started in lock, the reference then
    stepped `offset` ahead of fb."""
    before = children_cpu()
    log = loop_from_lock(folder, corner, cells_path, start, band, SHORT_GUARD, short_control(vdd, offset),
                         SHORT_PROBES)
    waves = read_wrdata(folder / "waves.txt", SHORT_PROBES)
    return waves, echoed(log, "aim_fb_period"), children_cpu() - before


def short_cycles(waves, vdd, warm=WARM_CYCLES):
    """Reference edges of a ten-cycle run: the last one before the step, which follows the `warm`th
    edge after the enable (the enable itself when warm is 0), then SHORT_CYCLES + 1 after it."""
    time = waves["time"]
    enable = first_rise(time, waves["v(pump_en_a)"], vdd / 2, "pump_en")
    ref = rising_edges(time, waves["v(ref)"], vdd / 2)
    first = int(np.searchsorted(ref, enable, side="right"))
    start = first + warm - 1
    if start < 0 or ref.size < start + SHORT_CYCLES + 2:
        raise WaveformError(f"the run holds {ref.size - first} reference edges after the enable, "
                            f"{warm + SHORT_CYCLES + 1} needed")
    return ref[start:start + SHORT_CYCLES + 2], enable


def short_figures(waves, vdd, warm=WARM_CYCLES):
    """Vctrl's move over the ten cycles after the step, each fb period's oscillator count, and the
    phase errors."""
    time = waves["time"]
    edges, enable = short_cycles(waves, vdd, warm)
    levels = cycle_means(time, waves["v(xtop.vctrl)"], edges)
    plate = cycle_means(time, waves["v(xtop.xlf.mid)"], edges)
    fb = rising_edges(time, waves["v(xtop.fb)"], vdd / 2)
    osc = rising_edges(time, waves["v(xtop.xclocks.osc_p)"] - waves["v(xtop.xclocks.osc_n)"], 0.0)
    periods = fb[(fb > edges[0] - REF_PERIOD / 2) & (fb < edges[-1] + REF_PERIOD / 2)]
    return {"move": float(levels[-1] - levels[0]), "plate_move": float(plate[-1] - plate[0]),
            "counts": cycles_per_period(osc, periods), "errors": phase_errors(edges[1:], fb), "enable": enable,
            "start_v": float(levels[0]), "edges": edges}


def correction(lock_move, offset_move, slope, fb_late=True):
    """Vctrl's move caused by the offset, in the direction that corrects it (positive when right).

    A late fb needs a faster oscillator, so Vctrl must move with the sign of KVCO, and against it
    for an early fb. The in-lock run starts from the same point, so its own move is taken off.
    """
    if slope == 0:
        raise ValueError("KVCO is zero, so no direction corrects the phase")
    direction = np.sign(slope) * (1 if fb_late else -1)
    return float(direction * (offset_move - lock_move))


def path_fit(waves, vdd, after):
    """Delay from the oscillator's edge to qb4's falling edge through the transistor chain, and qb4's fall time."""
    time, half = waves["time"], vdd / 2
    qb4 = waves["v(xtop.xclocks.xfbdiv.qb4)"]
    stages = [
        falling_edges(time, waves["v(xtop.xclocks.xfbdiv.qb2)"], half),
        falling_edges(time, waves["v(xtop.xclocks.clk_2g)"], half),
        crossings(time, waves["v(xtop.xclocks.i2_p)"] - waves["v(xtop.xclocks.i2_n)"], 0.0),
        crossings(time, waves["v(xtop.xclocks.i4_p)"] - waves["v(xtop.xclocks.i4_n)"], 0.0),
        crossings(time, waves["v(xtop.xclocks.osc_p)"] - waves["v(xtop.xclocks.osc_n)"], 0.0),
    ]
    edges = falling_edges(time, qb4, half)
    edges = edges[edges > after]
    if edges.size < 2:
        raise WaveformError("fewer than two qb4 edges to fit the divider chain's delay")
    delay = float(np.median([chain_delay(edge, stages) for edge in edges]))
    fall = fall_time(time, qb4, 0.1 * vdd, 0.9 * vdd, after)
    return delay, fall


def qb4_gain(fall, divided=TARGET / 16):
    """tanh gain of the behavioural qb4 that gives a 10 to 90 % fall time of `fall`."""
    return 2 * np.arctanh(0.8) / (2 * np.pi * divided * fall)


# Substitute runs

def lock_point(folder, corner, cells_path):
    """Band, oscillator fit and the starting point of the ten-cycle runs at their lock value."""
    band, fit = fit_oscillator(folder / "fit", corner, cells_path)
    guess = lock_voltage(fit)
    # Newton finds the starting point at the logic's SEARCH_START band but not at every other band
    # (band 5 at slow), so it is solved there at every corner and the code lines are set to the band.
    solved = operating_point(cells_path, folder / "start", corner)

    # The vco bench's frequency is a few MHz off the loop's (7.993 against 7.999 GHz for band 8
    # near 0.60 V at tt, schematic), so the lock value comes from a first run of the ten-cycle deck.
    # As the oscillator starts, the varactors' charge lifts Vctrl over C1 (13 mV at tt and 2 mV at
    # slow, whole loop, schematic), and it then relaxes through R. The ten-cycle runs start Vctrl that much under C1, so that it
    # settles at once where the oscillator runs at 8.0 GHz.
    log = loop_from_lock(folder / "calibration", corner, cells_path,
                         starting_point(solved, vctrl=guess, band=band), band, CALIBRATION_RUN,
                         calibration_control(), [*OSC_PROBES, "v(xtop.vctrl)", "v(xtop.xlf.mid)"])
    measured, running, plate = (echoed(log, f"calibration_{name}") for name in ("hz", "vctrl", "plate"))
    slope = slope_at(fit, running)
    locked = running - (measured - TARGET) / slope
    lift = running - plate
    return {"band": band, "fit": fit, "measured": measured, "running": running, "slope": slope, "locked": locked,
            "start": starting_point(solved, vctrl=locked - lift, band=band, capacitor=locked),
            "preset": starting_point(solved)[-1]}


def ten_cycles(results, vdd, slope):
    """fb_count and correction_mv from the in-lock and offset runs, with the figures behind them."""
    runs = {name: short_figures(result[0], vdd) for name, result in results.items()}
    figures = {"fb_count": worst_count(runs["lock"]["counts"] + runs["offset"]["counts"], 32),
               "correction_mv": correction(runs["lock"]["move"], runs["offset"]["move"], slope) * 1e3,
               "offset_c1_move_mv": runs["offset"]["plate_move"] * np.sign(slope) * 1e3,
               "lock_c1_move_mv": runs["lock"]["plate_move"] * 1e3,
               "lock_error_ps": float(np.max(np.abs(runs["lock"]["errors"]))) * 1e12,
               "offset_error_end_ps": float(runs["offset"]["errors"][-1]) * 1e12,
               "short_start_ppm": (REF_PERIOD / results["lock"][1] - 1) * 1e6,
               "short_cpu_s": sum(result[2] for result in results.values())}
    return figures, runs


def behavioural_run(folder, corner, vdd, point, path):
    """Settling run with the behavioural oscillator and dividers, from the preset with a 200 ps step."""
    delay, fall = path
    parameters = {"osc_f0": point["measured"], "osc_v0": point["running"], "osc_slope": point["slope"],
                  "osc_curve": point["fit"][2], "path_delay": delay, "qb4_edge": qb4_gain(fall)}
    # Vctrl and C1 start at the preset as in the transistor run. Left to the operating point, where
    # the preset switch is still open, they started at 0.66 V at slow, and C1 was still some 40 mV
    # high when the pump came on, which cost a 270 ps overshoot.
    stop = SETTLING_STOP_SLOW if corner == "slow" else SETTLING_STOP
    waves, _, period = simulate(folder, corner, stop, True, vdd, parameters=parameters,
                                start=[point["preset"]])
    enable = first_rise(waves["time"], waves["v(pump_en_a)"], vdd / 2, "pump_en")
    settled, edges, errors = settling(waves, vdd, enable)
    figures = {f"beh_{name}": value for name, value in settled.items()}
    figures["beh_start_offset_ppm"] = (REF_PERIOD / period - 1) * 1e6
    return figures, {"edges": edges - enable, "errors": errors, "step": float(errors[0]),
                     "offset_ppm": (REF_PERIOD / period - 1) * 1e6}


def substitute_runs(folder, corner, vdd, parallel):
    """Oscillator fits, the ten-cycle runs on transistors and the behavioural settling run at one corner.

    Returns the figures, the settling run's step response and the ten-cycle runs' waveforms.
    """
    folder.mkdir(parents=True, exist_ok=True)
    cells_path = netlist(folder)
    before = children_cpu()
    point = lock_point(folder, corner, cells_path)
    figures = {"band": point["band"], "kvco_mhz_per_v": point["slope"] / 1e6,
               "vco_bench_ghz": frequency_at(point["fit"], point["running"]) / 1e9,
               "loop_osc_ghz": point["measured"] / 1e9, "vctrl_lock_v": point["locked"]}

    # Ten cycles in lock and from the offset, from the same starting point. Alone, the two runs go
    # side by side as two ngspice runs; beside the lock run at tt they go one after the other.
    jobs = {"lock": 0.0, "offset": SHORT_OFFSET}
    arguments = {name: (folder / name, corner, cells_path, point["start"], point["band"], vdd, offset)
                 for name, offset in jobs.items()}
    if parallel:
        with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as pool:
            futures = {name: pool.submit(short_run, *arguments[name]) for name in jobs}
            results = {name: future.result() for name, future in futures.items()}
    else:
        results = {name: short_run(*arguments[name]) for name in jobs}
    short, runs = ten_cycles(results, vdd, point["slope"])
    figures.update(short)

    # behavioural settling run, with the divider chain fitted to the in-lock run
    path = path_fit(results["lock"][0], vdd, runs["lock"]["enable"])
    figures.update(path_delay_ps=path[0] * 1e12, qb4_fall_ps=path[1] * 1e12)
    settled, response = behavioural_run(folder / "behavioural", corner, vdd, point, path)
    figures.update(settled)
    figures["substitute_cpu_s"] = children_cpu() - before
    return figures, response, {name: result[0] for name, result in results.items()}


# Model against transistors

def model_parameters(corner, folder, band):
    """The loop model and its parameters at the corner from its block benches on the runs' band,
    or None where the model is not in the project, or fails, which leaves model_match unmeasured.

    The oscillator alone and in the loop's deck can place 8.0 GHz nearest different bands. At
    slow the settling run took band 4, locked at 0.43 V, while the oscillator alone put band 5
    nearest, locked at 0.77 V with KVCO 11 % lower (loop bench, slow, schematic), so the model
    takes the runs' band."""
    try:
        from benches import parameters
        from model import loop as model_loop
    except ImportError:
        print("loop: no loop model in the project, so model_err_pct and gain_check_pct are not printed",
              file=sys.stderr)
        return None
    try:
        return model_loop, parameters.measure(corner, folder, band=band)
    except Exception as error:  # the model's own failure must not hide the loop's figures
        print(f"loop: the model's parameters failed: {error!r}", file=sys.stderr)
        return None


def model_error(model, response):
    """Largest difference between the model's and a run's phase error after the same step, as a
    percentage of the step. response holds each reference edge after the enable with its phase
    error, the step (the first of them) and fb's offset before the enable (positive: fb fast)."""
    model_loop, parameters = model
    edges, errors = np.asarray(response["edges"], float), np.asarray(response["errors"], float)
    step = float(response["step"])
    if edges.size < 2 or edges.size != errors.size or step == 0:
        raise WaveformError("the run's step response is empty or has no step")
    predicted = model_loop.phase_step_error(parameters, edges - edges[0], step, response["offset_ppm"])
    return float(np.max(np.abs(predicted - errors)) / abs(step) * 100)


def model_figures(model, response):
    if model is None:
        return {}
    try:
        return {"model_err_pct": model_error(model, response)}
    except Exception as error:  # as in model_parameters
        print(f"loop: the model's step response failed: {error!r}", file=sys.stderr)
        return {}


# Loop gains of the ten-cycle runs against the model's parameters

def filter_charge(waves, c1, c2, at):
    """The filter's charge C1 v(mid) + C2 v(vctrl) QUIET_LEAD before each time in at, each the
    mean over the QUIET_SPAN before that point."""
    time = waves["time"]
    charges = []
    for edge in np.asarray(at, float):
        stop = edge - QUIET_LEAD
        bounds = [stop - QUIET_SPAN, stop]
        if bounds[0] < time[0] or stop > time[-1]:
            raise WaveformError("the run does not cover the filter's quiet points")
        charges.append(c1 * cycle_means(time, waves["v(xtop.xlf.mid)"], bounds)[0]
                       + c2 * cycle_means(time, waves["v(xtop.vctrl)"], bounds)[0])
    charges = np.asarray(charges, float)
    if not np.all(np.isfinite(charges)):
        raise WaveformError("the filter's charge is not finite")
    return charges


def offset_charge(waves, runs, c1, c2, cycles=SHORT_CYCLES):
    """Charge per reference cycle that the offset adds to the filter, and the mean phase error that
    adds it, both as the offset run less the in-lock run over the first `cycles` cycles after the
    step."""
    charges, errors = {}, {}
    for name in ("lock", "offset"):
        run, edges = runs[name], runs[name]["edges"]
        if len(edges) < cycles + 2 or len(run["errors"]) < cycles:
            raise WaveformError(f"the {name} run holds fewer than {cycles} pump pulses")
        first, last = filter_charge(waves[name], c1, c2, [edges[1], edges[cycles + 1]])
        charges[name] = (last - first) / cycles
        errors[name] = float(np.mean(run["errors"][:cycles]))
    error = errors["offset"] - errors["lock"]
    if not abs(error) > 1e-12:
        raise WaveformError("the two runs' phase errors do not differ, so no charge can be laid to the offset")
    return float(charges["offset"] - charges["lock"]), error


def mean_frequencies(edges, bounds):
    """A clock's mean frequency between consecutive bounds, from its rising edges."""
    edges, bounds = np.asarray(edges, float), np.asarray(bounds, float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise WaveformError("the intervals to measure need two or more rising bounds")
    if edges.size < 2 or edges[0] > bounds[0] or edges[-1] < bounds[-1]:
        raise WaveformError("the oscillator's edges do not cover the intervals")
    cycles = np.interp(bounds, edges, np.arange(edges.size))
    return np.diff(cycles) / np.diff(bounds)


def loop_kvco(waves, runs, lag=0.0, spread=KVCO_SPREAD):
    """KVCO from each reference cycle's mean oscillator frequency against its mean Vctrl in both
    runs. Vctrl is averaged one varactor lag earlier, where the frequency follows it from."""
    voltages, frequencies = [], []
    for name in ("lock", "offset"):
        time, edges = waves[name]["time"], np.asarray(runs[name]["edges"], float)
        osc = rising_edges(time, waves[name]["v(xtop.xclocks.osc_p)"] - waves[name]["v(xtop.xclocks.osc_n)"], 0.0)
        frequencies.extend(mean_frequencies(osc, edges))
        voltages.extend(cycle_means(time, waves[name]["v(xtop.vctrl)"], edges - lag))
    voltages, frequencies = np.asarray(voltages), np.asarray(frequencies)
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise WaveformError("a cycle's Vctrl or frequency is not finite")
    if np.ptp(voltages) < spread:
        raise WaveformError(f"Vctrl spans {np.ptp(voltages) * 1e3:.2f} mV over the cycles, too little to fit KVCO")
    return float(np.polyfit(voltages, frequencies, 1)[0])


def fb_rx_chain(waves, vdd, after):
    """Delay from the oscillator's edge to fb_rx's rising edge, stage by stage as the model bench's
    feedback chain run traces it, the median over the fb_rx edges after `after`."""
    time, half = waves["time"], vdd / 2
    stages = [
        rising_edges(time, waves["v(xtop.fb)"], half),
        falling_edges(time, waves["v(xtop.xclocks.clk_2g)"], half),
        rising_edges(time, waves["v(xtop.xclocks.i2_p)"] - waves["v(xtop.xclocks.i2_n)"], 0.0),
        crossings(time, waves["v(xtop.xclocks.i4_p)"] - waves["v(xtop.xclocks.i4_n)"], 0.0),
        crossings(time, waves["v(xtop.xclocks.osc_p)"] - waves["v(xtop.xclocks.osc_n)"], 0.0),
    ]
    edges = rising_edges(time, waves["v(xtop.fb_rx)"], half)
    edges = edges[edges > after]
    if edges.size < 2:
        raise WaveformError("fewer than two fb_rx edges to trace the divider chain")
    return float(np.median([chain_delay(edge, stages) for edge in edges]))


def relative_error(measured, model):
    """measured over model, less one, in percent."""
    if not (np.isfinite(measured) and np.isfinite(model)) or model == 0:
        raise ValueError(f"cannot compare {measured!r} with the model's {model!r}")
    return float((measured / model - 1) * 100)


def worst_error(errors):
    """The largest relative error in size, in percent."""
    if not errors:
        raise ValueError("no relative errors to judge")
    return float(max(abs(value) for value in errors.values()))


def gain_check(parameters, waves, vdd):
    """Charge per cycle from the offset, KVCO and the divider chain's delay as the ten-cycle runs
    show them, each against the model's parameter at the corner. A reference offset moves only the
    start of a pulse, so the runs can't show where the charge of a moved fb lands, and the pump's
    part of the loop delay is left to the model bench's nudges."""
    runs = {name: short_figures(waves[name], vdd) for name in ("lock", "offset")}
    charge, error = offset_charge(waves, runs, float(parameters["c1_f"]), float(parameters["c2_f"]))
    expected = float(parameters["icp_a"]) * float(parameters["phase_gain"]) * error
    kvco = loop_kvco(waves, runs, float(parameters["lag_s"]))
    chain = fb_rx_chain(waves["lock"], vdd, runs["lock"]["enable"])
    errors = {"charge": relative_error(charge, expected),
              "kvco": relative_error(kvco, float(parameters["kvco_hz_v"])),
              "delay": relative_error(chain, float(parameters["delay_chain_s"]))}
    return {"gain_error_ps": error * 1e12, "gain_charge_fc": charge * 1e15, "gain_charge_model_fc": expected * 1e15,
            "gain_charge_err_pct": errors["charge"],
            "gain_kvco_mhz_per_v": kvco / 1e6, "gain_kvco_model_mhz_per_v": float(parameters["kvco_hz_v"]) / 1e6,
            "gain_kvco_err_pct": errors["kvco"],
            "gain_delay_ps": chain * 1e12, "gain_delay_model_ps": float(parameters["delay_chain_s"]) * 1e12,
            "gain_delay_err_pct": errors["delay"],
            "gain_check_pct": worst_error(errors)}


def gain_figures(model, waves, vdd):
    if model is None:
        return {}
    try:
        return gain_check(model[1], waves, vdd)
    except Exception as error:  # as in model_parameters
        print(f"loop: the gain check failed: {error!r}", file=sys.stderr)
        return {}


def main():
    parser = argparse.ArgumentParser(description="Whole-loop transistor bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stop", type=float, default=ACQUIRE_AT + CLK_LOG_PERIOD + LOCK_RUN)
    parser.add_argument("--behavioural", action="store_true",
                        help="the substitute runs alone, without the whole transistor lock run at tt")
    parser.add_argument("--xtrtol", type=float, default=7, help="0 leaves d_cosim's trtol of 1")
    parser.add_argument("--no-model", action="store_true",
                        help="leave out the model's block benches, model_err_pct and the gain check")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / options.corner).resolve()
    # signoff gives the corner's supplies; by hand they come from the locked corners
    entry = corners()[options.corner]
    vdd = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
    vcc = float(os.environ.get("SIGNOFF_VCC", entry["params"]["vcc"]))
    whole = options.corner == "tt" and not options.behavioural
    try:
        if whole:
            # The lock run takes most of the bench's time, so it runs in a second process beside the
            # substitute runs and the model's block benches, which go one after the other. No more
            # than two ngspice runs are ever under way.
            with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as pool:
                future = pool.submit(lock_run, folder, options.corner, options.stop, vdd, vcc, options.xtrtol)
                substitute, _, short = substitute_runs(folder / "substitute", options.corner, vdd, parallel=False)
                model = None if options.no_model else model_parameters(options.corner, folder / "model",
                                                                       substitute["band"])
                figures, response = future.result()
            figures["hold_ps"] = figures["tr_hold_ps"]
        else:
            substitute, response, short = substitute_runs(folder / "substitute", options.corner, vdd, parallel=True)
            model = None if options.no_model else model_parameters(options.corner, folder / "model",
                                                                   substitute["band"])
            figures = {"hold_ps": substitute["beh_hold_ps"]} if options.corner != "tt" else {}
        figures.update(substitute)
        np.savez(folder / "step_response.npz", **response)
        figures.update(model_figures(model, response))
        figures.update(gain_figures(model, short, vdd))
    except (SimulationError, WaveformError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
