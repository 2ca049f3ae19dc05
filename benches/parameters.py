"""Loop parameters of one corner, measured from the block benches at that corner."""

import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import delays  # noqa: E402

F_REF = 250e6
N = 32
BANDS = 16

# control window: where each side of the pump keeps within 5 % of its current at the preset
PRESET = 0.60
WINDOW_STEP = 0.05
WINDOW_TOLERANCE = 0.05

# the lock band's tuning curve at 0.60 V against its own preset run
TUNING_MATCH = 5e6

KEYS = ("corner", "f_ref_hz", "n", "bands_hz", "band", "kvco_hz_v", "vctrl_min_v", "vctrl_max_v", "lag_s", "icp_a",
        "gain_up", "gain_dn", "phase_gain", "r_ohm", "c1_f", "c2_f", "delay_s", "ref4_lead_s", "flag_s", "pfd_reset_s",
        "pump_on_s", "clip_s", "tuning_v", "tuning_hz", "source")
LISTS = ("bands_hz", "tuning_v", "tuning_hz")


class ParameterError(ValueError):
    pass


def check(parameters):
    """Every key there and every figure finite and of the right sign; returns the dict."""
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise ParameterError(f"the corner parameters lack {', '.join(missing)}")
    bands = parameters["bands_hz"]
    if len(bands) != BANDS or not all(isinstance(value, (int, float)) and value > 0 for value in bands):
        raise ParameterError(f"bands_hz must hold {BANDS} positive frequencies")
    if parameters["band"] not in range(BANDS):
        raise ParameterError(f"no band {parameters['band']}")
    for key in KEYS:
        if key in ("corner", "band", "source", *LISTS):
            continue
        value = parameters[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{key} is {value!r}")
    if not parameters["vctrl_min_v"] < parameters["vctrl_max_v"]:
        raise ParameterError("the control window is empty")
    check_tuning(parameters["tuning_v"], parameters["tuning_hz"], bands[parameters["band"]])
    return parameters


def check_tuning(voltages, frequencies, preset_hz, match=TUNING_MATCH):
    """The lock band's curve: finite, rising in voltage and in frequency, through 0.60 V within
    match of the band's preset frequency."""
    for name, values in (("tuning_v", voltages), ("tuning_hz", frequencies)):
        if not isinstance(values, (list, tuple)) or not all(
                isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ParameterError(f"{name} must be a list of finite numbers")
    if len(voltages) != len(frequencies) or len(voltages) < 3:
        raise ParameterError(f"the tuning curve has {len(voltages)} voltages and {len(frequencies)} frequencies")
    if np.any(np.diff(voltages) <= 0):
        raise ParameterError("tuning_v does not rise")
    if np.any(np.diff(frequencies) <= 0):
        raise ParameterError("the tuning curve does not rise with Vctrl")
    if not voltages[0] <= PRESET <= voltages[-1]:
        raise ParameterError(f"the tuning curve does not reach {PRESET} V")
    at_preset = float(np.interp(PRESET, voltages, frequencies))
    if abs(at_preset - preset_hz) > match:
        raise ParameterError(f"the tuning curve runs at {at_preset / 1e9:.4f} GHz at {PRESET} V and the band at "
                             f"{preset_hz / 1e9:.4f} GHz")


def window_edges(voltages, up, dn, centre=PRESET, tolerance=WINDOW_TOLERANCE):
    """Lowest and highest voltage around centre over which both currents stay within tolerance of
    their value at centre, interpolated between the points of a sweep. A side that holds to the end
    of the sweep sets no edge there, but each end needs one side that falls away."""
    voltages = np.asarray(voltages, float)
    order = np.argsort(voltages)
    voltages = voltages[order]
    if voltages.size < 3 or np.any(np.diff(voltages) <= 0) or not np.any(np.isclose(voltages, centre)):
        raise ParameterError(f"the window sweep needs distinct points that include {centre} V")
    middle = int(np.argmin(abs(voltages - centre)))
    edges = {-1: [], 1: []}
    for name, current in (("up", up), ("dn", dn)):
        current = np.abs(np.asarray(current, float)[order])
        if current.size != voltages.size or not np.all(np.isfinite(current)) or current[middle] <= 0:
            raise ParameterError(f"the {name} currents of the window sweep are missing or zero")
        error = abs(current / current[middle] - 1) - tolerance
        for direction in (-1, 1):
            index = middle
            while 0 <= index + direction < voltages.size and error[index + direction] <= 0:
                index += direction
            outside = index + direction
            if 0 <= outside < voltages.size:
                fraction = error[index] / (error[index] - error[outside])
                edges[direction].append(voltages[index] + fraction * (voltages[outside] - voltages[index]))
    if not edges[-1] or not edges[1]:
        raise ParameterError(f"both currents stay within {tolerance:.0%} to an end of the sweep")
    return max(edges[-1]), min(edges[1])


def control_window(corner, folder):
    """The pump's control window from its DC currents, swept from 0.05 V to vdd less 0.05 V."""
    from benches.spice import corners
    from benches import pump_fit

    vdd = corners()[corner]["vdd"]
    runner = pump_fit.Runner(corner, folder)
    voltages = np.round(np.arange(WINDOW_STEP, vdd - WINDOW_STEP + 1e-9, WINDOW_STEP), 3)
    up, dn = runner.window(voltages)
    return window_edges(voltages, up, dn), runner.cpu


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(corner, folder, cpu=None, band=None):
    """The corner parameters dict, every figure from a simulation at this corner, on the band
    nearest 8.0 GHz or on band if given. cpu, a dict if given, receives the CPU seconds of the
    oscillator's, the pump's and the delays' runs."""
    from benches import pump_fit, vco_fit

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = delays.cell_netlist(folder)
    cpu = {} if cpu is None else cpu

    # oscillator
    before = children_cpu()
    bands = vco_fit.band_table(corner, folder / "vco")
    oscillator = vco_fit.lock_band(corner, folder / "vco", bands=bands, band=band)
    cpu["vco"] = children_cpu() - before

    # PFD and pump in lock at the lock point, with the lock detector's flags, and the window
    before = children_cpu()
    vctrl = float(oscillator["vctrl_lock_v"])
    runner = pump_fit.Runner(corner, folder / "pump")
    pump, run = pump_fit.lock_measurement(corner, folder / "pump", vctrl, runner, long_pulses=False,
                                          flag_steps=pump_fit.FLAG_STEPS)

    # clip high, as in LOCKED
    # The model clips a lone pulse at the full-current time of the charge that the longer side lets
    # through.
    clip = pump_fit.clip_measurement(runner, vctrl, pump, run)
    clip_s = max(clip["clip_charge_up_s"], clip["clip_charge_dn_s"])
    window, _ = control_window(corner, folder / "window")
    cpu["pump"] = children_cpu() - before

    # feedback chain and filter
    before = children_cpu()
    path = delays.loop_delay(corner, folder / "delays", netlist, run)
    loop_filter = delays.filter_values(corner, folder / "delays", netlist, oscillator["band"],
                                       oscillator["vctrl_lock_v"])
    cpu["delays"] = children_cpu() - before

    parameters = {
        "corner": corner,
        "f_ref_hz": F_REF,
        "n": N,
        "bands_hz": [float(value) for value in bands],
        "band": int(oscillator["band"]),
        "kvco_hz_v": float(oscillator["kvco_hz_v"]),
        "vctrl_min_v": float(window[0]),
        "vctrl_max_v": float(window[1]),
        "lag_s": float(oscillator["lag_s"]),
        "icp_a": float(pump["icp_a"]),
        "gain_up": float(pump["step_gain_up"]),
        "gain_dn": float(pump["step_gain_dn"]),
        "r_ohm": loop_filter["r_ohm"],
        "c1_f": loop_filter["c1_f"],
        "c2_f": loop_filter["c2_f"],
        "delay_s": path["delay_s"],
        "ref4_lead_s": path["ref4_lead_s"],
        "flag_s": max(path["flag_late_s"], path["flag_early_s"]),
        "pfd_reset_s": float(pump["locked_reset_width_s"]),
        "vctrl_lock_v": float(oscillator["vctrl_lock_v"]),
        "pump_on_s": (float(pump["locked_up_width_s"]) + float(pump["locked_dn_width_s"])) / 2,
        "pump_on_up_s": float(pump["locked_up_width_s"]),
        "pump_on_dn_s": float(pump["locked_dn_width_s"]),
        "phase_gain": float(pump["small_gain"]),
        "delay_chain_s": path["chain_s"],
        "delay_pump_s": path["pump_delay_s"],
        "clip_s": float(clip_s),
        "tuning_v": [float(value) for value in oscillator["tuning_v"]],
        "tuning_hz": [float(value) for value in oscillator["tuning_hz"]],
        "source": (f"schematic at {corner}: bands, KVCO, lag and the lock band's tuning curve from "
                   f"benches/vco_fit.py; Icp, the gains about lock, the locked widths and reset pulse, the "
                   f"pump's delay, ref4's lead and the flags from the gains run of benches/pump_fit.py at the "
                   f"lock point, and the clip from the same run with clip high; the feedback chain's delay "
                   f"from benches/model/fbpath_tb.sp; R, C1 and C2 from benches/model/vctrl_ac.sp"),
    }
    details = {"oscillator": oscillator, "pump": pump, "clip": clip, "delays": path, "filter": loop_filter,
               "cpu_s": cpu}
    (folder / "details.json").write_text(json.dumps(details, indent=1, default=float))
    return check(parameters)
