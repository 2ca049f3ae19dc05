"""Holdover bench: the ten-cycle loop deck started in lock, with one reference edge removed and with
the reference stopped."""

import argparse
import multiprocessing
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import loop  # noqa: E402
from benches.cosim.smoke import PROBE, compile_rtl  # noqa: E402
from benches.spice import SimulationError, corners, run  # noqa: E402
from benches.measure import WaveformError, cycle_means, falling_edges, read_wrdata, rising_edges  # noqa: E402

I_PERIOD = 250e-12
REF_PERIOD = loop.REF_PERIOD

# Start of the logic
#
# The ten-cycle deck loads the logic into LOCKED at loop.LOCKED_AT, straight out of reset, while the
# reference has run for 5 ns. Its first window decisions then judge histories from before the first
# ref4 edge, and the logic left LOCKED with a ref4 gap at the second clk_log edge, before lock or the
# gate could follow (first holdover runs at slow, schematic). The gate also stayed shut on the first edge, since
# the oe synchroniser comes out of reset with the rest. The bench's wrapper is therefore the probe
# with one more start block: from LOCKED_AT it holds the decision's inputs as in lock for
# SETTLE, while the fb domain's histories fill with the real reference, and it loads the oe
# synchroniser as enabled. The edge goes missing, or the reference stops, on the first reference
# edge at least a ns after SETTLE ends, so that the logic judges it on its own.
SETTLE = 2 * loop.CLK_LOG_PERIOD
START_BLOCK = """
`ifdef SETTLE_PS
    // holdover bench: the window decision's inputs held as in lock while the histories fill
    initial begin
        #(`LOCKED_AT_PS);
        force core.oe_sync = 2'b11;
        force core.in_window = 1'b1;
        force core.ref4_gap = 1'b0;
        force core.gap_out = 1'b0;
        force core.edge_gap = 4'd0;
        #1;
        release core.oe_sync;
        #(`SETTLE_PS - 1);
        release core.in_window;
        release core.ref4_gap;
        release core.gap_out;
        release core.edge_gap;
    end
`endif
"""

# Run 1 covers the fixed window after the missing edge, and the logic's latest gate fall (40.15 ns
# after the edge, plus clk-to-q). I stops with the gate, so the fixed window is read on the
# divider's own 4.0 GHz I, which runs on.
SLIP_WINDOW = 40e-9
MISSING_RUN = 44e-9

# Run 2 stops the reference and ends HANDOVER after pump_en falls (HOLD). The rest of the 100 ns
# runs in the tail deck below.
HOLD_AFTER = 100e-9
HANDOVER = 5e-9
HOLD_GUARD = 70e-9
TAIL_STEP = "20p"
QUIET = 0.5e-9

# The control lines read fb's period from the oscillator, so its nodes are saved too
PROBES = ["v(ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(xtop.xlf.mid)", "v(pump_en_a)", "v(pump_clip_a)",
          "v(lock_a)", "v(gate_a)", "v(i_p)", "v(i_n)", "v(xtop.xclocks.i4_p)", "v(xtop.xclocks.i4_n)",
          "v(xtop.up)", "v(xtop.dn)", *loop.OSC_PROBES]


# Control lines

def control(vdd, stopped):
    """Place the reference on fb at SHORT_AIM as the ten-cycle runs do and wait for the pump. Then,
    in the low half before the first reference edge after SETTLE, either move the source's start
    one period on, which drops that one edge, or past the end of the run."""
    half = vdd / 2
    edge = loop.REF_EDGE
    pulse = f"{edge:.4e} {edge:.4e} 1.95e-09 {REF_PERIOD:.4e}"
    lines = loop.short_control(vdd, 0.0)
    # keep the placement and the wait for the pump, up to the first edge after the enable
    lines = lines[:lines.index("echo short_step = $&step_at") - 1]
    released = loop.LOCKED_AT + SETTLE + 1e-9
    lines += [
        f"let missing = first_edge + {REF_PERIOD:.4e}*ceil(({released:.4e} - first_edge)/{REF_PERIOD:.4e})",
        "echo holdover_missing = $&missing",
        f"let before_missing = missing - {1e-9:.4e}",
        "delete all",
        "stop when time > $&before_missing",
        "resume",
    ]
    if stopped:
        lines += [
            f"alter @vref[pulse] = [ 0 {vdd:g} 1 {pulse} ]",
            "delete all",
            f"stop when v(pump_en_a) < {half:g}",
            "resume",
            "let hold_at = time[length(time) - 1]",
            "echo holdover_hold = $&hold_at",
            f"let end = hold_at + {HANDOVER:.4e}",
        ]
    else:
        lines += [
            f"let ref_after = missing - {edge / 2:.4e} + {REF_PERIOD:.4e}",
            f"alter @vref[pulse] = [ 0 {vdd:g} $&ref_after {pulse} ]",
            f"let end = missing + {MISSING_RUN:.4e}",
        ]
    return lines + ["echo holdover_end = $&end", "delete all", "stop when time > $&end", "resume"]


def guard(stopped):
    """The .tran stop, past the latest end that the control lines can ask for."""
    missing = loop.LOCKED_AT + SETTLE + 1e-9 + REF_PERIOD
    return missing + (HOLD_GUARD if stopped else MISSING_RUN + 2e-9)


def probe_source(folder):
    """The probe wrapper with the start block, written into the run folder."""
    text = PROBE.read_text()
    if text.count("endmodule") != 1:
        raise ValueError(f"{PROBE} does not hold exactly one module")
    path = Path(folder) / "holdover_probe.sv"
    path.write_text(f"// generated by benches/holdover.py from {PROBE.name}: one more start block\n"
                    + text.replace("endmodule", START_BLOCK + "\nendmodule"))
    return path


def loop_from_lock(folder, corner, cells_path, point, stop, control_lines):
    """As loop.loop_from_lock, with the start block. Returns the log."""
    folder.mkdir(parents=True, exist_ok=True)
    defines = {"LOCKED_AT_PS": round(loop.LOCKED_AT * 1e12), "BANK_HELD": f"4'd{point['band']}",
               "SETTLE_PS": round(SETTLE * 1e12)}
    compile_rtl(folder / "suclor_ctrl.vvp", probe_source(folder), defines=defines)
    deck = loop.deck(cells_path, stop, False, 1e-6, band=point["band"], start=point["start"], saved=PROBES,
                     control=control_lines)
    return run(deck, folder, corner, minutes=45, netlist=cells_path)


# Tail of the stopped-reference run
#
# From HOLD on, pump_en is low and the reference is gone, so the logic holds HOLD and the PFD and
# dividers no longer reach Vctrl. The tail keeps the bias, the pump with en low, the filter and the
# oscillator, each as in the top, from Vctrl and C1 where the whole loop left them. It leaves out
# the logic, the PFD, the dividers and the oscillator's swing: its tail current is off, so the tank
# rests at vcc and the varactors load Vctrl at their taps' DC level. Without the swing their mean
# capacitance differs a little, which only matters while Vctrl and C1 still share charge, and the
# tail prints Vctrl's drift beside the whole loop's over its last ns so that the two can be compared.

def tail_deck(cells_path, band, vctrl, plate, stop):
    bits = [(band >> index) & 1 for index in range(4)]
    lines = [
        "* Suclor holdover tail: bias, pump off, filter and the resting oscillator",
        ".include header.spice",
        f'.include "{cells_path}"',
        ".include blocks/top/coil.sp",
        ".include blocks/top/osc.sp",
        "vdd vdd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "vbandgap bandgap 0 1.2",
        "xrbandgap bandgap iref 0 rppd w=2u l=92.3u",
        "xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd 0 bias",
        *(f"xload_{name} ib_{name} ib_{name} 0 0 sg13_hv_nmos w=4u l=1u ng=2"
          for name in ("vco", "div4", "div2", "dummy", "ls", "mux")),
        "",
        "* pump as HOLD leaves it: en and clip low, up and dn low, preset open",
        "xcp 0 0 0 0 0 vctrl ib_cp vpre vdd 0 cp",
        "xlf vctrl 0 lf",
        "",
        "* oscillator with its tail current off, band from kit-buffer levels",
        *(f"vbank{index} b{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits)),
        "xosc osc_p osc_n vctrl b0 b1 b2 b3 0 vcc 0 osc",
        "cl_p osc_p 0 30f",
        "cl_n osc_n 0 30f",
        "",
        f".ic v(vctrl)={vctrl:.6f} v(xlf.mid)={plate:.6f}",
        ".options method=trap",
        f".tran {TAIL_STEP} {stop:.4e} 0 {TAIL_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt v(vctrl) v(xlf.mid)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Measurements

def fit_clock(edges, start, stop, period=I_PERIOD):
    """An ideal clock of the given period fitted to the edges in [start, stop]. Returns the index
    of the first fitted edge, the ideal clock's time at that edge (the mean error there is zero)
    and the fitted edges' rms error."""
    edges = np.asarray(edges, float)
    index = np.nonzero((edges >= start) & (edges <= stop))[0]
    if index.size < 8:
        raise WaveformError(f"{index.size} edges lie in the fit window, 8 or more needed")
    inside = edges[index]
    if np.any(np.abs(np.diff(inside) / period - 1) > 0.2):
        raise WaveformError("the fitted edges skip or double a period")
    errors = inside - np.arange(inside.size) * period
    anchor = float(np.mean(errors))
    return int(index[0]), anchor, float(np.sqrt(np.mean((errors - anchor) ** 2)))


def clock_error(edges, first, anchor, start, stop, period=I_PERIOD):
    """Largest size of an edge's time error against the ideal clock (edge `first` at anchor, one
    edge a period) over [start, stop]. The edges must run on without a gap from the fitted ones,
    so that each is counted against its own period."""
    edges = np.asarray(edges, float)[first:]
    edges = edges[edges <= stop]
    if edges.size < 2 or edges[-1] < start:
        raise WaveformError("no edges after the fit to judge")
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.5):
        raise WaveformError("the edges skip or double a period, so their periods can't be counted")
    errors = edges - anchor - np.arange(edges.size) * period
    return float(np.max(np.abs(errors[edges >= start])))


def fall_after(time, value, threshold, after, what):
    """Time from `after` to the first fall of value through threshold, or None when it stays high."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    level = np.interp(after, time, value)
    if level < threshold:
        raise WaveformError(f"{what} is already low when the edge goes missing")
    falls = falling_edges(time, value, threshold)
    falls = falls[falls > after]
    return float(falls[0] - after) if falls.size else None


def slip_figures(waves, vdd, missing):
    """Slip of I after the missing edge, and lock's and the gate's fall times from it."""
    time, half = waves["time"], vdd / 2
    if missing >= time[-1] - SLIP_WINDOW:
        raise WaveformError("the run ends inside the fixed window after the missing edge")
    gate_open = time[waves["v(gate_a)"] > half]
    if gate_open.size == 0:
        raise WaveformError("the gate never opened")
    start = float(gate_open[0]) + 1e-9
    falls = {name: fall_after(time, waves[f"v({name}_a)"], half, missing, name) for name in ("lock", "gate")}
    figures = {}
    for name, fall in falls.items():
        figures[f"{name}_fell"] = 0 if fall is None else 1
        if fall is not None:
            figures[f"{name}_fall_ns"] = fall * 1e9
    open_until = missing + (falls["gate"] if falls["gate"] is not None else time[-1] - missing)

    output = rising_edges(time, waves["v(i_p)"] - waves["v(i_n)"], 0.0)
    first, anchor, rms = fit_clock(output, start, missing)
    figures["missing_edge_slip_ps"] = clock_error(output, first, anchor, missing, open_until) * 1e12
    figures["fit_rms_ps"] = rms * 1e12
    divider = rising_edges(time, waves["v(xtop.xclocks.i4_p)"] - waves["v(xtop.xclocks.i4_n)"], 0.0)
    first, anchor, _ = fit_clock(divider, start, missing)
    figures["slip_40ns_ps"] = clock_error(divider, first, anchor, missing, missing + SLIP_WINDOW) * 1e12
    figures["gate_open_ns"] = (open_until - missing) * 1e9
    return figures


def lock_level(waves, stop):
    """Vctrl's mean over the reference period before the stop."""
    value = cycle_means(waves["time"], waves["v(xtop.vctrl)"], [stop - REF_PERIOD, stop])
    return float(value[0])


def quiet_level(time, value, at, span=QUIET):
    """value's mean over the span before at."""
    return float(cycle_means(time, value, [at - span, at])[0])


def drift(time, value, at):
    """value's change per second over the last ns before at, from the means of its two halves."""
    return (quiet_level(time, value, at) - quiet_level(time, value, at - QUIET)) / QUIET


# Runs

def run_case(folder, corner, cells_path, point, vdd, stopped):
    before = loop.children_cpu()
    log = loop_from_lock(folder, corner, cells_path, point, guard(stopped), control(vdd, stopped))
    waves = read_wrdata(folder / "waves.txt", PROBES)
    found = {"missing": loop.echoed(log, "holdover_missing"), "end": loop.echoed(log, "holdover_end")}
    if stopped:
        found["hold"] = loop.echoed(log, "holdover_hold")
    if waves["time"][-1] < found["end"] - 1e-12:
        raise WaveformError(f"the {'stopped' if stopped else 'missing-edge'} run ended before its end point")
    return waves, found, loop.children_cpu() - before


def stopped_figures(folder, corner, cells_path, point, waves, found, vdd):
    """Vctrl against its lock value HOLD_AFTER after the stop, the tail run from the handover on."""
    time, stop, hold = waves["time"], found["missing"], found["hold"]
    if not hold > stop:
        raise WaveformError("pump_en fell before the reference stopped")
    handover = time[-1]
    if stop + HOLD_AFTER <= handover:
        raise WaveformError("HOLD came so late that the whole loop already covers the holdover")
    locked = lock_level(waves, stop)
    vctrl = quiet_level(time, waves["v(xtop.vctrl)"], handover)
    plate = quiet_level(time, waves["v(xtop.xlf.mid)"], handover)
    whole_drift = drift(time, waves["v(xtop.vctrl)"], handover)

    tail = folder / "tail"
    run(tail_deck(cells_path, point["band"], vctrl, plate, stop + HOLD_AFTER - handover), tail, corner,
        minutes=10, netlist=cells_path)
    rest = read_wrdata(tail / "waves.txt", ["v(vctrl)", "v(xlf.mid)"])
    length = stop + HOLD_AFTER - handover
    if rest["time"][-1] < length - 1e-12:
        raise WaveformError("the tail run ended early")
    final = float(np.interp(length, rest["time"], rest["v(vctrl)"]))
    tail_drift = (float(np.interp(1e-9, rest["time"], rest["v(vctrl)"])) - float(rest["v(vctrl)"][0])) / 1e-9
    figures = {}
    for name in ("lock", "gate"):
        fall = fall_after(time, waves[f"v({name}_a)"], vdd / 2, stop, name)
        if fall is None:
            raise WaveformError(f"{name} stayed high after the reference stopped")
        figures[f"stop_{name}_fall_ns"] = fall * 1e9
    return figures | {"holdover_vctrl_mv": abs(final - locked) * 1e3, "vctrl_lock_v": locked, "vctrl_hold_v": final,
            "vctrl_handover_v": vctrl, "hold_after_stop_ns": (hold - stop) * 1e9,
            "handover_drift_uv_ns": whole_drift * 1e-3, "tail_drift_uv_ns": tail_drift * 1e-3,
            "clip_high_after_stop_ns": clip_high(waves, vdd, stop)}


def clip_high(waves, vdd, after):
    """How long pump_clip stays high after `after`: to its fall, or to the run's end."""
    fall = fall_after(waves["time"], waves["v(pump_clip_a)"], vdd / 2, after, "pump_clip")
    return (waves["time"][-1] - after if fall is None else fall) * 1e9


def measure(corner, folder, vdd, parallel):
    folder.mkdir(parents=True, exist_ok=True)
    cells_path = loop.netlist(folder)
    before = loop.children_cpu()
    point = loop.lock_point(folder, corner, cells_path)
    point_cpu = loop.children_cpu() - before

    cases = {"missing": False, "stopped": True}
    arguments = {name: (folder / name, corner, cells_path, point, vdd, stopped) for name, stopped in cases.items()}
    if parallel:
        with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as pool:
            futures = {name: pool.submit(run_case, *arguments[name]) for name in cases}
            results = {name: future.result() for name, future in futures.items()}
    else:
        results = {name: run_case(*arguments[name]) for name in cases}

    waves, found, _ = results["missing"]
    figures = slip_figures(waves, vdd, found["missing"])
    figures["clip_high_after_missing_ns"] = clip_high(waves, vdd, found["missing"])
    waves, found, _ = results["stopped"]
    tail_before = loop.children_cpu()
    figures.update(stopped_figures(folder / "stopped", corner, cells_path, point, waves, found, vdd))
    figures.update(band=point["band"], point_cpu_s=point_cpu, missing_cpu_s=results["missing"][2],
                   stopped_cpu_s=results["stopped"][2], tail_cpu_s=loop.children_cpu() - tail_before)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--serial", action="store_true", default=bool(os.environ.get("HOLDOVER_SERIAL")),
                        help="the two runs one after the other (or HOLDOVER_SERIAL set), for one ngspice run at a time")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or loop.ROOT / "build" / "holdover" / options.corner).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[options.corner]["vdd"]))
    try:
        figures = measure(options.corner, folder, vdd, not options.serial)
    except (SimulationError, WaveformError, ValueError, subprocess.CalledProcessError) as error:
        print(f"holdover: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
