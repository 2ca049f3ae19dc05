"""Noise sources and jitter estimate at one corner, and the phase noise plot at the I output."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import noise_sources  # noqa: E402
from model import noise  # noqa: E402

CELLS = ("vco", "cp", "lf", "div4g", "div2g", "ckdummy", "ls", "tspc", "clkrx")
PLOT = ROOT / "doc" / "plots" / "phase_noise.png"


def cells_file(folder):
    """Our cells in one file, as signoff passes them in $SIGNOFF_NETLIST."""
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def draw(parameters, sources, path, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(4, 8, 401)
    densities = noise.phase_noise_at_output(parameters, sources, f)
    total = sum(densities.values())
    figures = noise.jitter_fs(parameters, sources)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, value in densities.items():
        axes.semilogx(f, 10 * np.log10(value / 2), label=f"{name} ({figures[name]:.0f} fs)")
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2, label=f"total ({figures['total']:.0f} fs)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at I, 4.0 GHz (dBc/Hz)")
    axes.set_ylim(-170, -80)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise at the I output, model estimate\n({run_name})", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", default=None, help="corner parameters JSON (default tests/cases/corner_CORNER.json)")
    parser.add_argument("--plot", action="store_true", help=f"draw {PLOT.relative_to(ROOT)}")
    parser.add_argument("--band", type=int, default=None, help="bank code in place of the parameters' band")
    parser.add_argument("--reuse", action="store_true", help="read the sources that an earlier run wrote")
    parser.add_argument("--run", default=None, help="the run that gave the parameters, for the plot's title")
    options = parser.parse_args()
    parameters_path = Path(options.parameters or ROOT / "tests" / "cases" / f"corner_{options.corner}.json")
    parameters = json.loads(parameters_path.read_text())
    parameters["corner"] = options.corner
    if options.band is not None:
        parameters["band"] = options.band
    folder = ROOT / "build" / "noise_work" / options.corner
    saved = folder / "sources.json"
    if options.reuse:
        sources = json.loads(saved.read_text())
    else:
        if not os.environ.get("SIGNOFF_NETLIST"):
            os.environ["SIGNOFF_NETLIST"] = str(cells_file(folder))
        os.environ.pop("SIGNOFF_HEADER", None)
        sources = noise_sources.noise_sources(parameters, folder)
        folder.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps(sources, indent=1) + "\n")

    figures = noise.jitter_fs(parameters, sources)
    oscillator = sources["oscillator"]
    print(f"corner = {options.corner}  band = {sources['band']}  parameters = {parameters_path}")
    print(f"f_osc_ghz = {oscillator['frequency_hz'] / 1e9:.4f}  amplitude_v = {oscillator['amplitude_v']:.3f}  "
          f"q_max_fc = {oscillator['q_max_c'] * 1e15:.1f}")
    print(f"isf_tank_rms = {oscillator['isf_tank']['rms']:.3f}  isf_tank_dc = {oscillator['isf_tank']['dc']:.4f}  "
          f"isf_tail_rms = {oscillator['isf_tail']['rms']:.3f}  isf_tail_dc = {oscillator['isf_tail']['dc']:.4f}")
    curve = np.interp(6.0, np.log10(oscillator["curve_frequency_hz"]), oscillator["curve_dbc_hz"])
    print(f"pn_1mhz_dbc = {curve:.2f}  leeson_1mhz_dbc = {oscillator['leeson']['l_1mhz_dbc']:.2f}  (8.0 GHz, free running)  "
          f"corner_1_f3_khz = {oscillator['leeson']['corner_hz'] / 1e3:.1f}  fit_residual_db = {oscillator['leeson']['residual_db']:.2f}")
    print("tank noise by group (A^2/Hz, mean over the cycle): " +
          ", ".join(f"{name} {value:.3g}" for name, value in sorted(oscillator["groups_a2_hz"].items())))
    print(f"fb_jitter_fs = {sources['divider']['fb_jitter_s'] * 1e15:.1f}  output_jitter_fs = {sources['divider']['output_jitter_s'] * 1e15:.1f}  "
          f"pump_duty = {sources['pump']['duty']:.3f}")
    for name in noise.SOURCES + ("total",):
        print(f"jitter_{name}_fs = {figures[name]:.1f}")
    print(f"cpu_s = {sources['cpu_s']:.1f}")
    if options.plot:
        draw(parameters, sources, PLOT, f"{options.corner}, {options.run or parameters_path.name}, schematic")
        print(f"wrote {PLOT.relative_to(ROOT)} from the {options.corner} run in {folder.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
