"""Divider chain bench: I/Q spacing and duty at 4.0 and 2.0 GHz, swing, power and HBT bias.

Under signoff it runs the deck at the given corner in 4G mode and in 2G mode. By hand it runs
the named cases below.
"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import SimulationError, run, with_parameters  # noqa: E402
from benches.spice import cell_netlist as spice_cells  # noqa: E402
from benches.measure import WaveformError, read_wrdata, rising_edges  # noqa: E402

DECK = ROOT / "benches" / "div_tb.sp"
CELLS = ["div4g", "div2g", "ckdummy", "ls", "lsdummy", "tspc", "outmux"]
BUILD = ROOT / "build" / "div"
WINDOW = (8e-9, 12e-9)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)
DECK_FIGURES = ["swing_i4", "swing_q4", "swing_i2", "swing_q2", "cm_i4", "cm_q4", "cm_i2", "cm_q2",
                "power_div4_mw", "power_div2_mw", "power_dummy_mw", "power_lsdummy_mw"]

# name: corner, then deck parameters that differ from the deck's own
RUNS = {
    "tt": ("tt", {}),
    "slow": ("slow", {}),
    "fast": ("fast", {}),
    "tt_nodummy": ("tt", {"dummy": 0}),
    "tt_reference": ("tt", {"dummy": 2}),
    "tt_nolsdummy": ("tt", {"lscopy": 0}),
    "tt_2g": ("tt", {"mode": 1}),
    "slow_2g": ("slow", {"mode": 1}),
    "fast_2g": ("fast", {"mode": 1}),
    "tt_2g_nolsdummy": ("tt", {"lscopy": 0, "mode": 1}),
    "slow_2g_nolsdummy": ("slow", {"lscopy": 0, "mode": 1}),
    "fast_2g_nolsdummy": ("fast", {"lscopy": 0, "mode": 1}),
    "slow_nolsdummy": ("slow", {"lscopy": 0}),
    "fast_nolsdummy": ("fast", {"lscopy": 0}),
    "slow_7g45": ("slow", {"fclk": "7.45g"}),
    "slow_8g55": ("slow", {"fclk": "8.55g"}),
    "fast_7g45": ("fast", {"fclk": "7.45g"}),
    "fast_8g55": ("fast", {"fclk": "8.55g"}),
    "slow_low_cm": ("slow", {"ckcm": 1.45}),
    "slow_high_cm": ("slow", {"ckcm": 1.85, "ckswing": 0.5}),
    "fast_low_cm": ("fast", {"ckcm": 1.45}),
    "fast_high_cm": ("fast", {"ckcm": 1.85, "ckswing": 0.5}),
}

# With the clock held at its common mode the dividers must oscillate on their own from power-up,
# which shows that the chain needs no reset to start. The start is a 2 ns transient from zero,
# as in the deck.
NO_CLOCK = {"tt_noclock": "tt", "slow_noclock": "slow", "fast_noclock": "fast"}
NO_CLOCK_CONTROL = """.control
optran 0 0 0 5p 2n 0
tran 2.5p 6n 0 2.5p
let i4 = v(i4_p) - v(i4_n)
let i2 = v(i2_p) - v(i2_n)
meas tran i4_first when i4=0 rise=1 td=2n
meas tran i4_last when i4=0 rise=11 td=2n
meas tran i2_first when i2=0 rise=1 td=2n
meas tran i2_last when i2=0 rise=5 td=2n
meas tran i4_peak max i4 from=2n to=6n
meas tran i2_peak max i2 from=2n to=6n
let free4_ghz = 10e-9 / (i4_last - i4_first)
let free2_ghz = 4e-9 / (i2_last - i2_first)
print free4_ghz free2_ghz i4_peak i2_peak
.endc
.end
"""


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value, float), -threshold)


def timing(time, i, q, start, stop):
    """Frequency, Q's lag behind I in degrees and both duty cycles, averaged over the whole I
    periods that start and end inside [start, stop]. A Q that leads by 90 degrees reads 270."""
    time, i, q = (np.asarray(value, float) for value in (time, i, q))
    if time.ndim != 1 or i.shape != time.shape or q.shape != time.shape or time.size < 3:
        raise WaveformError("time, I and Q must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(i)) and np.all(np.isfinite(q))):
        raise WaveformError("a waveform value is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:g}..{stop:g} s lies outside the run")

    i_rises = rising_edges(time, i, 0.0)
    i_rises = i_rises[(i_rises >= start) & (i_rises <= stop)]
    if i_rises.size < 3:
        raise WaveformError(f"{i_rises.size} rising edges of I in the window, 3 needed")
    period = (i_rises[-1] - i_rises[0]) / (i_rises.size - 1)
    i_falls, q_rises, q_falls = falling_edges(time, i, 0.0), rising_edges(time, q, 0.0), falling_edges(time, q, 0.0)

    lags, i_highs, q_highs = [], [], []
    for rise in i_rises[:-1]:
        q_rise = q_rises[(q_rises > rise) & (q_rises <= rise + period)]
        i_fall = i_falls[(i_falls > rise) & (i_falls < rise + period)]
        if q_rise.size != 1 or i_fall.size != 1:
            raise WaveformError(f"the I period from {rise:.4g} s has {q_rise.size} Q rises and {i_fall.size} I falls")
        q_fall = q_falls[(q_falls > q_rise[0]) & (q_falls < q_rise[0] + period)]
        if q_fall.size != 1:
            raise WaveformError(f"the Q period from {q_rise[0]:.4g} s has {q_fall.size} falls")
        lags.append(q_rise[0] - rise)
        i_highs.append(i_fall[0] - rise)
        q_highs.append(q_fall[0] - q_rise[0])
    return {"freq_ghz": 1e-9 / period, "spacing_deg": 360 * float(np.mean(lags)) / period,
            "duty_i_pct": 100 * float(np.mean(i_highs)) / period, "duty_q_pct": 100 * float(np.mean(q_highs)) / period}


def deck_figures(log, names):
    """The named `name = value` figures of an ngspice log. The first one of each name counts."""
    found = {}
    for name, text in FIGURE.findall(log):
        if name in found:
            continue
        try:
            found[name] = float(text)
        except ValueError:
            found[name] = float("nan")
    missing = [name for name in names if not np.isfinite(found.get(name, np.nan))]
    if missing:
        raise WaveformError(f"the log has no number for {', '.join(missing)}")
    return found


def worst_vbc(figures):
    """The largest base-collector forward bias and the device that has it."""
    vbc = {name: value for name, value in figures.items() if name.startswith("vbc_")}
    if not vbc:
        raise WaveformError("the log has no vbc figure")
    if not all(np.isfinite(value) for value in vbc.values()):
        raise WaveformError("a vbc figure is not a number")
    name = max(vbc, key=vbc.get)
    return name[4:], vbc[name]


def measure(log, waves_path):
    """Every figure the bench prints, from the ngspice log and the deck's waveform file."""
    figures = deck_figures(log, DECK_FIGURES)
    waves = read_wrdata(waves_path, ["i4", "q4", "i2", "q2"])
    result = {}
    for rate in ("4", "2"):
        found = timing(waves["time"], waves[f"i{rate}"], waves[f"q{rate}"], *WINDOW)
        result[f"freq{rate}_ghz"] = found["freq_ghz"]
        result[f"iq{rate}_spacing_deg"] = found["spacing_deg"]
        result[f"duty_i{rate}_pct"] = found["duty_i_pct"]
        result[f"duty_q{rate}_pct"] = found["duty_q_pct"]
    for side in ("i4", "q4", "i2", "q2"):
        result[f"swing_{side}_mv"] = 1e3 * figures[f"swing_{side}"]
        result[f"cm_{side}_v"] = figures[f"cm_{side}"]
    for block in ("div4", "div2", "dummy", "lsdummy"):
        result[f"power_{block}_mw"] = figures[f"power_{block}_mw"]
    device, result["vbc_worst_v"] = worst_vbc(figures)
    return result, device


def by_mode(four, two):
    """The 4.0 GHz figures from the run in 4G mode and the 2.0 GHz ones from the run in 2G mode,
    power from 4G, the larger vbc of the two and the CPU time of both."""
    figures = {}
    for name, value in four.items():
        if "4" in name or name.startswith("power_"):
            figures[name] = value
    for name, value in two.items():
        if "2" in name and not name.startswith("power_"):
            figures[name] = value
    missing = [name for name in ("iq4_spacing_deg", "iq2_spacing_deg", "vbc_worst_v", "cpu_s")
               if name not in four or name not in two]
    if missing:
        raise WaveformError(f"a mode has no {', '.join(missing)}")
    figures["vbc_worst_v"] = max(four["vbc_worst_v"], two["vbc_worst_v"])
    figures["cpu_s"] = four["cpu_s"] + two["cpu_s"]
    return figures


def cell_netlist(folder):
    return spice_cells(folder, CELLS)


def simulate(corner, parameters, folder):
    """One run of the deck. Returns its figures, the device with the worst vbc, and the CPU seconds."""
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = run(with_parameters(DECK.read_text(), parameters), folder, corner, netlist=cell_netlist(folder))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures, device = measure(log, folder / "div_wave.txt")
    figures["cpu_s"] = seconds
    return figures, device


def free_run(corner, folder):
    folder = Path(folder)
    text = with_parameters(DECK.read_text(), {"ckswing": 0})
    text = text[:text.index(".control")] + NO_CLOCK_CONTROL
    names = ["free4_ghz", "free2_ghz", "i4_peak", "i2_peak"]
    found = deck_figures(run(text, folder, corner, netlist=cell_netlist(folder)), names)
    return {name: found[name] for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", help=f"cases by hand: {', '.join(list(RUNS) + list(NO_CLOCK))}")
    parser.add_argument("--out", default=str(BUILD))
    options = parser.parse_args()

    # under signoff: the corner's deck in each mode, in the given folder
    given = os.environ.get("SIGNOFF_CORNER")
    if given and not options.runs:
        folder = Path(os.environ["SIGNOFF_DIR"])
        try:
            four, _ = simulate(given, {"mode": 0}, folder / "mode_4g")
            two, _ = simulate(given, {"mode": 1}, folder / "mode_2g")
            figures = by_mode(four, two)
        except (SimulationError, WaveformError, ValueError, KeyError) as error:
            print(f"{given}: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.5g}")
        return 0

    failed = False
    for name in options.runs or list(RUNS) + list(NO_CLOCK):
        folder = Path(options.out) / name
        try:
            if name in NO_CLOCK:
                figures = free_run(NO_CLOCK[name], folder)
                print(f"[{name}] corner {NO_CLOCK[name]}, clock held at its common mode")
                device = None
            else:
                corner, parameters = RUNS[name]
                figures, device = simulate(corner, parameters, folder)
                print(f"[{name}] corner {corner}, {parameters or 'deck defaults'}")
        except (SimulationError, WaveformError, ValueError, KeyError) as error:
            print(f"{name}: {error}")
            failed = True
            continue
        for key, value in figures.items():
            print(f"  {key} = {value:.5g}")
        if device:
            print(f"  worst vbc on {device}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
