"""The vco bench: every band across the control window at one corner and temperature, with reach and drift."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.spice import SimulationError, corners  # noqa: E402
from benches.measure import WaveformError  # noqa: E402
from benches.vco_fit import (BANDS, PRESET, VCC_RANGE, FitError, Runner, band_settling, candidates,  # noqa: E402
                             corner_header, coverage, drifts, header_temperature, overlaps, reach_margin, reaches,
                             residuals, supply_pushing)

BUILD = ROOT / "build" / "vco_work"
ENDS = (-40.0, 125.0)
SPAN = 0.25
# The search can run at one end of vcc's range and the loop then hold at the other
SUPPLY_MOVE = 0.25
PLOT = ROOT / "doc" / "plots" / "vco_tuning.png"


def window(corner):
    """The pump's control window: it stops 50 mV short of each end at the slow corner."""
    return (0.35, 0.85) if corner == "slow" else (0.30, 0.90)


def control_points(corner):
    low, high = window(corner)
    points = set(np.round(np.linspace(low, high, 7), 4))
    points |= {PRESET, round(PRESET - SPAN, 4), round(PRESET + SPAN, 4)}
    return sorted(float(point) for point in points)


def run_temperature(corner):
    """The temperature of this run: the header's under signoff, else the corner's or --temp."""
    return header_temperature(corner_header(corner))


def bench(corner, folder, temp=None):
    """Tuning curves at temp, preset points at the temperature ends, and the figures."""
    own = run_temperature(corner) if temp is None else temp
    given = os.environ.get("SIGNOFF_TEMP")
    if temp is None and given and abs(float(given) - own) > 0.01:
        raise FitError(f"the header runs at {own} C but SIGNOFF_TEMP is {given}")
    runner = Runner(corner, folder, temp)
    points = control_points(corner)
    table, amplitudes = {}, {}
    for code in range(BANDS):
        table[code], amplitudes[code] = runner.curve(code, points)

    # preset points at both ends
    # The drift takes both ends from runs held at 0.60 V, because a stepped plateau reads up to
    # 0.8 MHz low while the bias string restores the varactor taps.
    presets = {}
    cpu = runner.cpu
    cpu_before = runner.cpu
    for end in ENDS:
        at_end = Runner(corner, Path(folder) / f"temp_{end:g}", temp if abs(end - own) < 0.01 else end)
        presets[end] = {code: at_end.curve(code, [PRESET], name=f"preset{code:02d}")[0][PRESET] for code in range(BANDS)}
        cpu += at_end.cpu

    low, high = window(corner)
    f_low, f_high = coverage(table, low, high)
    shares = overlaps(table, low, high)
    reach = reaches(table, SPAN)
    drift = drifts(presets[ENDS[0]], presets[ENDS[1]])

    # the bands that the search can keep for 8.0 GHz at either end, with the larger residual
    at_ends = [residuals(presets[end]) for end in ENDS]
    residual = {code: max(each[code] for each in at_ends) for code in range(BANDS)}
    lock = candidates([presets[end] for end in ENDS], residual)

    # supply pushing of the bands kept, and the bank's settling
    pushed = supply_pushing(runner, lock)
    worst = max(lock, key=lambda code: abs(pushed[code][2]))
    supply = {code: abs(pushed[code][2]) * SUPPLY_MOVE for code in lock}
    settling = band_settling(runner)
    cpu += runner.cpu - cpu_before
    record = {
        "corner": corner, "temp": own, "window": [low, high], "points": points,
        "table": {str(code): {f"{voltage:.4f}": value for voltage, value in curve.items()} for code, curve in table.items()},
        "amplitude": {str(code): min(values.values()) for code, values in amplitudes.items()},
        "presets": {f"{end:g}": {str(code): value for code, value in values.items()} for end, values in presets.items()},
        "lock_bands": lock,
        "pushing": {str(code): list(values) for code, values in pushed.items()},
        "settling_s": list(settling),
        "folder": str(folder),
    }
    (Path(folder) / "tuning.json").write_text(json.dumps(record, indent=1) + "\n")
    figures = {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_pct": min(shares.values()),
        "reach_mhz": min(min(pair) for pair in reach.values()) / 1e6,
        "drift_mhz": max(abs(value) for value in drift.values()) / 1e6,
        "lock_reach_mhz": min(min(reach[code]) for code in lock) / 1e6,
        "lock_drift_mhz": max(abs(drift[code]) for code in lock) / 1e6,
        "residual_mhz": max(residual[code] for code in lock) / 1e6,
        "push_band": worst,
        **{f"f_vcc{round(vcc * 1000)}_ghz": value / 1e9 for vcc, value in zip(VCC_RANGE, pushed[worst][:2])},
        "supply_pushing_mhz_v": abs(pushed[worst][2]) / 1e6,
        "reach_margin_mhz": reach_margin(reach, drift, residual, lock, supply) / 1e6,
        "band_settling_up_ns": settling[0] * 1e9,
        "band_settling_down_ns": settling[1] * 1e9,
        "band_settling_ns": max(settling) * 1e9,
        "tank_min_v": min(record["amplitude"].values()),
        "cpu_s": cpu,
    }
    return figures, table, shares, reach, drift, residual, lock


def report(table, shares, reach, drift, residual, lock):
    """The band table in GHz and MHz, with no '=' so that signoff reads none of it as a figure."""
    points = sorted(next(iter(table.values())))
    lines = ["| band | " + " | ".join(f"{point:.3f} V" for point in points)
             + " | overlap % | reach down | reach up | drift | residual | lock |"]
    for code, curve in sorted(table.items()):
        share = f"{shares[code]:.1f}" if code in shares else ""
        lines.append(f"| {code:2d} | " + " | ".join(f"{curve[point] / 1e9:.4f}" for point in points)
                     + f" | {share} | {reach[code][0] / 1e6:.1f} | {reach[code][1] / 1e6:.1f} | {drift[code] / 1e6:.1f}"
                     + f" | {residual[code] / 1e6:.1f} | {'yes' if code in lock else ''} |")
    return "\n".join(lines)


def check(corner, folder, temp=None):
    """Stepped plateaus against separate runs held 12 ns at the same voltage."""
    runner = Runner(corner, folder, temp)
    points = control_points(corner)
    worst = 0.0
    for code in (0, 8, 15):
        stepped, _ = runner.curve(code, points, name=f"stepped{code:02d}")
        for voltage in (points[0], PRESET, points[-1]):
            alone, _ = runner.curve(code, [voltage], name=f"alone{code:02d}_{voltage:.2f}", start=12e-9)
            difference = stepped[voltage] - alone[voltage]
            worst = max(worst, abs(difference))
            print(f"band {code:2d} at {voltage:.2f} V: stepped {stepped[voltage] / 1e9:.5f} GHz, "
                  f"alone {alone[voltage] / 1e9:.5f} GHz, difference {difference / 1e6:+.2f} MHz")
    return {"stepped_error_mhz": worst / 1e6, "cpu_s": runner.cpu}


def plot(folders, output=PLOT):
    """Tuning curves of every band at the two temperature ends of one corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    records = [json.loads((Path(folder) / "tuning.json").read_text()) for folder in folders]
    if len({record["corner"] for record in records}) != 1:
        raise FitError("the runs are at different corners")
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    for record, colour in zip(sorted(records, key=lambda record: record["temp"]), ("tab:blue", "tab:red")):
        for code, curve in record["table"].items():
            voltages = [float(voltage) for voltage in curve]
            axes.plot(voltages, [value / 1e9 for value in curve.values()], color=colour, linewidth=0.8,
                      label=f"{record['temp']:g} °C" if code == "0" else None)
    axes.axhspan(7.80, 8.20, color="0.9", zorder=0)
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(loc="lower right", fontsize=8)
    runs = ", ".join(str(Path(record["folder"]).relative_to(ROOT)) if Path(record["folder"]).is_relative_to(ROOT)
                     else record["folder"] for record in records)
    axes.set_title(f"vco bench, {records[0]['corner']}, schematic, 16 bands", fontsize=9)
    figure.text(0.01, 0.01, f"Generated by benches/vco_run.py --plot from {runs}", fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(corners()))
    parser.add_argument("--temp", type=float, default=None, help="run at this temperature by hand")
    parser.add_argument("--out", default=None)
    parser.add_argument("--check", action="store_true", help="stepped plateaus against separate runs")
    parser.add_argument("--plot", nargs=2, metavar="RUN", help="draw the tuning curves of two finished runs")
    options = parser.parse_args()

    if options.plot:
        print(f"wrote {plot(options.plot)}")
        return 0
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        tag = f"{options.temp:g}" if options.temp is not None else "own"
        folder = Path(options.out or BUILD / f"{options.corner}_{tag}")
    try:
        if options.check:
            figures = check(options.corner, folder, options.temp)
        else:
            figures, *tables = bench(options.corner, folder, options.temp)
            print(report(*tables))
    except (SimulationError, WaveformError, FitError) as error:
        print(f"{options.corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
