"""I/Q spacing and duty at 4.0 GHz of the divider alone, clocked by the oscillator's followers.

`quad` (signoff/div4g.toml) prints the spacing, `iq` (signoff/suclor.toml, mismatch samples at
slow) prints the spacing, each output's duty and the spacing of the same sample without ckdummy.
Both print the same figures at outmux's outputs (pins_*), which no row judges. By hand it runs the
named cases below.
"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.div_run import timing  # noqa: E402
from benches.spice import SimulationError, run, with_parameters  # noqa: E402
from benches.measure import WaveformError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "quad_tb.sp"
CLOCKS = ROOT / "blocks" / "top" / "clocks.sp"
CELLS = ["vco", "div4g", "div2g", "ckdummy", "ls", "lsdummy", "tspc", "outmux"]
EXTRACTED = ROOT / "build" / "extracted" / "div4g.spice"
WINDOW = (4e-9, 8e-9)
SUBCIRCUIT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")

# name: corner, deck parameters, divider netlist (extracted or schematic)
CASES = {
    "tt": ("tt", {}, "extracted"),
    "slow": ("slow", {}, "extracted"),
    "fast": ("fast", {}, "extracted"),
    "tt_schematic": ("tt", {}, "schematic"),
    "slow_schematic": ("slow", {}, "schematic"),
    "fast_schematic": ("fast", {}, "schematic"),
    "slow_7g45": ("slow", {"fclk": "7.45g"}, "extracted"),
    "slow_8g55": ("slow", {"fclk": "8.55g"}, "extracted"),
    "fast_7g45": ("fast", {"fclk": "7.45g"}, "extracted"),
    "fast_8g55": ("fast", {"fclk": "8.55g"}, "extracted"),
    "slow_8g55_schematic": ("slow", {"fclk": "8.55g"}, "schematic"),
    "fast_8g55_schematic": ("fast", {"fclk": "8.55g"}, "schematic"),
    "slow_nodummy": ("slow", {"dummy": 0}, "extracted"),
    "slow_nodummy_schematic": ("slow", {"dummy": 0}, "schematic"),
    "tt_nodummy": ("tt", {"dummy": 0}, "extracted"),
}

# Cases that are expected to miss the 87 to 93 degree window, kept as a record (q4 without
# ckdummy carries 20 to 40 fF less than i4)
MISSES = {"slow_nodummy", "tt_nodummy", "slow_nodummy_schematic"}


def chain(dummy=True):
    """The top's clock chain (blocks/top/clocks.sp) less the oscillator, whose outputs become
    ports, and without ckdummy when dummy is False."""
    text = CLOCKS.read_text()
    body = re.search(r"(?ims)^\.subckt clocks\b.*?^\.ends\b", text)
    if not body:
        raise SimulationError(f"{CLOCKS} has no subcircuit clocks")
    lines = body.group(0).splitlines()
    kept = [line for line in lines if not line.lower().startswith("xosc ")]
    if len(kept) != len(lines) - 1:
        raise SimulationError(f"{CLOCKS} must hold exactly one oscillator instance xosc")
    if not dummy:
        kept = [line for line in kept if not line.lower().startswith("xdummy ")]
    kept[0] = re.sub(r"(?i)^\.subckt clocks\b", ".subckt chain osc_p osc_n", kept[0])
    return "\n".join(kept) + "\n"


def netlist(folder, divider=None, dummy=True):
    """The cells that signoff gives, completed from blocks/ with any that it leaves out, and the
    clock chain."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given = os.environ.get("SIGNOFF_NETLIST")
    parts = []
    if given and divider is None:
        parts.append(Path(given).read_text())
    else:
        source = EXTRACTED if divider == "extracted" else ROOT / "blocks" / "div4g.sp"
        if not source.exists():
            raise SimulationError(f"{source} is missing (make gds, then signoff extract signoff/div4g.toml)")
        parts.append(source.read_text())
    defined = {name.lower() for name in SUBCIRCUIT.findall("\n".join(parts))}
    parts += [(ROOT / "blocks" / f"{cell}.sp").read_text() for cell in CELLS if cell not in defined]
    parts.append(chain(dummy))
    # signoff's own netlist may be cells.spice in this folder, so ours takes another name
    path = folder / "bench_cells.spice"
    path.write_text("\n".join(parts))
    return path


def simulate(corner, parameters, folder, divider=None):
    folder = Path(folder)
    parameters = dict(parameters)
    dummy = bool(parameters.pop("dummy", 1))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    cells = netlist(folder, divider, dummy)
    run(with_parameters(DECK.read_text(), parameters), folder, corner, netlist=cells)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    waves = read_wrdata(folder / "quad_wave.txt", ["i4", "q4", "pin_i", "pin_q"])
    found = timing(waves["time"], waves["i4"], waves["q4"], *WINDOW)
    pins = timing(waves["time"], waves["pin_i"], waves["pin_q"], *WINDOW)
    found.update({f"pins_{name}": value for name, value in pins.items() if name != "freq_ghz"})
    found["cpu_s"] = seconds
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["quad", "iq", "cases"])
    parser.add_argument("cases", nargs="*", help=f"by hand: {', '.join(CASES)}")
    parser.add_argument("--out", default=str(ROOT / "build" / "quad"))
    options = parser.parse_args()

    if options.bench != "cases":
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        try:
            found = simulate(corner, {}, os.environ.get("SIGNOFF_DIR", Path(options.out) / corner))
        except (SimulationError, WaveformError, ValueError, KeyError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            return 1
        print(f"spacing_deg = {found['spacing_deg']:.4f}")
        if options.bench == "iq":
            print(f"duty_pct = {found['duty_i_pct']:.4f}")
            print(f"duty_pct = {found['duty_q_pct']:.4f}")

            # The same sample without ckdummy on q4, a listed miss that no row judges
            try:
                bare = simulate(corner, {"dummy": 0}, Path(os.environ.get("SIGNOFF_DIR", options.out)) / "nodummy")
            except (SimulationError, WaveformError, ValueError, KeyError) as error:
                print(f"{corner} without ckdummy: {error}", file=sys.stderr)
                return 1
            print(f"nodummy_spacing_deg = {bare['spacing_deg']:.4f}")
        for name in ("pins_spacing_deg", "pins_duty_i_pct", "pins_duty_q_pct"):
            print(f"{name} = {found[name]:.4f}")
        for name in ("duty_i_pct", "duty_q_pct", "freq_ghz", "cpu_s"):
            print(f"{name} = {found[name]:.5g}")
        return 0

    failed = False
    for name in options.cases or list(CASES):
        corner, parameters, divider = CASES[name]
        try:
            found = simulate(corner, parameters, Path(options.out) / name, divider)
        except (SimulationError, WaveformError, ValueError, KeyError) as error:
            print(f"{name}: {error}")
            failed = True
            continue
        inside = 87 <= found["spacing_deg"] <= 93
        verdict = "within 87 to 93" if inside else ("listed miss" if name in MISSES else "MISS")
        failed |= not inside and name not in MISSES
        print(f"[{name}] {corner}, {divider} divider, {parameters or 'deck defaults'}: {verdict}")
        for key, value in found.items():
            print(f"  {key} = {value:.5g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
