"""Writes tests/cases/corner_{tt,slow,fast}.json, the loop parameters that the logic bench runs at."""

import json
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIMITS = HERE.parents[1] / "signoff" / "suclor.limits.toml"

# Largest drift from -40 to 125 C of the bands the search can keep for 8.0 GHz, and the supply
# term of the reach, |df/dvcc| of the worst kept band times vcc's whole range, from the runs below
DRIFT_RUN = "the vco bench at each corner on commit 765c734 (signoff sim, schematic, -40 and 125 C)"
DRIFT_HZ = {"tt": 5.982e6, "slow": 3.4791e6, "fast": 8.9601e6}
PUSHING_HZ_V = {"tt": 2.4872e6, "slow": 4.0464e6, "fast": 6.2965e6}
VCC_RANGE_V = 0.25

# Charge that the longer side of a clipped lone pulse lets through (clip_charge_up_ps times the
# measured Icp), from the pump bench at each corner with the replica-trimmed pump. The corner
# files' pump runs at the plan's 0.5 mA, so clip_s is the time that carries the same charge there.
CLIP_RUN = "the pump bench at each corner on the replica-trimmed pump (signoff sim, schematic)"
CLIP_CHARGE_C = {"tt": 390.6e-12 * 494.9e-6, "slow": 560.3e-12 * 336.7e-6, "fast": 306.6e-12 * 716.3e-6}
ICP_A = 0.5e-3

SOURCE = ("design values of the plan (bank steps, KVCO, pump, filter, loop delay, ref4 lead, "
          "lockdet flag and the short end of the PFD's reset pulse), with the varactor lag from "
          "vco_sweep.py step at tt (schematic); the tuning curve runs at the design KVCO inside the "
          "control window and at a third of it from there out to 0 V and the corner's vdd, a plain "
          "stand-in for the varactors beyond the window; not measured at this corner, to be replaced "
          "by the model bench's measurements. clip_s carries, at 0.5 mA, the clipped charge "
          f"(clip_charge_up_ps times icp_ua) of {CLIP_RUN}. drift_hz is the vco bench's lock_drift_mhz and "
          "supply_hz its supply_pushing_mhz_v times 0.25 V, from "
          f"{DRIFT_RUN}")


KVCO = 250e6
OUTSIDE_SHARE = 1 / 3
TUNING_STEP = 0.05

# Step per bank code, control window and fb-path delay at each corner. The plan gives no
# fast figures for the step or the delay, so fast takes tt's.
CORNERS = {
    "tt": {"step_hz": 73.3e6, "window_v": (0.30, 0.90), "delay_s": 0.60e-9},
    "slow": {"step_hz": 81.0e6, "window_v": (0.35, 0.85), "delay_s": 0.95e-9},
    "fast": {"step_hz": 73.3e6, "window_v": (0.30, 0.90), "delay_s": 0.60e-9},
}


def tuning(preset_hz, window, vdd):
    """Voltages from 0 V to vdd and the frequency at each, through preset_hz at 0.60 V."""
    count = int(vdd / TUNING_STEP + 1e-6)
    voltages = [round(index * TUNING_STEP, 3) for index in range(count + 1)]
    if voltages[-1] < vdd:
        voltages.append(vdd)
    frequencies = []
    for voltage in voltages:
        inside = min(max(voltage, window[0]), window[1])
        frequencies.append(round(preset_hz + KVCO * (inside - 0.60) + OUTSIDE_SHARE * KVCO * (voltage - inside)))
    return voltages, frequencies


def corner(name):
    setting = CORNERS[name]
    vdd = {entry["name"]: entry["vdd"] for entry in tomllib.loads(LIMITS.read_text())["corner"]}[name]

    # Code 8 runs at 8.0 GHz at 0.60 V and a set bit adds bank capacitance, so the
    # frequency falls as the code rises.
    bands = [8.0e9 + (8 - code) * setting["step_hz"] for code in range(16)]
    band = min(range(16), key=lambda code: abs(bands[code] - 8.0e9))
    c1 = 10.1e-12
    voltages, frequencies = tuning(bands[band], setting["window_v"], vdd)
    return {
        "generated_by": "tests/cases/make_corners.py",
        "corner": name,
        "f_ref_hz": 250e6,
        "n": 32,
        "bands_hz": [round(f) for f in bands],
        "band": band,
        "kvco_hz_v": KVCO,
        "vctrl_min_v": setting["window_v"][0],
        "vctrl_max_v": setting["window_v"][1],
        "lag_s": 0.1e-9,
        "icp_a": ICP_A,
        "gain_up": 1.0,
        "gain_dn": 1.0,
        "phase_gain": 1.0,
        "r_ohm": 9.9e3,
        "c1_f": c1,
        "c2_f": c1 / 13,
        "delay_s": setting["delay_s"],
        "ref4_lead_s": 1.75e-9,
        "flag_s": 250e-12,
        "pfd_reset_s": 120e-12,
        "clip_s": round(CLIP_CHARGE_C[name] / ICP_A, 15),
        "drift_hz": DRIFT_HZ[name],
        "supply_hz": round(PUSHING_HZ_V[name] * VCC_RANGE_V),
        "tuning_v": voltages,
        "tuning_hz": frequencies,
        "source": SOURCE,
    }


def main():
    for name in CORNERS:
        path = HERE / f"corner_{name}.json"
        path.write_text(json.dumps(corner(name), indent=2) + "\n")
        print(f"wrote {path.name}")


if __name__ == "__main__":
    main()
