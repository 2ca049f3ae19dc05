"""Loop bench: the whole Suclor loop in transistors with the supervisor in d_cosim."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import ROOT, STDCELL, SimulationError, run  # noqa: E402
from benches.cosim.smoke import PROBE, compile_rtl, read_vcd  # noqa: E402
from model.measure import WaveformError, average_power, hold_error, phase_errors, read_wrdata, rising_edges  # noqa: E402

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

# Run after the latest possible pump enable. The 200 ps step settles under 50 ps about 40 ns after
# the enable at tt, lock and the gate follow the load within a clk_log cycle, and the hold window
# is the last 32 reference cycles, which start some 115 ns after the enable.
LOCK_RUN = 230e-9

PARENTS = ["blocks/top/coil.sp", "blocks/top/osc.sp", "blocks/top/fbdiv.sp", "blocks/top/refdiv.sp",
           "blocks/top/clocks.sp", "blocks/top/suclor.sp"]
BEHAVIOURAL = ["benches/loop/clocks_behavioural.sp", "blocks/top/refdiv.sp", "blocks/top/suclor.sp"]
COMMON_PROBES = ["v(ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(pump_en_a)", "v(preset_a)", "v(xtop.up)",
                 "v(xtop.dn)", "v(late_a)", "v(early_a)", "v(lock_a)", "v(gate_a)", "v(i_p)", "v(i_n)",
                 "i(vdd)", "i(vcc)"]
OSC_PROBES = ["v(xtop.xclocks.osc_p)", "v(xtop.xclocks.osc_n)"]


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


def compile_logic(folder):
    """The logic in its probe wrapper with the bench's two loads, dumping to ctrl_probe.vcd."""
    loads = {"ACQUIRE_AT_PS": round(ACQUIRE_AT * 1e12), "LOCK_LOAD_AT_PS": round(LOCK_LOAD_AT * 1e12)}
    return compile_rtl(folder / "suclor_ctrl.vvp", PROBE, defines=loads)


def preamble(title, cells_path, parents):
    return [title, ".include header.spice", f'.include "{STDCELL}"', f'.include "{cells_path}"',
            *(f".include {path}" for path in parents)]


def deck(cells_path, stop, behavioural, ref_delay, band=PRESET_BAND, start=None, xtrtol=7):
    step = "10p" if behavioural else "2.5p"
    cosim = (ROOT / "benches" / "cosim" / "ctrl.inc").read_text().replace("@VVP@", "./suclor_ctrl.vvp")
    parents = BEHAVIOURAL if behavioural else PARENTS
    bits = [(band >> index) & 1 for index in range(4)]
    saved = probes(behavioural)
    # d_cosim drops ngspice's trtol to 1 for the whole circuit; xtrtol puts back the default of 7
    tolerance = f" xtrtol={xtrtol}" if xtrtol else ""
    lines = [
        *preamble("* Suclor whole loop", cells_path, parents),
        cosim,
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
        "+ bank0_a bank1_a bank2_a bank3_a pump_en_a preset_a gate_a mode_sel_a vcc vdd 0 suclor",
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
        "run",
        f"wrdata waves.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The oscillator sits balanced at its operating point. Its core bases are held 4 mV apart for
# the operating point of the transient and let go at time 0, which starts it.
KICK = {"xtop.xclocks.xosc.xvco.base_p": 0.002, "xtop.xclocks.xosc.xvco.base_n": -0.002}


def start_deck(cells_path, band=PRESET_BAND):
    """Operating point of the bias block and the clock chain, which hold every slow node.

    Newton finds no operating point of the whole loop, and a power-up from 0 V takes hundreds of
    ns to charge the bias decoupling. So the bias and the clock chain (less the feedback divider)
    are solved alone with Vctrl at the preset. Their node voltages are held while the transient's
    operating point solves the rest, and then let go.
    """
    bits = [(band >> index) & 1 for index in range(4)]
    parents = [path for path in PARENTS if not path.endswith(("fbdiv.sp", "refdiv.sp", "suclor.sp"))]
    lines = [
        *preamble("* Suclor starting point", cells_path, [*parents, "benches/loop/fbdiv_open.sp"]),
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
        "xclocks vctrl b0 b1 b2 b3 ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux mode gate",
        "+ fb clk_log i_p i_n q_p q_n vcc vdd 0 clocks",
        ".nodeset v(iref)=0.6 v(vpre)=0.6 v(ib_vco)=1.45 v(ib_div4)=0.77 v(ib_div2)=0.77 v(ib_dummy)=0.77",
        "+ v(ib_ls)=0.64 v(ib_mux)=0.65",
        ".control",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SKIPPED = ("0", "vdd", "vcc", "bandgap", "vctrl", "ib_cp", "fb", "clk_log")
BENCH_NODES = ("iref", "i_p", "i_n", "q_p", "q_n")


def starting_point(log):
    """.ic lines for the loop from the starting operating point, named as in the loop's deck."""
    lines = []
    preset = None
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", log):
        if name == "vpre":
            preset = value
        # Device-inner nodes (cap_cmim's plate behind 55 mOhm, thermal and substrate nodes) are left
        # to the transient's operating point, since holding them stops the first time step.
        if "#" in name or name.startswith(("@", "xclocks.xfbdiv")) or name in SKIPPED:
            continue
        if re.search(r"\.(1|t|dt|s1)$", name):
            continue
        full = name if name in BENCH_NODES else "xtop." + name
        if full in KICK:
            value = f"{float(value) + KICK[full]:.6g}"
        lines.append(f".ic v({full})={value}")
    if len(lines) < 20 or preset is None:
        raise WaveformError("the starting operating point printed too few node voltages, or no vpre")

    # Vctrl and C1 start at the bias block's preset, where the preset switch holds them
    lines.append(f".ic v(xtop.vctrl)={preset} v(xtop.xlf.mid)={preset}")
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


def simulate(folder, corner, stop, behavioural, vdd, xtrtol=7):
    """Start, aim and run the loop. Returns the waveforms, the CPU seconds of every ngspice run and
    fb's period before the enable."""
    folder.mkdir(parents=True, exist_ok=True)
    cells_path = netlist(folder)
    compile_logic(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    start = []
    if not behavioural:
        log = run(start_deck(cells_path), folder / "start", corner, minutes=10, netlist=cells_path)
        start = starting_point(log)

    # first run: fb's phase up to the load into ACQUIRE
    first = folder / "aim"
    first.mkdir(exist_ok=True)
    compile_logic(first)
    run(deck(cells_path, ACQUIRE_AT, behavioural, 1e-9, start=start, xtrtol=xtrtol), first, corner,
        minutes=10, netlist=cells_path)
    early = read_wrdata(first / "waves.txt", ["v(xtop.fb)"])
    delay, period = aim(early["time"], early["v(xtop.fb)"], vdd)

    minutes = float(os.environ.get("LOOP_MINUTES", 50))
    run(deck(cells_path, stop, behavioural, delay, start=start, xtrtol=xtrtol), folder, corner,
        minutes=minutes, netlist=cells_path)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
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


def measure(waves, vdd, vcc, enable):
    """Hold, static error and power over the last HOLD_CYCLES reference cycles, and the step at the enable."""
    time = waves["time"]
    ref = rising_edges(time, waves["v(ref)"], vdd / 2)
    fb = rising_edges(time, waves["v(xtop.fb)"], vdd / 2)
    hold, errors = hold_error(ref, fb, HOLD_CYCLES, REF_PERIOD)
    start, stop = ref[-HOLD_CYCLES - 1], ref[-1]
    power = average_power(time, [(vdd, -waves["i(vdd)"]), (vcc, -waves["i(vcc)"])], start, stop)

    after = ref[ref > enable]
    if after.size < HOLD_CYCLES:
        raise WaveformError("fewer than 32 reference cycles after the pump was enabled")
    steps = phase_errors(after, fb)
    outside = np.nonzero(np.abs(steps) >= HOLD_LIMIT)[0]
    settled = float(after[outside[-1] + 1] - enable) if outside.size else 0.0
    return {"tr_hold_ps": hold * 1e12, "power_mw": power * 1e3, "initial_error_ps": float(steps[0]) * 1e12,
            "static_error_ps": float(np.mean(errors)) * 1e12, "end_error_ps": float(np.mean(errors[-4:])) * 1e12,
            "settle_ns": settled * 1e9,
            "vctrl_end_v": float(waves["v(xtop.vctrl)"][-1]), "pump_enable_ns": enable * 1e9,
            **in_lock(waves, vdd, start, stop)}


def main():
    parser = argparse.ArgumentParser(description="Whole-loop transistor bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stop", type=float, default=ACQUIRE_AT + CLK_LOG_PERIOD + LOCK_RUN)
    parser.add_argument("--behavioural", action="store_true", help="behavioural oscillator and dividers")
    parser.add_argument("--xtrtol", type=float, default=7, help="0 leaves d_cosim's trtol of 1")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / options.corner)
    vdd, vcc = float(os.environ.get("SIGNOFF_VDD", 1.2)), float(os.environ.get("SIGNOFF_VCC", 2.5))
    if options.corner != "tt":
        # Only the typical corner's whole loop is built so far; the settling runs at slow and fast come with the model.
        print(f"loop: no run at {options.corner}", file=sys.stderr)
        return 0
    try:
        waves, cpu, period = simulate(folder, options.corner, options.stop, options.behavioural, vdd, options.xtrtol)
        enable = first_rise(waves["time"], waves["v(pump_en_a)"], vdd / 2, "pump_en")
        figures = measure(waves, vdd, vcc, enable) | {"start_offset_ppm": (REF_PERIOD / period - 1) * 1e6, "cpu_s": cpu}
        if not options.behavioural:
            low, high = divider_count(waves, vdd, enable)
            figures.update(osc_per_fb_min=low, osc_per_fb_max=high)
        # the logic's own count of in-window cycles, before the bench loads it
        counts = read_vcd(folder / "ctrl_probe.vcd", ["inwin_count"])["inwin_count"]
        figures["inwin_count_max"] = max(value for at, value in counts if at < LOCK_LOAD_AT * 1e9)
    except (SimulationError, WaveformError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
