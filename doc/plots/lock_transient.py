"""Makes doc/plots/lock_transient.png from the waves of the loop bench's lock run at tt.

The figure shows the phase error at the PFD's inputs for each reference cycle and Vctrl against
time, from the whole transistor loop (schematic) started 200 ps from lock. By default it reads
build/loop/tt/waves.txt, where `benches/loop.py --corner tt` leaves the lock run's waves.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.measure import phase_errors, read_wrdata, rising_edges  # noqa: E402


def lock_transient(waves, vdd):
    """Time of each reference edge after the pump's enable with its phase error, and Vctrl's trace."""
    time = waves["time"]
    enable = rising_edges(time, waves["v(pump_en_a)"], vdd / 2)
    if enable.size == 0:
        raise ValueError("pump_en never rose in these waves")
    ref = rising_edges(time, waves["v(ref)"], vdd / 2)
    ref = ref[ref > enable[0]]
    errors = phase_errors(ref, rising_edges(time, waves["v(xtop.fb)"], vdd / 2))
    return ref, errors, enable[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", default=ROOT / "build" / "loop" / "tt" / "waves.txt", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "plots" / "lock_transient.png", type=Path)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--run", required=True, help='the run that wrote the waves, e.g. "clean-clone run of commit 126dce2"')
    options = parser.parse_args()
    waves = read_wrdata(options.waves, ["v(ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(pump_en_a)"])
    ref, errors, enable = lock_transient(waves, options.vdd)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=110)
    top.plot(ref * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    for limit in (-50, 50):
        top.axhline(limit, color="tab:red", linewidth=0.5, linestyle="--")
    top.set_ylabel("phase error (ps)")
    bottom.plot(waves["time"] * 1e9, waves["v(xtop.vctrl)"], linewidth=0.6)
    bottom.axvline(enable * 1e9, color="grey", linewidth=0.5, linestyle=":")
    bottom.set_ylabel("Vctrl (V)")
    bottom.set_xlabel("time (ns)")
    figure.text(0.01, 0.005, "made by doc/plots/lock_transient.py from the loop bench lock run, tt, schematic with the divider "
                f"extracted,\n{options.run} (fb late is positive)", fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(options.out)
    print(f"wrote {options.out} from {options.waves}")


if __name__ == "__main__":
    main()
