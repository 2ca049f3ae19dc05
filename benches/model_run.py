"""The model bench: the corner's loop parameters from its block benches, then the loop model's
bandwidth and margin, the jitter estimate and the cold start and relock of the closed loop."""

import argparse
import json
import os
import resource
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import parameters  # noqa: E402
from model import loop  # noqa: E402

# vcc ripple for the supply spur, 5 mV from 1 to 20 MHz
RIPPLE_LOW = 1e6
RIPPLE_HIGH = 20e6
RIPPLE_POINTS = 61

PRINTED = ("f_ref_hz", "n", "band", "kvco_hz_v", "vctrl_min_v", "vctrl_max_v", "lag_s", "icp_a", "gain_up", "gain_dn",
           "r_ohm", "c1_f", "c2_f", "delay_s", "ref4_lead_s", "flag_s", "pfd_reset_s", "vctrl_lock_v", "pump_on_s",
           "pump_on_up_s", "pump_on_dn_s", "phase_gain", "delay_chain_s", "delay_pump_s", "clip_s")


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def failed(step, error):
    print(f"model: {step} failed: {error}", file=sys.stderr)
    traceback.print_exc(file=sys.stderr)


def jitter(corner_parameters, folder):
    from benches import noise_sources
    from model import noise

    sources = noise_sources.sources(corner_parameters["corner"], folder / "noise", corner_parameters)
    return noise.jitter_fs(corner_parameters, sources)


def supply_spur(corner_parameters, folder):
    """The lock band's pushing paths at the corner, and the worst sideband at I from vcc ripple."""
    import numpy as np
    from benches import vco_fit

    runner = vco_fit.Runner(corner_parameters["corner"], folder / "supply")
    paths = vco_fit.supply_paths(runner, corner_parameters["band"])
    frequencies = np.logspace(np.log10(RIPPLE_LOW), np.log10(RIPPLE_HIGH), RIPPLE_POINTS)
    pushing = vco_fit.supply_response(paths, frequencies)
    spur, at = loop.worst_spur(frequencies, loop.supply_spur_dbc(corner_parameters, frequencies, pushing))
    (folder / "supply.json").write_text(json.dumps(dict(paths, transfers={
        tap: [[value.real, value.imag] for value in values] for tap, values in paths["transfers"].items()}), indent=1) + "\n")
    dc = vco_fit.supply_response(paths, [paths["frequencies"][0]])[0]
    return dict(supply_spur_dbc=spur, supply_spur_mhz=at / 1e6, supply_direct_mhz_v=paths["direct_hz_v"] / 1e6,
                supply_dc_mhz_v=dc.real / 1e6, **{f"supply_{tap}_mhz_v": value / 1e6
                                                 for tap, value in paths["sensitivities"].items()})


def closed_loop(corner_parameters, folder):
    from model.cold_start import cold_start_and_relock

    return cold_start_and_relock(corner_parameters, folder / "cold_start")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or options.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model_work" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ok = True

    # block measurements at the corner
    cpu = {}
    try:
        corner_parameters = parameters.measure(corner, folder, cpu)
    except Exception as error:
        failed("the corner's block measurements", error)
        report("cpu_s", cpu_seconds())
        return 1
    (folder / "parameters.json").write_text(json.dumps(corner_parameters, indent=1) + "\n")
    for name in PRINTED:
        report(name, corner_parameters[name])
    for code, frequency in enumerate(corner_parameters["bands_hz"]):
        report(f"band{code:02d}_ghz", frequency / 1e9)
    for voltage, frequency in zip(corner_parameters["tuning_v"], corner_parameters["tuning_hz"]):
        report(f"tuning_{round(voltage * 1000):04d}mv_ghz", frequency / 1e9)

    # loop model
    try:
        ugb, margin = loop.ugb_and_pm(corner_parameters)
        report("ugb_mhz", ugb)
        report("pm_deg", margin)
    except Exception as error:
        failed("the loop model", error)
        ok = False

    before = parameters.children_cpu()
    try:
        for name, value in supply_spur(corner_parameters, folder).items():
            report(name, value)
    except Exception as error:
        failed("the supply spur", error)
        ok = False
    cpu["supply"] = parameters.children_cpu() - before

    before = parameters.children_cpu()
    try:
        shares = jitter(corner_parameters, folder)
        report("jitter_fs", shares["total"])
        for name, value in shares.items():
            if name != "total":
                report(f"jitter_{name}_fs", value)
    except Exception as error:
        failed("the jitter estimate", error)
        ok = False
    cpu["noise"] = parameters.children_cpu() - before

    before = parameters.children_cpu()
    try:
        times = closed_loop(corner_parameters, folder)
        report("coldstart_us", times["coldstart_us"])
        report("relock_us", times["relock_us"])
    except Exception as error:
        failed("the closed loop", error)
        ok = False
    cpu["closed_loop"] = parameters.children_cpu() - before

    for name, seconds in cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_s", cpu_seconds())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
