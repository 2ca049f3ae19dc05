"""Runs the level-shifter deck over corners, input levels and the 2.2 GHz case."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import SimulationError, timed_run, with_parameters  # noqa: E402

DECK = ROOT / "benches" / "ls_tb.sp"
BUILD = ROOT / "build" / "ls"
TRANSIENT_NS = 12.0
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

# name: corner, then deck parameters that differ from the deck's own
RUNS = {
    "tt": ("tt", {}),
    "slow": ("slow", {}),
    "fast": ("fast", {}),
    "slow_2g2": ("slow", {"fin": "2.2g"}),
}
for corner in ("tt", "slow", "fast"):
    for cm in (1.45, 1.85):
        for swing in (0.25, 0.4):
            RUNS[f"{corner}_cm{cm:.2f}_sw{swing:.2f}".replace(".", "")] = (corner, {"incm": cm, "inswing": swing})

REPORT = ["freq_ghz", "duty_pct", "out_max", "out_min", "tspc_ghz", "delay_ps", "power_mw", "pvcc_mw",
          "pvdd_mw", "v_ibias", "tail_min", "tail_max", "vbc_worst"]


def deck_text(parameters):
    return with_parameters(DECK.read_text(), parameters)


def simulate(name):
    corner, parameters = RUNS[name]
    log, seconds = timed_run(deck_text(parameters), BUILD / name, corner)
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    figures["cpu_s_per_ns"] = seconds / TRANSIENT_NS
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=list(RUNS))
    options = parser.parse_args()
    failed = False
    for name in options.runs:
        try:
            figures = simulate(name)
        except SimulationError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        print(f"[{name}] corner {RUNS[name][0]}, {RUNS[name][1] or 'deck defaults'}")
        for key in REPORT + ["cpu_s_per_ns"]:
            print(f"  {key} = {figures.get(key, float('nan')):.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
