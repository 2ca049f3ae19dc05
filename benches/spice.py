"""ngspice runs for the project's own benches, at the corners of the locked limits."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "suclor.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner):
    """Model sections, temperature and supplies of one corner, as signoff writes them."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == corner:
        return Path(given).read_text()
    entry = corners()[corner]
    process = entry["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", "res_" + entry.get("res", "typ")), ("cornerCAP.lib", "cap_" + entry.get("cap", "typ")),
                ("cornerHBT.lib", "hbt_" + entry.get("hbt", "typ")), ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* {corner}"] + [f".lib {MODELS / name} {section}" for name, section in sections]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice's start-up file: the kit's compiled models, one thread, the project on the source path."""
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, corner="tt", minutes=30, netlist=None):
    """Run deck text in folder with the corner's header and our cells. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    cells = netlist or os.environ.get("SIGNOFF_NETLIST")
    if cells:
        cells_line = f'.include "{Path(cells).resolve()}"'
    else:
        cells_line = "* cells from the deck's own includes"
    deck = deck.replace("*CELLS*", cells_line)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, text=True,
                              capture_output=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {minutes} minutes in {folder}") from error
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [match.group(0) for match in ERROR.finditer(log)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed in {folder}: {errors[:2] or done.returncode}")
    return log


def cell_netlist(folder, cells):
    """The bench's cells as signoff gives them, or straight from blocks/ when run by hand."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in cells))
    return path


def top_lines(heading):
    """The lines of the top (blocks/top/suclor.sp) under a comment heading, up to the next blank
    line, stripped: the instances that a bench deck repeats from the top."""
    lines = (ROOT / "blocks" / "top" / "suclor.sp").read_text().splitlines()
    if heading not in lines:
        raise ValueError(f"the top has no heading {heading!r}")
    group = []
    for line in lines[lines.index(heading) + 1:]:
        if not line.strip():
            break
        group.append(line.strip())
    return group


def with_parameters(text, parameters):
    """Deck text with the values of some of its .param lines replaced."""
    for name, value in parameters.items():
        text, count = re.subn(rf"(\.param [^\n]*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise ValueError(f"no parameter {name} in the deck")
    return text


def stop_at_edge(after, vdd, *nodes):
    """Control lines that run a transient past `after` (s) to the next rising edge of each node in
    turn, or to its end, and leave it there."""
    lines = [f"stop when time > {after:.6e}", "run", "delete all"]
    for node in nodes:
        lines += [f"stop when {node} < {0.3 * vdd:.4g}", "resume", "delete all", f"stop when {node} > {0.8 * vdd:.4g}",
                  "resume", "delete all"]
    return lines


def timed_run(deck, folder, corner="tt"):
    """As run, and the CPU seconds that ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = run(deck, folder, corner)
    return log, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def main():
    parser = argparse.ArgumentParser(description="Run a deck at one corner of the locked limits.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--out", default=None)
    parser.add_argument("--minutes", type=float, default=30)
    options = parser.parse_args()
    deck = Path(options.deck)
    folder = Path(options.out or ROOT / "build" / "run" / f"{deck.stem}_{options.corner}")
    try:
        print(run(deck.read_text(), folder, options.corner, options.minutes))
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
