"""Band, control-voltage and step runs of the oscillator bench, one ngspice run at a time."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.spice import run  # noqa: E402

BENCH = ROOT / "benches" / "vco_tb.sp"
SETTINGS = re.compile(r"^\.param code=.*$", re.M)
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.M | re.I)
WINDOW = [0.30, 0.35, 0.50, 0.55, 0.60, 0.65, 0.70, 0.85, 0.90]
CORNERS = ["tt", "slow", "fast"]
STEP_AT_NS = 10.0


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def deck(code, vctrl, tstop_ns, step_mv=0.0, step_at_ns=10.0, max_step_ps=2.5, save=None):
    text = SETTINGS.sub(f".param code={code} vctrl_dc={vctrl:.4f} tstop={tstop_ns}n", BENCH.read_text())
    if step_mv:
        start = step_at_ns * 1e-9
        text = text.replace("vctl vctrl 0 {vctrl_dc}",
                            f"vctl vctrl 0 pwl(0 {vctrl} {start:.6g} {vctrl} {start + 10e-12:.6g} {vctrl + step_mv / 1e3:.6f})")
    if max_step_ps != 2.5:
        text = text.replace(".tran 2.5p {tstop} 0 2.5p", f".tran {max_step_ps}p {{tstop}} 0 {max_step_ps}p")
    if save:
        control = ["run", "set wr_singlescale", "set wr_vecnames", "wrdata tran.txt " + " ".join(save), "quit"]
        text = text.replace("\n.end\n", "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return text


def measures(log):
    found = {}
    for name, value in MEASURE.findall(log):
        found[name.lower()] = float(value)
    for name in ("f_ghz", "tank_pp", "out_pp", "out_cm", "power_mw"):
        if name not in found:
            raise RuntimeError(f"the bench did not measure {name}")
    return found


def point(corner, code, vctrl, folder, tstop_ns=10):
    log = run(deck(code, vctrl, tstop_ns), folder, corner)
    return measures(log)


def read_waves(path):
    lines = Path(path).read_text().splitlines()
    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {name: data[:, index] for index, name in enumerate(header)}


def rising_zero_crossings(time, value):
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sweep(corner, codes, voltages):
    """Frequency of each band over the control window, with KVCO and reach from 0.60 V."""
    table = {}
    for code in codes:
        for vctrl in voltages:
            result = point(corner, code, vctrl, ROOT / "build" / "vco" / corner / "sweep")
            table[code, vctrl] = result
            print(f"code {code:2d} vctrl {vctrl:.2f} f {result['f_ghz']:.4f} GHz "
                  f"tank {result['tank_pp'] / 2:.3f} out {result['out_pp'] / 2:.3f} V", flush=True)
    return table


def summarise(table, codes, voltages):
    """Band table in MHz, then the figures that the chosen voltages allow."""
    frequency = {key: value["f_ghz"] * 1e3 for key, value in table.items()}
    print("\n| code | " + " | ".join(f"f({v:.2f})" for v in voltages) + " | KVCO at 0.60 | reach down | reach up |")
    reach = []
    for code in codes:
        row = " | ".join(f"{frequency[code, v]:.1f}" for v in voltages)
        kvco = down = up = float("nan")
        if 0.55 in voltages and 0.65 in voltages:
            kvco = (frequency[code, 0.65] - frequency[code, 0.55]) / 0.10
        if 0.35 in voltages and 0.60 in voltages and 0.85 in voltages:
            down = frequency[code, 0.60] - frequency[code, 0.35]
            up = frequency[code, 0.85] - frequency[code, 0.60]
            reach.append(min(down, up))
        print(f"| {code:2d} | {row} | {kvco:.0f} | {down:.1f} | {up:.1f} |")
    low, high = min(voltages), max(voltages)
    print(f"\nf_low_ghz = {min(frequency.values()) / 1e3:.4f}")
    print(f"f_high_ghz = {max(frequency.values()) / 1e3:.4f}")
    overlaps = []
    if 0.60 in voltages:
        for code in codes:
            if code + 1 in codes:
                step = frequency[code, 0.60] - frequency[code + 1, 0.60]
                overlaps.append(100 * (frequency[code + 1, high] - frequency[code, low]) / step)
    if overlaps:
        print(f"overlap_pct = {min(overlaps):.1f}")
    if reach:
        print(f"reach_mhz = {min(reach):.1f}")


def step_response(corner, code, vctrl, step_mv, tstop_ns=40, step_at_ns=STEP_AT_NS):
    """Runs with and without a Vctrl step. Returns both runs' crossing times, and the stepped
    run's gate-to-channel voltage of varactor group a and charge drawn from Vctrl, each
    averaged over a cycle and less the flat run's."""
    crossings, gates, charges = [], [], []
    for name, size in (("step", step_mv), ("flat", 0.0)):
        folder = ROOT / "build" / "vco" / corner / f"step_{name}"
        text = deck(code, vctrl, tstop_ns, size, step_at_ns, max_step_ps=1,
                    save=["v(out_p)", "v(out_n)", "v(xosc.xvco.gate_pa)", "v(xosc.xvco.gate_na)", "v(vctrl)", "i(vctl)"])
        run(text, folder, corner, minutes=20)
        waves = read_waves(folder / "tran.txt")
        time = waves["time"]
        edges = rising_zero_crossings(time, waves["v(out_p)"] - waves["v(out_n)"])
        gate = (waves["v(xosc.xvco.gate_pa)"] + waves["v(xosc.xvco.gate_na)"]) / 2 - waves["v(vctrl)"]
        grid = np.arange(0, tstop_ns * 1e-9, 1e-12)
        level = np.interp(grid, time, gate)
        period = int(round(np.mean(np.diff(edges)) / 1e-12))
        average = np.convolve(level, np.ones(period) / period, mode="same")
        crossings.append(edges)
        gates.append((grid, average))
        current = waves["i(vctl)"]
        charge = np.concatenate([[0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
        charges.append(np.convolve(np.interp(grid, time, charge), np.ones(period) / period, mode="same"))
    count = min(len(crossings[0]), len(crossings[1]))
    grid = gates[0][0]
    charge = charges[1] - charges[0]
    return crossings[0][:count], crossings[1][:count], grid, gates[0][1] - gates[1][1], charge


def lag(stepped, flat, step_at):
    """Final frequency shift, the equivalent delay of the response, and its shape in 0.25 ns bins.

    After the step the crossings of the stepped run drift from the flat run's at a rate set by the
    final frequency shift. A line fitted to that drift crosses zero one delay after the step."""
    shift = stepped - flat
    frequency = 1 / np.mean(np.diff(flat))
    delays = []
    for end in (10e-9, np.inf):
        chosen = (flat > step_at + 2e-9) & (flat < step_at + end)
        slope, offset = np.polyfit(flat[chosen], shift[chosen], 1)
        delays.append(-offset / slope - step_at)
    final_shift = -slope * frequency
    instantaneous = 1 / np.diff(stepped) - 1 / np.diff(flat)
    middle = flat[1:]
    bins = []
    for start in np.arange(step_at - 0.5e-9, step_at + 3e-9, 0.25e-9):
        chosen = (middle >= start) & (middle < start + 0.25e-9)
        bins.append((start - step_at, float(np.mean(instantaneous[chosen]))))
    return final_shift, delays[1], delays[0], bins


def startup(corner, code, vctrl, folder):
    """Time from the kick until the differential tank amplitude first reaches 90 % of its final value."""
    run(deck(code, vctrl, 20, save=["v(xosc.tank_p)", "v(xosc.tank_n)"]), folder, corner)
    waves = read_waves(Path(folder) / "tran.txt")
    time, tank = waves["time"], waves["v(xosc.tank_p)"] - waves["v(xosc.tank_n)"]
    final = np.max(np.abs(tank[time > 15e-9]))
    return float(time[np.argmax(np.abs(tank) > 0.9 * final)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["bands", "point", "step", "startup"])
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--codes", default="0-15", help="band codes, e.g. 0-15 or 7,8,9")
    parser.add_argument("--vctrl", default=None, help="control voltages, e.g. 0.5,0.6,0.7")
    parser.add_argument("--step-mv", type=float, default=20.0)
    options = parser.parse_args()
    if "-" in options.codes:
        first, last = (int(part) for part in options.codes.split("-"))
        codes = list(range(first, last + 1))
    else:
        codes = [int(part) for part in options.codes.split(",")]
    voltages = [float(part) for part in options.vctrl.split(",")] if options.vctrl else WINDOW
    vctrl = voltages[0] if options.vctrl else 0.60
    before = cpu_seconds()

    if options.mode == "bands":
        table = sweep(options.corner, codes, voltages)
        summarise(table, codes, voltages)
        simulated_ns = 10 * len(table)
    elif options.mode == "point":
        simulated_ns = 0
        for code in codes:
            for vctrl in voltages:
                result = point(options.corner, code, vctrl, ROOT / "build" / "vco" / options.corner / "point")
                simulated_ns += 10
                print(f"code {code} vctrl {vctrl:.2f}: f_ghz = {result['f_ghz']:.5f}, tank_amp = {result['tank_pp'] / 2:.3f}, "
                      f"out_amp = {result['out_pp'] / 2:.3f}, out_cm = {result['out_cm']:.3f}, power_mw = {result['power_mw']:.2f}")
    elif options.mode == "step":
        stepped, flat, grid, gate_shift, charge = step_response(options.corner, codes[0], vctrl, options.step_mv)
        step_at = STEP_AT_NS * 1e-9
        final_shift, delay, delay_early, bins = lag(stepped, flat, step_at)
        for offset, shift in bins:
            print(f"t - t_step {offset * 1e9:5.2f} ns: df {shift / 1e6:6.2f} MHz")
        print(f"step_df_mhz = {final_shift / 1e6:.3f}")
        print(f"kvco_step_mhz_per_v = {final_shift / 1e6 / (options.step_mv / 1e3):.1f}")
        for offset in (0.1e-9, 0.2e-9, 0.3e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 29e-9):
            index = int(round((step_at + offset) / 1e-12))
            print(f"t - t_step {offset * 1e9:5.2f} ns: varactor Vgs {gate_shift[index] * 1e3:7.2f} mV")
        late = (grid > step_at + 25e-9) & (grid < step_at + 29e-9)
        print(f"vctrl_cap_ff = {np.mean(charge[late]) / (options.step_mv / 1e3) * 1e15:.0f}")
        print(f"lag_ns = {delay_early * 1e9:.3f}")
        print(f"lag_30ns_ns = {delay * 1e9:.3f}")
        simulated_ns = 80
    else:
        time = startup(options.corner, codes[0], vctrl, ROOT / "build" / "vco" / options.corner / "startup")
        print(f"startup_ns = {time * 1e9:.3f}")
        simulated_ns = 20
    used = cpu_seconds() - before
    print(f"cpu_s_per_ns = {used / simulated_ns:.3f}")


if __name__ == "__main__":
    main()
