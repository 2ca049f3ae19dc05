"""Runs the divider chain deck over corners, clock frequencies and clock levels."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import SimulationError, run, timed_run, with_parameters  # noqa: E402

DECK = ROOT / "benches" / "div_tb.sp"
BUILD = ROOT / "build" / "div"
TRANSIENT_NS = 12.0
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

# name: corner, then deck parameters that differ from the deck's own
RUNS = {
    "tt": ("tt", {}),
    "tt_nodummy": ("tt", {"dummy": 0}),
    "tt_reference": ("tt", {"dummy": 2}),
    "slow": ("slow", {}),
    "slow_7g45": ("slow", {"fclk": "7.45g"}),
    "slow_8g55": ("slow", {"fclk": "8.55g"}),
    "fast": ("fast", {}),
    "fast_7g45": ("fast", {"fclk": "7.45g"}),
    "fast_8g55": ("fast", {"fclk": "8.55g"}),
    "slow_low_cm": ("slow", {"ckcm": 1.45}),
    "slow_high_cm": ("slow", {"ckcm": 1.85, "ckswing": 0.5}),
    "fast_low_cm": ("fast", {"ckcm": 1.45}),
    "fast_high_cm": ("fast", {"ckcm": 1.85, "ckswing": 0.5}),
}

# With the clock held at its common mode the dividers must oscillate on their own, which shows
# that the DC operating point is unstable and the chain needs no reset to start.
NO_CLOCK = {"tt_noclock": "tt", "slow_noclock": "slow", "fast_noclock": "fast"}
NO_CLOCK_CONTROL = """.control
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

REPORT = ["freq4_ghz", "iq4_deg", "duty_i4_pct", "duty_q4_pct", "swing_i4", "swing_q4", "cm_i4", "cm_q4",
          "freq2_ghz", "iq2_deg", "duty_i2_pct", "duty_q2_pct", "swing_i2", "swing_q2", "cm_i2", "cm_q2",
          "power_div4_mw", "power_div2_mw", "power_dummy_mw", "start_i4", "start_i2"]


def deck_text(parameters):
    return with_parameters(DECK.read_text(), parameters)


def simulate(name):
    corner, parameters = RUNS[name]
    log, seconds = timed_run(deck_text(parameters), BUILD / name, corner)
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    figures["cpu_s_per_ns"] = seconds / TRANSIENT_NS
    vbc = {key: value for key, value in figures.items() if key.startswith("vbc_")}
    worst = max(vbc, key=vbc.get)
    figures["vbc_worst"] = vbc[worst]
    return figures, worst


def free_run(name):
    text = deck_text({"ckswing": 0})
    text = text[:text.index(".control")] + NO_CLOCK_CONTROL
    figures = {key: float(value) for key, value in FIGURE.findall(run(text, BUILD / name, NO_CLOCK[name]))}
    return {key: figures[key] for key in ("free4_ghz", "free2_ghz", "i4_peak", "i2_peak")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=list(RUNS) + list(NO_CLOCK))
    options = parser.parse_args()
    failed = False
    for name in options.runs:
        try:
            if name in NO_CLOCK:
                print(f"[{name}] corner {NO_CLOCK[name]}, clock held at its common mode")
                for key, value in free_run(name).items():
                    print(f"  {key} = {value:.4g}")
                continue
            figures, worst = simulate(name)
        except SimulationError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        print(f"[{name}] corner {RUNS[name][0]}, {RUNS[name][1] or 'deck defaults'}")
        for key in REPORT + ["vbc_worst", "cpu_s_per_ns"]:
            print(f"  {key} = {figures.get(key, float('nan')):.4g}")
        print(f"  worst vbc on {worst}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
