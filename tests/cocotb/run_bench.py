"""Runs the closed-loop logic bench in Icarus at one or more corners and prints failures = N."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "suclor_ctrl.sv"
CORNERS = ("tt", "slow", "fast")

CASES = (
    "cold_middle", "cold_low_end", "cold_high_end",
    *(f"beyond_{end}_{beyond}mhz" for end in ("low", "high") for beyond in (40, 70, 90, 120)),
    "railed_5mhz_short", "railed_3mhz_short_low_end", "railed_4mhz_short_high_end",
    "reference_3us_late",
    "loss_in_reset", *(f"loss_in_search_window_{window}" for window in range(1, 6)),
    "loss_in_acquire", "loss_in_locked", "worst_residual", "isolated_flag_in_locked",
    "reference_duty_40", "reference_duty_60",
    "retune_twice", "one_edge_per_locked_cycle", "missing_edge_in_locked",
    "temperature_cold_to_hot", "temperature_hot_to_cold",
)


# Cases that fail for a known shortfall of the design, each with its reason and the figure that
# must read 1 to show that shortfall. A listed case prints as MISS and stays out of failures = N,
# but one that passes, or fails without its figure, counts as a failure, so the list stays true.
# No case is listed at present.
LISTED_MISSES = {}


def listed(entry):
    """The entry with a listed miss's verdict and reason, or as it stands when the case is not listed."""
    miss = LISTED_MISSES.get((entry["corner"], entry["case"]))
    if miss is None:
        return entry
    reason, figure = miss
    if entry["verdict"] == "PASS":
        return dict(entry, verdict="FAIL", detail="listed as a miss but passed, so it must come off the list")
    if entry["figures"].get(figure) != 1:
        return dict(entry, detail=f"{entry['detail']}; listed as a miss, but {figure} is not 1")
    return dict(entry, verdict="MISS", detail=f"{entry['detail']}; listed miss, {reason}")


def build(work):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="suclor_ctrl", build_dir=work / "sim_build",
                 always=True, build_args=["-g2012"])
    return runner


def run_corner(runner, work, parameters, cases=CASES):
    """Run the named cases on one parameter set and return one result per case, misses included."""
    name = parameters["corner"]
    corner_dir = work / name
    corner_dir.mkdir(parents=True, exist_ok=True)
    parameter_path = corner_dir / "parameters.json"
    parameter_path.write_text(json.dumps(parameters, indent=1))
    results_path = corner_dir / "cases.jsonl"
    results_path.unlink(missing_ok=True)

    environment = {"LOOP_PARAMETERS": str(parameter_path), "LOOP_RESULTS": str(results_path),
                   "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)])}
    log = corner_dir / "sim.log"
    try:
        runner.test(test_module="loop_bench", hdl_toplevel="suclor_ctrl", test_dir=corner_dir,
                    build_dir=work / "sim_build", testcase=list(cases), extra_env=environment,
                    results_xml=str(corner_dir / "results.xml"), log_file=log)
    except Exception as error:  # a crashed simulator leaves the cases it never ran as misses
        print(f"simulator run at {name} failed: {error}", file=sys.stderr)

    found = {}
    if results_path.exists():
        for line in results_path.read_text().splitlines():
            entry = json.loads(line)
            found[entry["case"]] = entry
    results = []
    for case in cases:
        results.append(found.get(case, {"case": case, "corner": name, "verdict": "FAIL",
                                        "figures": {}, "detail": "the case ended without a result"}))
    return results


def case_line(entry):
    figures = " ".join(f"{key}:{value}" for key, value in entry["figures"].items())
    line = f"case {entry['corner']} {entry['case']} {entry['verdict']} {figures}".rstrip()
    if entry["detail"]:
        line += f" ({entry['detail']})"
    return line


def load_corner(name):
    return json.loads((ROOT / "tests" / "cases" / f"corner_{name}.json").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", help="corner names (default: tt, slow and fast)")
    parser.add_argument("--parameters", type=Path, action="append", default=[],
                        help="a parameter file to run instead of a named corner")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic_work" / "cocotb")
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--json", type=Path, help="write every result to this file as well")
    options = parser.parse_args(argv)

    sets = [json.loads(path.read_text()) for path in options.parameters]
    if options.corners or not sets:
        sets += [load_corner(corner) for corner in options.corners or CORNERS]

    work = options.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    runner = build(work)
    results = []
    for parameters in sets:
        for entry in run_corner(runner, work, parameters, options.case or CASES):
            entry = listed(entry)
            print(case_line(entry), flush=True)
            results.append(entry)
    if options.json:
        options.json.write_text(json.dumps(results, indent=1))
    print(f"failures = {sum(entry['verdict'] == 'FAIL' for entry in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
