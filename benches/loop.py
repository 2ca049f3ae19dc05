"""Loop bench: the whole Suclor loop in transistors with the supervisor in d_cosim."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import ROOT, STDCELL, SimulationError, run  # noqa: E402
from benches.cosim.smoke import PROBE, compile_rtl, read_vcd  # noqa: E402
from model.measure import WaveformError, average_power, hold_error, read_wrdata, rising_edges  # noqa: E402

REF_PERIOD = 4e-9
HOLD_CYCLES = 32
PRESET_BAND = 8
STEP_ERROR = 200e-12
AIM_TIME = 100e-9
ENABLE_GUESS = 113e-9
PRESET = 0.60
PARENTS = ["blocks/top/coil.sp", "blocks/top/osc.sp", "blocks/top/fbdiv.sp", "blocks/top/refdiv.sp",
           "blocks/top/clocks.sp", "blocks/top/suclor.sp"]
BEHAVIOURAL = ["benches/loop/clocks_behavioural.sp", "blocks/top/refdiv.sp", "blocks/top/suclor.sp"]
PROBES = ["v(ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(pump_en_a)", "v(preset_a)", "v(xtop.up)", "v(xtop.dn)",
          "v(xtop.xclocks.osc_p)", "v(xtop.xclocks.osc_n)", "i(vdd)", "i(vcc)"]
BAND_SET = 20e-9


def cells():
    config = tomllib.loads((ROOT / "signoff" / "suclor.toml").read_text())
    return config["library"]["cells"]


def netlist(folder):
    """Our cells as signoff gives them, or straight from blocks/ when run by hand."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in cells()))
    return path


def compile_logic(folder):
    """The logic with its probe wrapper, which dumps the in-window count to ctrl_probe.vcd."""
    return compile_rtl(folder / "suclor_ctrl.vvp", PROBE)


def preamble(title, cells_path, parents):
    return [title, ".include header.spice", f'.include "{STDCELL}"', f'.include "{cells_path}"',
            *(f".include {path}" for path in parents)]


def deck(cells_path, stop, behavioural, vdd, band=PRESET_BAND, start=None):
    step = "10p" if behavioural else "2.5p"
    cosim = (ROOT / "benches" / "cosim" / "ctrl.inc").read_text().replace("@VVP@", "./suclor_ctrl.vvp")
    parents = BEHAVIOURAL if behavioural else PARENTS
    bits = [(band >> index) & 1 for index in range(4)]
    lines = [
        *preamble("* Suclor whole loop", cells_path, parents),
        cosim,
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "",
        "* reference: 250 MHz, 50 ps edges from 100 Ohm",
        "vref refsource 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)",
        "rref refsource ref 100",
        "",
        "* die current reference: a bandgap-like 1.2 V over rppd",
        "vbandgap bandgap 0 1.2",
        "xrbandgap bandgap iref 0 rppd w=2u l=92.3u",
        "",
        "* register inputs",
        "vrst rst_n_a 0 pwl(0 0 30n 0 30.05n {vdd})",
        "voe oe_a 0 {vdd}",
        "vmode mode_a 0 0",
        "vovr bank_ovr_en_a 0 {vdd}",
        *(f"vovr{index} bank_ovr{index}_a 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits)),
        "",
        "* Suclor with its outputs loaded by 100 fF a side",
        "xtop ref iref i_p i_n q_p q_n clk_fb_a clk_log_a ref4_a late_a early_a",
        "+ bank0_a bank1_a bank2_a bank3_a pump_en_a preset_a gate_a mode_sel_a vcc vdd 0 suclor",
        "cip i_p 0 100f",
        "cin i_n 0 100f",
        "cqp q_p 0 100f",
        "cqn q_n 0 100f",
        "",
        "* starting point: bias and clock chain at their operating point, the rest from 0 V",
        *(start or []),
        ".options method=trap",
        f".save {' '.join(PROBES)}",
        f".tran {step} {stop:.4e} 0 {step}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *(aim_reference(vdd) if stop > AIM_TIME else ["run"]),
        f"wrdata waves.txt {' '.join(PROBES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The oscillator sits balanced at its operating point. Its core bases are held 4 mV apart for
# the operating point of the transient and let go at time 0, which starts it.
KICK = {"xtop.xclocks.xosc.xvco.base_p": 0.002, "xtop.xclocks.xosc.xvco.base_n": -0.002}


def start_deck(cells_path, band=PRESET_BAND):
    """Operating point of the bias block and the clock chain, which hold every slow node.

    Newton finds no operating point of the whole loop, and a power-up from 0 V takes hundreds of
    ns to charge the bias decoupling. So the bias and the clock chain (less the feedback divider)
    are solved alone with Vctrl at the preset. Their node voltages are held while the transient's
    operating point solves the rest, and then let go.
    """
    bits = [(band >> index) & 1 for index in range(4)]
    parents = [path for path in PARENTS if not path.endswith(("fbdiv.sp", "refdiv.sp", "suclor.sp"))]
    lines = [
        *preamble("* Suclor starting point", cells_path, [*parents, "benches/loop/fbdiv_open.sp"]),
        "vdd vdd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "vbandgap bandgap 0 1.2",
        "xrbandgap bandgap iref 0 rppd w=2u l=92.3u",
        "xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd 0 bias",
        "rcp ib_cp 0 6k",
        f"vctrl vctrl 0 {PRESET}",
        *(f"vbank{index} b{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits)),
        "vmode mode 0 0",
        "vgate gate 0 0",
        "xclocks vctrl b0 b1 b2 b3 ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux mode gate",
        "+ fb clk_log i_p i_n q_p q_n vcc vdd 0 clocks",
        ".nodeset v(iref)=0.6 v(vpre)=0.6 v(ib_vco)=1.45 v(ib_div4)=0.77 v(ib_div2)=0.77 v(ib_dummy)=0.77",
        "+ v(ib_ls)=0.64 v(ib_mux)=0.65",
        ".control",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SKIPPED = ("0", "vdd", "vcc", "bandgap", "vctrl", "ib_cp", "fb", "clk_log")
BENCH_NODES = ("iref", "i_p", "i_n", "q_p", "q_n")


def starting_point(log):
    """.ic lines for the loop from the starting operating point, named as in the loop's deck."""
    lines = []
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", log):
        # Device-inner nodes (cap_cmim's plate behind 55 mOhm, thermal and substrate nodes) are left
        # to the transient's operating point, since holding them stops the first time step.
        if "#" in name or name.startswith(("@", "xclocks.xfbdiv")) or name in SKIPPED:
            continue
        if re.search(r"\.(1|t|dt|s1)$", name):
            continue
        full = name if name in BENCH_NODES else "xtop." + name
        if full in KICK:
            value = f"{float(value) + KICK[full]:.6g}"
        lines.append(f".ic v({full})={value}")
    if len(lines) < 20:
        raise WaveformError("the starting operating point printed too few node voltages")
    lines.append(f".ic v(xtop.vctrl)={PRESET} v(xtop.xlf.mid)={PRESET}")
    return lines


def simulate(folder, corner, stop, behavioural, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    cells_path = netlist(folder)
    compile_logic(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    start = []
    if not behavioural:
        log = run(start_deck(cells_path), folder / "start", corner, minutes=10, netlist=cells_path)
        start = starting_point(log)
    minutes = float(os.environ.get("LOOP_MINUTES", 58))
    log = run(deck(cells_path, stop, behavioural, vdd, start=start), folder, corner, minutes=minutes, netlist=cells_path)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    found = re.search(r"aim_ref_delay = (\S+)", log)
    if stop <= AIM_TIME:
        return read_wrdata(folder / "waves.txt", PROBES), cpu, None
    if not found:
        raise WaveformError("the run did not find fb's phase before the pump was enabled")
    return read_wrdata(folder / "waves.txt", PROBES), cpu, float(found[1])


def first_rise(time, value, threshold):
    edges = rising_edges(time, value, threshold)
    if edges.size == 0:
        raise WaveformError("pump_en never rose")
    return float(edges[0])


def aim_reference(vdd):
    """Control lines that stop at AIM_TIME, find fb's phase and move the reference so that the
    first fb edge after the expected pump enable lags it by STEP_ERROR, then run on."""
    half = vdd / 2
    return [
        f"stop when time > {AIM_TIME:.4e}",
        "run",
        f"meas tran fb_first when v(xtop.fb)={half} rise=1 from={AIM_TIME - 20e-9:.4e}",
        f"meas tran fb_last when v(xtop.fb)={half} rise=4 from={AIM_TIME - 20e-9:.4e}",
        "let fb_period = (fb_last - fb_first)/3",
        f"let fb_next = fb_first + fb_period*ceil(({ENABLE_GUESS:.4e} - fb_first)/fb_period)",
        f"let ref_delay = fb_next - {STEP_ERROR:.4e} - {REF_PERIOD:.4e}*floor((fb_next - {STEP_ERROR:.4e})/{REF_PERIOD:.4e})",
        "echo aim_period_s = $&fb_period",
        "echo aim_ref_delay = $&ref_delay",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay 50p 50p 1.95n 4n ]",
        "delete all",
        "resume",
    ]


def measure_start(waves, vdd, vcc):
    """Start-up figures: oscillator cycles per fb period and the power before the pump runs.

    They are taken after BAND_SET, by when the logic has left reset and set the preset band.
    """
    time = waves["time"]
    fb = rising_edges(time, waves["v(xtop.fb)"], vdd / 2)
    fb = fb[fb > BAND_SET]
    if fb.size < 3:
        raise WaveformError("the divider chain gave fewer than 3 fb edges after the band was set")
    osc = rising_edges(time, waves["v(xtop.xclocks.osc_p)"] - waves["v(xtop.xclocks.osc_n)"], 0.0)
    counts = [int(np.count_nonzero((osc >= start) & (osc < stop))) for start, stop in zip(fb[:-1], fb[1:])]
    power = average_power(time, [(vdd, -waves["i(vdd)"]), (vcc, -waves["i(vcc)"])], fb[0], fb[-1])
    return {"osc_per_fb_min": min(counts), "osc_per_fb_max": max(counts),
            "osc_ghz": float(np.mean(np.diff(osc[osc > fb[0]]))) ** -1 * 1e-9, "start_power_mw": power * 1e3}


def measure(waves, vdd, vcc, enable):
    time = waves["time"]
    ref = rising_edges(time, waves["v(ref)"], vdd / 2)
    fb = rising_edges(time, waves["v(xtop.fb)"], vdd / 2)
    hold, errors = hold_error(ref, fb, HOLD_CYCLES, REF_PERIOD)
    start, stop = ref[-HOLD_CYCLES - 1], ref[-1]
    power = average_power(time, [(vdd, -waves["i(vdd)"]), (vcc, -waves["i(vcc)"])], start, stop)
    first = ref[ref > enable][:1]
    initial = float((fb[np.argmin(np.abs(fb - first[0]))] - first[0])) if first.size else float("nan")
    return {"tr_hold_ps": hold * 1e12, "power_mw": power * 1e3, "initial_error_ps": initial * 1e12,
            "static_error_ps": float(np.mean(errors)) * 1e12,
            "vctrl_end_v": float(waves["v(xtop.vctrl)"][-1]), "pump_enable_ns": enable * 1e9}


def main():
    parser = argparse.ArgumentParser(description="Whole-loop transistor bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stop", type=float, default=400e-9)
    parser.add_argument("--slice", action="store_true", help="time a 20 ns slice only")
    parser.add_argument("--behavioural", action="store_true", help="behavioural oscillator and dividers")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / options.corner)
    vdd, vcc = float(os.environ.get("SIGNOFF_VDD", 1.2)), float(os.environ.get("SIGNOFF_VCC", 2.5))
    if options.corner != "tt":
        # Only the typical corner's whole loop is built so far; the settling runs at slow and fast come with the model.
        print(f"loop: no run at {options.corner}", file=sys.stderr)
        return 0
    try:
        stop = 20e-9 if options.slice else options.stop
        waves, cpu, delay = simulate(folder, options.corner, stop, options.behavioural, vdd)
        if options.slice:
            print(f"slice_cpu_s = {cpu:.1f}")
            return 0
        if stop <= AIM_TIME:
            figures = measure_start(waves, vdd, vcc) | {"cpu_s": cpu}
        else:
            enable = first_rise(waves["time"], waves["v(pump_en_a)"], vdd / 2)
            figures = measure(waves, vdd, vcc, enable) | {"ref_delay_ps": delay * 1e12, "cpu_s": cpu}
            counts = read_vcd(folder / "ctrl_probe.vcd", ["inwin_count"])["inwin_count"]
            figures["inwin_count_max"] = max(value for _, value in counts)
    except (SimulationError, WaveformError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
