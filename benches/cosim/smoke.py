"""Smoke run of suclor_ctrl in ngspice through d_cosim, and the CPU time that the co-simulation adds."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.spice import SimulationError, run  # noqa: E402

HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "suclor_ctrl.sv"
PROBE = HERE / "ctrl_probe.sv"
PRODUCT_IMAGE = ROOT / "build" / "rtl" / "suclor_ctrl.vvp"
OUTPUTS = "bank3 bank2 bank1 bank0 pump_en pump_clip preset gate mode_sel lock ref_lost cal_fail state2 state1 state0".split()
RESET, SEARCH, ACQUIRE, LOCKED, HOLD = range(5)

# Stimulus of smoke.sp, in ns
CLK_FB = 4.0
CLK_LOG = 16.0
REF4_DELAY = 0.3
REF_STOP = 1308.0
REF_START = 1500.0
MODE_RISE = 300.0
THRESHOLD = 0.6


def compile_rtl(image=PRODUCT_IMAGE, *extra, defines=None):
    """Compile the logic, with any wrapper sources and macros, into an Icarus image for d_cosim."""
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    macros = [f"-D{name}={value}" for name, value in (defines or {}).items()]
    subprocess.run(["iverilog", "-g2012", *macros, "-o", str(image), str(RTL), *map(str, extra)],
                   check=True, capture_output=True, text=True)
    return image


def ctrl_include(image):
    """Text of ctrl.inc with the image's absolute path in place of @VVP@."""
    path = str(Path(image).resolve())
    if path != path.lower():
        raise ValueError(f"ngspice lowers the case of sim_args, so {path} would not be found")
    return (HERE / "ctrl.inc").read_text().replace("@VVP@", path)


def simulate(deck, folder, include):
    """Run one deck with the given ctrl.inc text beside it. Returns the log and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if include is not None:
        (folder / "ctrl.inc").write_text(include)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(deck, folder, "tt")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "co-simulator" in log:
        raise SimulationError(f"d_cosim did not connect to Icarus in {folder}")
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return log, seconds


# Waveforms
def read_outputs(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(OUTPUTS):
        raise ValueError(f"{path} does not hold the {len(OUTPUTS)} outputs of smoke.sp")
    time = data[:, 0] * 1e9
    levels = {name: data[:, 2 * index + 1] > THRESHOLD for index, name in enumerate(OUTPUTS)}
    levels["state"] = 4 * levels["state2"] + 2 * levels["state1"] + levels["state0"]
    return time, levels


def first_time(time, mask, after=0.0):
    """First time at or after `after` where mask holds, or None."""
    index = np.nonzero(mask & (time >= after))[0]
    return float(time[index[0]]) if index.size else None


def read_vcd(path, names):
    """Value changes of the named signals, as lists of (ns, integer); x and z read as -1."""
    text = Path(path).read_text()
    scale = {"1ps": 1e-3, "1ns": 1.0, "1fs": 1e-6}[re.search(r"\$timescale\s+(\S+)\s+\$end", text).group(1)]
    codes = {}
    for kind, code, name in re.findall(r"\$var\s+(\w+)\s+\d+\s+(\S+)\s+(\w+)", text):
        if name in names and code not in codes:
            codes[code] = name
    changes = {name: [] for name in names}
    now = 0.0
    body = text[text.index("$enddefinitions"):].splitlines()[1:]
    for line in body:
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:]) * scale
            continue
        if line[0] in "bB":
            bits, code = line[1:].split()
        else:
            bits, code = line[0], line[1:]
        if code in codes:
            value = -1 if re.search("[xXzZ]", bits) else int(bits, 2)
            changes[codes[code]].append((now, value))
    missing = [name for name, values in changes.items() if not values]
    if missing:
        raise ValueError(f"{path} has no changes of {missing}")
    return changes


# Smoke run
def smoke(folder):
    folder = Path(folder)
    image = compile_rtl(folder / "ctrl_probe.vvp", PROBE)
    _, seconds = simulate((HERE / "smoke.sp").read_text(), folder, ctrl_include(image))
    time, levels = read_outputs(folder / "smoke.txt")
    count = read_vcd(folder / "ctrl_probe.vcd", ["inwin_count"])["inwin_count"]
    state = levels["state"]
    figures = {"cpu_s": seconds}
    failures = []

    def expect(ok, text):
        if not ok:
            failures.append(text)

    # Reset and override band
    settled = time > 10.0
    expect(not levels["pump_en"][settled & (time < 100.0)].any(), "pump_en high during reset")
    expect(levels["preset"][settled & (time < 100.0)].all(), "preset low during reset")
    bank_ok = levels["bank3"] & ~levels["bank2"] & ~levels["bank1"] & ~levels["bank0"]
    expect(bank_ok[time > 100.0].all(), "bank is not bank_ovr = 1000 (or the vector order is wrong)")
    expect(not (state == SEARCH).any(), "SEARCH seen with bank_ovr_en high")
    expect(not levels["cal_fail"].any(), "cal_fail rose")

    # ACQUIRE entry order
    acquire = first_time(time, state == ACQUIRE)
    pump_on = first_time(time, levels["pump_en"], 10.0)
    preset_off = first_time(time, ~levels["preset"], 10.0)
    if None in (acquire, pump_on, preset_off):
        raise SimulationError(f"no ACQUIRE in {folder}: acquire {acquire}, pump {pump_on}, preset {preset_off}")
    figures.update(acquire_ns=acquire, pump_on_ns=pump_on, preset_off_ns=preset_off,
                   preset_overlap_ns=preset_off - pump_on)
    expect(0.0 < preset_off - pump_on <= CLK_FB, "preset must open after pump_en rises, within one clk_fb period")

    # In-window count and lock
    lock_at = first_time(time, levels["lock"])
    if lock_at is None:
        raise SimulationError(f"lock never rose in {folder}")
    climb = [value for at, value in count if acquire <= at <= lock_at + 1.0]
    figures.update(lock_ns=lock_at, lock_cycles=(lock_at - acquire) / CLK_LOG, inwin_count_max=max(climb))
    expect(climb == list(range(1, 65)), f"inwin_count did not climb 1 to 64 one per cycle: {climb[:5]}..{climb[-3:]}")
    expect(abs(lock_at - acquire - 64 * CLK_LOG) < 1.0, "lock did not rise 64 clk_log cycles after ACQUIRE")
    expect(first_time(time, state == LOCKED) is not None, "LOCKED never seen")
    expect(abs(first_time(time, levels["gate"]) - lock_at) < 0.5, "gate did not open with lock")

    # Mode
    mode_sel = first_time(time, levels["mode_sel"])
    figures["mode_sel_delay_ns"] = mode_sel - MODE_RISE
    expect(0.0 < mode_sel - MODE_RISE <= 3 * CLK_LOG, "mode_sel did not follow mode within 3 clk_log cycles")

    # Loss and return
    last_edge = REF4_DELAY + CLK_LOG * np.floor((REF_STOP - REF4_DELAY) / CLK_LOG)
    hold = first_time(time, state == HOLD, REF_STOP)
    if hold is None:
        raise SimulationError(f"no HOLD after the reference stopped in {folder}")
    holding = (time > hold + 0.5) & (time < REF_START)
    expect(levels["ref_lost"][holding].all(), "ref_lost low in HOLD")
    expect(not levels["pump_en"][holding].any(), "pump_en high in HOLD")
    expect(not levels["preset"][holding].any(), "preset closed in HOLD after a loss in LOCKED")
    expect(not levels["gate"][holding].any() and not levels["lock"][holding].any(), "gate or lock high in HOLD")
    expect(bank_ok[holding].all(), "bank changed in HOLD")
    figures.update(hold_ns=hold, loss_detect_ns=hold - last_edge)
    expect(hold - last_edge <= 32 * CLK_FB, "loss took more than 32 reference periods")

    first_edge = REF4_DELAY + CLK_LOG * np.ceil((REF_START - REF4_DELAY) / CLK_LOG)
    back = first_time(time, state == ACQUIRE, REF_START)
    if back is None:
        raise SimulationError(f"no return to ACQUIRE in {folder}")
    figures.update(return_ns=back, return_after_edge_ns=back - first_edge)
    expect(3.5 * CLK_LOG < back - first_edge <= 5 * CLK_LOG, "ACQUIRE did not follow 4 cycles of returning edges")
    after_back = time > back + 0.5
    expect(levels["pump_en"][after_back].all() and not levels["ref_lost"][after_back].any(),
           "pump_en low or ref_lost high after the return")
    expect(not levels["preset"][time > preset_off + 0.5].any(), "preset closed again after ACQUIRE")
    return figures, failures


# CPU time of the co-simulation
def cost_deck(smoke_text, with_include=True):
    deck = re.sub(r"^\.tran .*$", ".tran 2.5p 400n 0 2.5p", smoke_text, flags=re.M)
    deck = re.sub(r"^\.control.*?^\.endc", ".control\nrun\n.endc", deck, flags=re.M | re.S)
    if not with_include:
        # the output loads would float without the bridges
        deck = deck.replace(".include ctrl.inc\n", "")
        outputs = "|".join(f"{name}_a" for name in OUTPUTS)
        deck = re.sub(rf"^c\w+ ({outputs}) 0 .*\n", "", deck, flags=re.M)
    return deck


def cost(folder):
    """CPU seconds for 400 ns at a 2.5 ps step: full include, bridges alone, sources alone."""
    folder = Path(folder)
    text = (HERE / "smoke.sp").read_text()
    image = compile_rtl(PRODUCT_IMAGE)
    include = ctrl_include(image)
    bridges = re.sub(r"^actrl \[.*?^\.model ctrl_cosim .*?\n", "", include, flags=re.M | re.S)
    if bridges == include:
        raise ValueError("could not take the d_cosim instance out of ctrl.inc")
    _, cosim = simulate(cost_deck(text), folder / "cosim", include)
    _, bridge = simulate(cost_deck(text), folder / "bridges", bridges)
    _, sources = simulate(cost_deck(text, False), folder / "sources", None)
    return {"cpu_s_cosim_400ns": cosim, "cpu_s_bridges_400ns": bridge, "cpu_s_sources_400ns": sources,
            "cosim_added_cpu_s_400ns": cosim - sources}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "ctrl" / "smoke"))
    parser.add_argument("--no-cost", action="store_true", help="skip the three 400 ns timing runs")
    options = parser.parse_args()
    try:
        figures, failures = smoke(Path(options.out) / "sequence")
        if not options.no_cost:
            figures.update(cost(Path(options.out) / "cost"))
    except (SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for text in failures:
        print(f"FAIL {text}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
