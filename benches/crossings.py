"""Each block's shortest bench once at the crossings of the specification's ranges, outside CI."""

import argparse
import json
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import div_run, outmux_run, pfd_run, vco_sweep  # noqa: E402
from benches.spice import MODELS, SimulationError, run  # noqa: E402
from benches import pump_fit  # noqa: E402
from benches.measure import WaveformError, read_wrdata  # noqa: E402

BUILD = ROOT / "build" / "crossings"

# Slow and cold, fast and hot at the low supplies, and each passive corner against the opposite
# devices at the typical temperature and supplies. HBTs go with the MOS devices.
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.14, "vcc": 2.375, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 1.14, "vcc": 2.375, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_bcs": {"process": "ss", "vdd": 1.20, "vcc": 2.50, "temp": 25, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    "ff_wcs": {"process": "ff", "vdd": 1.20, "vcc": 2.50, "temp": 25, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
}

BENCHES = ["bias", "div", "ls", "tspc", "pfd", "outmux", "cp", "pump", "vco"]


class ShareOfVdd(float):
    """A bound given as a share of the crossing's vdd."""

    def at(self, crossing):
        return float(self) * crossing["vdd"]

    def __format__(self, spec):
        return f"{float(self):g} vdd"


# aims: bench, figure, lowest, highest, where the aim comes from
AIMS = [
    ("bias", "icp_r_ratio", 0.97, 1.03, "Icp times R within 3 % (design review DR-1)"),
    ("bias", "vpre_v", 0.585, 0.615, "preset at 0.60 V within 15 mV (DR-3)"),
    ("bias", "startup_ns", None, 1000, "Icp within 5 % inside the bench's 1 us ramp"),
    ("div", "freq4_ghz", 3.999, 4.001, "divides by 2"),
    ("div", "freq2_ghz", 1.999, 2.001, "divides by 4"),
    ("div", "iq4_spacing_deg", 87, 93, "iq_spacing row"),
    ("div", "duty_i4_pct", 47, 53, "iq_duty row"),
    ("div", "duty_q4_pct", 47, 53, "iq_duty row"),
    ("div", "iq2_spacing_deg", 87, 93, "iq_spacing row, held in training mode"),
    ("div", "duty_i2_pct", 47, 53, "iq_duty row, held in training mode"),
    ("div", "duty_q2_pct", 47, 53, "iq_duty row, held in training mode"),
    ("div", "vbc_worst_v", None, 0.30, "switching HBTs under 0.3 V forward Vbc"),
    ("ls", "freq_ghz", 1.999, 2.001, "follows i2"),
    ("ls", "tspc_ghz", 0.999, 1.001, "first TSPC stage divides"),
    ("ls", "out_max", ShareOfVdd(0.9), None, "CMOS high above 90 % of vdd"),
    ("ls", "out_min", None, ShareOfVdd(0.1), "CMOS low under 10 % of vdd"),
    ("ls", "tail_min", 0.35, None, "tail NMOS headroom, as ls is sized"),
    ("ls", "tail_max", None, 1.32, "lv MOS rating"),
    ("ls", "vbc_worst", None, 0.30, "switching HBTs under 0.3 V forward Vbc"),
    ("tspc", "high_ratio", 1.99, 2.01, "TSPC divides at 3 GHz"),
    ("tspc", "low_ratio", 1.99, 2.01, "TSPC divides at 0.1 GHz"),
    ("tspc", "fb_ratio", 7.96, 8.04, "fbdiv divides by 8"),
    ("tspc", "log_ratio", 31.8, 32.2, "clk_log is fb divided by 4"),
    ("tspc", "ref4_ratio", 3.98, 4.02, "refdiv divides by 4"),
    ("tspc", "high_q_max", ShareOfVdd(0.9), None, "q reaches vdd at 3 GHz"),
    ("tspc", "high_q_min", None, ShareOfVdd(0.1), "q reaches ground at 3 GHz"),
    ("pfd", "static_offset_ps", -10, 10, "pfd_offset row"),
    ("pfd", "margin_ps", 150, None, "lockdet_margin row"),
    ("pfd", "flag_ps", None, 300, "lockdet_flag row"),
    ("pfd", "ref4_margin_ns", 1.5, None, "ref4_margin row"),
    ("outmux", "shortest_pulse_pct", 40, None, "glitch row"),
    ("outmux", "swing_i_mv", 300, None, "swing per side (block budget)"),
    ("outmux", "swing_q_mv", 300, None, "swing per side (block budget)"),
    ("outmux", "vbc_max", None, 0.30, "switching HBTs under 0.3 V forward Vbc"),
    ("outmux", "lv_over_limit", None, 0, "lv MOS rating"),
    ("cp", "mismatch_pct", None, 5, "up against down over the window (DR-11)"),
    ("cp", "leak_na", None, 1, "off leakage (block budget)"),
    ("cp", "q_both_150ps_fc", -5, 5, "net charge of a 150 ps up and dn pair, 10 ps of offset at 0.5 mA (pfd_offset row)"),
    ("cp", "c1_over_c2", 12, 13, "C2 from C1/13 to C1/12 with the parasitics (block budget)"),
    ("pump", "gain_match", 0.90, 1.10, "pump_gain_match row"),
    ("pump", "charge_offset_ps", -10, 10, "charge_offset row"),
    ("vco", "f_low_ghz", None, 7.80, "osc_low row"),
    ("vco", "f_high_ghz", 8.20, None, "osc_high row"),
]


def header(name):
    """Model sections, temperature and supplies of one crossing, laid out as benches/spice.py lays
    out a corner."""
    entry = CROSSINGS[name]
    process = entry["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{entry['res']}"), ("cornerCAP.lib", f"cap_{entry['cap']}"),
                ("cornerHBT.lib", f"hbt_{entry['hbt']}"), ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* {name}"] + [f".lib {MODELS / file} {section}" for file, section in sections]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}", f".param vcc={entry['vcc']}"]
    return "\n".join(lines) + "\n"


def use_crossing(name, folder):
    """Point benches/spice.py at the crossing's header, by the route signoff uses to hand over its own.
    Every run in this process then takes corner=name."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(name))
    os.environ["SIGNOFF_HEADER"] = str(path)
    os.environ["SIGNOFF_CORNER"] = name
    os.environ.pop("SIGNOFF_NETLIST", None)


def figures_of(log, names=()):
    """`name = value` lines of a log, the first of each name, with every named one a number."""
    found = div_run.deck_figures(log, names)
    return {name: value for name, value in found.items() if np.isfinite(value)}


def with_bias(text, name, amps):
    """Deck text with its stand-in bias current parameter set to the bias block's output."""
    text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={amps * 1e6:.2f}u", text, flags=re.M)
    if count != 1:
        raise ValueError(f"no .param {name} line in the deck")
    return text


def cells_file(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in cells))
    return path


# benches, each returning its figures

def bias_bench(name, folder, currents):
    log = run((ROOT / "benches" / "bias_tb.sp").read_text(), folder, name)
    return figures_of(log, ["icp_r_ratio", "vpre_v", "i_div4_ua", "i_ls_ua", "i_mux_ua", "i_vco_ua", "power_mw"])


def div_bench(name, folder, currents):
    figures = []
    for mode in (0, 1):
        text = with_bias(div_run.with_parameters(div_run.DECK.read_text(), {"mode": mode}), "ib", currents["i_div4_ua"])
        path = folder / f"mode_{'2g' if mode else '4g'}"
        log = run(text, path, name, netlist=cells_file(path, div_run.CELLS))
        measured, _ = div_run.measure(log, path / "div_wave.txt")
        measured["cpu_s"] = 0.0
        figures.append(measured)
    return div_run.by_mode(*figures)


def ls_bench(name, folder, currents):
    text = with_bias((ROOT / "benches" / "ls_tb.sp").read_text(), "ib", currents["i_ls_ua"])
    log = run(text, folder, name)
    return figures_of(log, ["freq_ghz", "duty_pct", "out_max", "out_min", "tspc_ghz", "delay_ps", "power_mw",
                            "tail_min", "tail_max", "vbc_worst"])


def tspc_bench(name, folder, currents):
    log = run((ROOT / "benches" / "tspc_tb.sp").read_text(), folder, name)
    return figures_of(log, ["high_ratio", "low_ratio", "fb_ratio", "log_ratio", "ref4_ratio", "high_q_max",
                            "high_q_min", "fb_delay_ps", "ref4_delay_ps"])


class CrossingRunner(pfd_run.Runner):
    """The PFD bench's runner with the crossing's vdd, which the locked corners do not hold."""

    def __init__(self, deck, corner, folder, netlist):
        self.deck, self.corner, self.folder, self.netlist = deck, corner, Path(folder), netlist
        self.vdd = CROSSINGS[corner]["vdd"]
        self.cpu = 0.0


def pfd_bench(name, folder, currents):
    deck = pfd_run.DECK.read_text()
    pfd_run.check_deck(deck)
    runner = CrossingRunner(deck, name, folder, cells_file(folder, pfd_run.CELLS))
    fb_first = runner.first_fb()
    figures = pfd_run.offsets_mode(runner, fb_first)
    figures.update(pfd_run.duty_mode(runner, fb_first, figures["static_offset_ps"] * 1e-12))

    # pfd_run's worst() stops on a flag that no offset in the scan sets. Here such a flag reads
    # as inf, a miss, and the other figures are kept.
    for flag in ("late", "early"):
        if not np.isfinite(figures[f"{flag}_flag_ps"]):
            figures[f"{flag}_flag_ps"] = float("inf")
    ref4 = [figures[f"ref4_{side}_ns_{duty}"] for side in ("setup", "hold") for duty in (40, 60)]
    figures["margin_ps"] = float(np.min([figures["late_margin_ps"], figures["early_margin_ps"]]))
    figures["flag_ps"] = float(np.max([figures["late_flag_ps"], figures["early_flag_ps"]]))
    figures["ref4_margin_ns"] = float(np.min(ref4))
    return figures


def outmux_bench(name, folder, currents):
    # outmux_run reads its deck from DECK, so it is pointed at a copy with the crossing's bias
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "outmux_tb.sp"
    copy.write_text(with_bias(outmux_run.DECK.read_text(), "ib", currents["i_mux_ua"]))
    original, outmux_run.DECK = outmux_run.DECK, copy
    try:
        figures, _, _ = outmux_run.simulate(name, folder / "run")
    finally:
        outmux_run.DECK = original
    return figures


# the long pulses of cp_tb's turn-on run, each ended by the other pin 1.2 ns after it rises
CP_LONG_UP = 25.9e-9
CP_LONG_DN = 33.9e-9


def cp_turn_on(path, vdd, i_up, i_dn):
    """Each side's turn-on in cp_tb's run of ideal pulses, against its DC current at 0.60 V."""
    waves = read_wrdata(path, ["v(up)", "v(dn)", "i(vmeas)"])
    figures = {}
    for side, pin, other, sign, dc, start in (("up", "v(up)", "v(dn)", 1, i_up, CP_LONG_UP),
                                              ("dn", "v(dn)", "v(up)", -1, i_dn, CP_LONG_DN)):
        found = pump_fit.turn_on(waves["time"], sign * waves["i(vmeas)"], waves[pin], waves[other], vdd / 2, dc, start)
        figures[f"turn_on_{side}_ps"] = found["turn_on_s"] * 1e12
        figures[f"turn_on_peak_{side}"] = found["peak"]
        figures[f"pulsed_level_{side}"] = found["level"]
    return figures


def cp_bench(name, folder, currents):
    log = run((ROOT / "benches" / "cp_tb.sp").read_text(), folder, name)
    figures = figures_of(log, ["mismatch_pct", "leak_na", "c1_over_c2", "i_up_0v60_ua", "i_dn_0v60_ua",
                               "i_up_pulsed_ua", "i_dn_pulsed_ua"])
    figures["up_pulsed_over_dc"] = figures["i_up_pulsed_ua"] / figures["i_up_0v60_ua"]
    figures["dn_pulsed_over_dc"] = figures["i_dn_pulsed_ua"] / figures["i_dn_0v60_ua"]
    figures.update(cp_turn_on(folder / "turnon.txt", CROSSINGS[name]["vdd"], figures["i_up_0v60_ua"] * 1e-6,
                              figures["i_dn_0v60_ua"] * 1e-6))
    return figures


def pump_bench(name, folder, currents):
    """The pump bench's gains about lock with the PFD driving the pump, out held at the 0.60 V preset
    since the oscillator is not run here."""
    runner = pump_fit.Runner(name, folder, cells_file(folder, pump_fit.CELLS), CROSSINGS[name]["vdd"])
    found = pump_fit.lock_figures(name, folder, 0.60, runner)
    for key in ("cpu_s", "icp_a", "i_up_a", "i_dn_a", "fb_first_s"):
        found.pop(key)
    figures = {key: value for key, value in found.items() if not key.endswith(("_s", "_c"))}
    figures.update({key[:-2] + "_ps": value * 1e12 for key, value in found.items() if key.endswith("_s")})
    figures.update(gain_up=found["step_gain_up"], gain_dn=found["step_gain_dn"],
                   locked_charge_fc=found["locked_charge_c"] * 1e15)
    return figures


def vco_bench(name, folder, currents):
    """Band 15 at the low end of the pump's window, band 0 at its high end and band 8 at the preset.
    The window is 0.35 to 0.85 V at the low vdd, as in the pump bench, and 0.30 to 0.90 V otherwise."""
    low, high = (0.35, 0.85) if CROSSINGS[name]["vdd"] < 1.17 else (0.30, 0.90)
    figures = {}
    for label, code, vctrl in (("f_low", 15, low), ("f_high", 0, high), ("f_band8", 8, 0.60)):
        text = with_bias(vco_sweep.deck(code, vctrl, 10), "ibias_dc", currents["i_vco_ua"])
        found = vco_sweep.measures(run(text, folder / label, name))
        figures[f"{label}_ghz"] = found["f_ghz"]
        figures[f"{label}_out_amp_v"] = found["out_pp"] / 2
    figures["power_mw"] = found["power_mw"]
    return figures


RUNNERS = {"bias": bias_bench, "div": div_bench, "ls": ls_bench, "tspc": tspc_bench, "pfd": pfd_bench,
           "outmux": outmux_bench, "cp": cp_bench, "pump": pump_bench, "vco": vco_bench}


def judge(bench, figures, crossing):
    """Each aim of the bench against its figure: (figure, value, aim text, met, source)."""
    rows = []
    for owner, figure, low, high, source in AIMS:
        if owner != bench:
            continue
        value = figures.get(figure, float("nan"))
        lowest = low.at(crossing) if isinstance(low, ShareOfVdd) else low
        highest = high.at(crossing) if isinstance(high, ShareOfVdd) else high
        met = bool(np.isfinite(value)) and (lowest is None or value >= lowest) and (highest is None or value <= highest)
        if low is not None and high is not None:
            text = f"{low:g} to {high:g}"
        elif low is not None:
            text = f"at least {low:g}"
        else:
            text = f"at most {high:g}"
        rows.append((figure, value, text, met, source))
    return rows


def task(bench, name):
    """One bench at one crossing, in its own process. Writes result.json and returns it."""
    folder = BUILD / name / bench
    use_crossing(name, BUILD / name)
    result = {"bench": bench, "crossing": name, "figures": {}, "error": None}
    currents = {}
    bias_file = BUILD / name / "bias" / "result.json"
    if bench != "bias":
        if not bias_file.is_file():
            result["error"] = "the bias bench has not run at this crossing"
        else:
            currents = {key: value * 1e-6 for key, value in json.loads(bias_file.read_text())["figures"].items()
                        if key.startswith("i_") and key.endswith("_ua")}
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if result["error"] is None:
        try:
            result["figures"] = RUNNERS[bench](name, folder, currents)
        except (SimulationError, WaveformError, ValueError, KeyError, IndexError) as error:
            result["error"] = f"{type(error).__name__}: {error}"
    result["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    result["figures"] = {key: float(value) for key, value in result["figures"].items()}
    result["aims"] = [list(row) for row in judge(bench, result["figures"], CROSSINGS[name])] if not result["error"] else []
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def rst_table(heads, rows):
    widths = [max(len(str(row[column])) for row in [heads, *rows]) for column in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    head = "  ".join(str(cell).ljust(width) for cell, width in zip(heads, widths)).rstrip()
    return "\n".join([rule, head, rule, *lines, rule]) + "\n"


def table():
    """An rst table of every result.json under build/crossings: one row for each aim and one for
    each bench's CPU time, one column for each crossing. A missed aim is marked, and a failed run
    reads as failed."""
    rows = []
    for bench in BENCHES:
        results = {}
        for name in CROSSINGS:
            path = BUILD / name / bench / "result.json"
            if path.is_file():
                results[name] = json.loads(path.read_text())
        if not results:
            continue
        for owner, figure, *_ in AIMS:
            if owner != bench:
                continue
            cells, aim = [], ""
            for name in CROSSINGS:
                result = results.get(name)
                if result is None:
                    cells.append("not run")
                    continue
                if result["error"]:
                    cells.append("failed")
                    continue
                found = [row for row in judge(bench, result["figures"], CROSSINGS[name]) if row[0] == figure]
                _, value, aim, met, _ = found[0]
                cells.append(f"{value:.4g}" + ("" if met else " (misses)"))
            rows.append((bench, figure, aim, *cells))
        rows.append((bench, "CPU s", "", *(f"{results[name]['cpu_s']:.0f}" if name in results else "" for name in CROSSINGS)))
    return rst_table(("Bench", "Figure", "Aim", *CROSSINGS), rows)


def aims_table():
    """Where each aim comes from."""
    rows = [(bench, figure, source) for bench, figure, _, _, source in AIMS]
    return rst_table(("Bench", "Figure", "Aim from"), rows)


def errors():
    """The failed runs, as bench, crossing and the error."""
    found = []
    for bench in BENCHES:
        for name in CROSSINGS:
            path = BUILD / name / bench / "result.json"
            if path.is_file() and json.loads(path.read_text())["error"]:
                found.append((bench, name, json.loads(path.read_text())["error"]))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="*", default=BENCHES, choices=BENCHES)
    parser.add_argument("--crossings", nargs="*", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--table", action="store_true", help="print the table of the stored results only")
    options = parser.parse_args()
    if options.table:
        print(aims_table())
        print(table(), end="")
        for bench, name, error in errors():
            print(f"{bench} at {name} failed: {error}")
        return 0

    failed = False
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        # bias first, since its currents feed the benches that stand in an ideal bias
        for group in (["bias"], [bench for bench in options.benches if bench != "bias"]):
            tasks = [(bench, name) for bench in group if bench in options.benches for name in options.crossings]
            for result in pool.map(task, *zip(*tasks)) if tasks else []:
                missed = [row[0] for row in result["aims"] if not row[3]]
                status = result["error"] or (f"misses {', '.join(missed)}" if missed else "meets every aim")
                print(f"{result['bench']} at {result['crossing']}: {status} ({result['cpu_s']:.0f} CPU s)", flush=True)
                failed |= bool(result["error"])
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "table.rst").write_text(table())
    print(f"table in {BUILD / 'table.rst'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
