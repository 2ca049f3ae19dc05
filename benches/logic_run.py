"""The logic bench: the Icarus reset test and the closed-loop cocotb cases at every corner's parameters."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "suclor_ctrl.sv"
RESET_BENCH = ROOT / "tests" / "cases" / "reset_tb.sv"
LOOP_BENCH = ROOT / "tests" / "cocotb" / "run_bench.py"
CORNERS = ("tt", "slow", "fast")

# time-outs, far above the runs (the reset test under a second, a corner's cases 25 to 30 CPU s)
RESET_LIMIT_S = 120
LOOP_LIMIT_S = 900

UNKNOWN = re.compile(r"UNKNOWN (\w+)\[(\d+)\]")
RESET_DONE = re.compile(r"RESET_DONE unknowns=(\d+)")
CASE = re.compile(r"case (\w+) (\w+) (PASS|FAIL|MISS)\b")
FAILURES = re.compile(r"failures = (\d+)")


class BenchError(Exception):
    pass


def parse_reset(text):
    """Unknown output bits after reset, from the reset test's UNKNOWN and RESET_DONE lines."""
    unknown = []
    done = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("UNKNOWN"):
            match = UNKNOWN.fullmatch(line)
            if not match:
                raise BenchError(f"garbled line from the reset test: {line!r}")
            unknown.append(f"{match[1]}[{match[2]}]")
        elif line.startswith("RESET_DONE"):
            match = RESET_DONE.fullmatch(line)
            if not match or done is not None:
                raise BenchError(f"garbled line from the reset test: {line!r}")
            done = int(match[1])
    if done is None:
        raise BenchError("the reset test ended without RESET_DONE")
    if done != len(unknown):
        raise BenchError(f"RESET_DONE says {done} unknowns but {len(unknown)} were listed")
    return done, unknown


def parse_loop(text, corner, cases_expected=None):
    """failures and the case lines of one corner's closed-loop run. A listed miss (MISS) is printed
    with its reason and is not a failure."""
    cases = []
    failures = None
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE.match(line)
            if not match or match[1] != corner:
                raise BenchError(f"garbled case line at {corner}: {line!r}")
            cases.append((match[2], match[3], line))
        elif line.startswith("failures"):
            match = FAILURES.fullmatch(line.strip())
            if not match or failures is not None:
                raise BenchError(f"garbled failures line at {corner}: {line!r}")
            failures = int(match[1])
    if failures is None:
        raise BenchError(f"the closed-loop run at {corner} ended without failures = N")
    if not cases:
        raise BenchError(f"the closed-loop run at {corner} ran no case")
    if cases_expected is not None and len(cases) != cases_expected:
        raise BenchError(f"{len(cases)} cases at {corner}, expected {cases_expected}")
    counted = sum(verdict == "FAIL" for _, verdict, _ in cases)
    if counted != failures:
        raise BenchError(f"failures = {failures} at {corner} but {counted} case lines fail")
    return failures, cases


def reset_test(work):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    if not RESET_BENCH.exists():
        raise BenchError(f"the reset test {RESET_BENCH.relative_to(ROOT)} does not exist")
    image = work / "reset_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_BENCH)],
                           capture_output=True, text=True, timeout=RESET_LIMIT_S)
    (work / "reset_build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"the reset test did not compile: {built.stderr.strip()[:400]}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=RESET_LIMIT_S, cwd=work)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the reset test ran past {RESET_LIMIT_S} s") from None
    (work / "reset_run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited {ran.returncode} on the reset test")
    return parse_reset(ran.stdout)


def loop_corner(work, corner, cases_expected):
    folder = work / "loop" / corner
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), environment["PATH"]])
    try:
        ran = subprocess.run([sys.executable, str(LOOP_BENCH), corner, "--work", str(folder)],
                             capture_output=True, text=True, timeout=LOOP_LIMIT_S, cwd=ROOT,
                             env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the closed-loop run at {corner} ran past {LOOP_LIMIT_S} s") from None
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the closed-loop run at {corner} exited {ran.returncode}")
    return parse_loop(ran.stdout, corner, cases_expected)


def open_netlist():
    # signoff hands every command bench the cells' netlist and refuses one that never opens it.
    # The logic uses no transistor cell, so the netlist is only read to show that it is there.
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        return
    path = Path(given)
    if not path.is_file():
        raise BenchError(f"SIGNOFF_NETLIST {given} does not exist")
    path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_work" / "bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
    from run_bench import CASES

    errors = []
    try:
        open_netlist()
    except BenchError as error:
        errors.append(str(error))

    try:
        unknowns, bits = reset_test(work)
        for bit in bits:
            print(f"unknown after reset: {bit}")
        print(f"reset_unknowns = {unknowns}", flush=True)
    except (BenchError, subprocess.TimeoutExpired) as error:
        errors.append(str(error))

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        runs = {corner: pool.submit(loop_corner, work, corner, len(CASES)) for corner in CORNERS}
    total = 0
    misses = 0
    ran_all = True
    for corner, run in runs.items():
        try:
            failures, cases = run.result()
        except BenchError as error:
            errors.append(str(error))
            ran_all = False
            continue
        for _, verdict, line in cases:
            print(line)
            misses += verdict == "MISS"
        total += failures
    if ran_all:
        print(f"listed_misses = {misses}")
        print(f"failures = {total}")

    for error in errors:
        print(f"logic bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
