"""Runs the outmux deck at a corner: shortest pulse, swing, power, device ratings and CPU time."""

import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.outmux_pulses import summary  # noqa: E402
from benches.spice import SimulationError, run  # noqa: E402

DECK = ROOT / "benches" / "outmux_tb.sp"
BLOCK = ROOT / "blocks" / "outmux.sp"
BUILD = ROOT / "build" / "outmux"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
PORTS = {"vcc": "vcc_mux", "vdd": "vdd_mux", "vss": "0", "ibias": "ib_mux"}
OUTER = {"i4_p", "i4_n", "q4_p", "q4_n", "i2_p", "i2_n", "q2_p", "q2_n", "mode", "gate",
         "i_p", "i_n", "q_p", "q_n"}
LV_LIMIT = 1.32


def node(name):
    if name in PORTS:
        return f"v({PORTS[name]})" if PORTS[name] != "0" else "0"
    if name in OUTER:
        return f"v({name})"
    return f"v(xmux.{name})"


def rating_lines(start_ns=6.0):
    """meas lines for the base-collector bias of every npn and the largest voltage on every lv MOS."""
    lines = []
    for line in BLOCK.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("xq") and "npn13G2" in words:
            collector, base = words[1], words[2]
            lines.append(f"let vbc = {node(base)} - {node(collector)}")
            lines.append(f"meas tran vbc_{words[0][1:]} max vbc from={start_ns}n")
        elif words[0].startswith("xm") and "sg13_lv_nmos" in words:
            d, g, s, b = (node(word) for word in words[1:5])
            pairs = [(d, s), (g, s), (g, d), (g, b), (d, b)]
            for index, (first, second) in enumerate(pairs):
                lines.append(f"let vt = abs({first} - {second})")
                lines.append(f"meas tran vlv{index}_{words[0][1:]} max vt from={start_ns}n")
    return "\n".join(lines)


def simulate(corner, folder=None):
    deck = DECK.read_text().replace("*RATINGS*", rating_lines())
    match = re.search(r"^tran \S+ (\S+)n", deck, re.M)
    if not match:
        raise ValueError(f"no tran line in {DECK.name}")
    transient_ns = float(match.group(1))
    folder = Path(folder or BUILD / corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = run(deck, folder, corner, minutes=60)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    measured = {key: float(value) for key, value in FIGURE.findall(log)}
    figures = {key: measured[key] for key in ("power_mw", "swing_i_mv", "swing_q_mv", "delay_ps", "v_ibias")}
    figures.update(summary(folder / "outmux_wave.txt", delay=figures["delay_ps"] * 1e-12, start=7.5e-9))
    vbc = {key[4:]: value for key, value in measured.items() if key.startswith("vbc_")}
    lv = {key: value for key, value in measured.items() if key.startswith("vlv")}
    if not vbc or not lv:
        raise SimulationError(f"no rating figures in {folder}")
    worst_vbc = max(vbc, key=vbc.get)
    worst_lv = max(lv, key=lv.get)
    figures["vbc_max"] = vbc[worst_vbc]
    figures["lv_max_v"] = lv[worst_lv]
    figures["lv_over_limit"] = sum(1 for value in lv.values() if value > LV_LIMIT)
    figures["cpu_s_per_ns"] = seconds / transient_ns
    return figures, worst_vbc, worst_lv


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt"])
    options = parser.parse_args()
    failed = False
    for corner in options.corners:
        try:
            figures, worst_vbc, worst_lv = simulate(corner)
        except (SimulationError, ValueError, KeyError) as error:
            print(f"{corner}: {error}")
            failed = True
            continue
        print(f"[{corner}]")
        for key, value in figures.items():
            print(f"  {key} = {value:.4g}")
        print(f"  worst vbc on {worst_vbc}, largest lv voltage on {worst_lv}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
