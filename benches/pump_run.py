"""Pump bench: the reference spur at the I output from Vctrl's ripple in lock, the pump's pulsed and
small-signal gains, the offset of zero net charge, each side's turn-on, and the clip of a lone pulse
with clip high beside the locked charge and offset that clip high leaves."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import SimulationError  # noqa: E402
from benches import pump_fit  # noqa: E402
from benches.measure import WaveformError  # noqa: E402

CELLS = pump_fit.CELLS + ["vco"]
BUILD = ROOT / "build" / "pump"
FREF = 1 / pump_fit.PERIOD
# I runs at half the oscillator's frequency, so its phase deviation is half the oscillator's
DIVISION = 2
HARMONICS = 5
SAMPLES = 512

# lock run
# The filter's fast pole (R times C2, about 8 ns) decays to 2 % in 8 cycles, and the last two
# are compared for periodicity.
LOCK_WARM_UP = 2
LOCK_CYCLES = 8
KEPT = 2
PERIODIC = 0.1


def cycle_samples(time, value, start, period, cycles, samples=SAMPLES):
    """value resampled on a uniform grid, one row a cycle, the cycles running from start."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise WaveformError("the waveform is missing or not finite")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] + 1e-15:
        raise WaveformError(f"cycles {start:.4g}..{stop:.4g} s lie outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    grid = start + np.arange(cycles * samples) * period / samples
    return np.interp(grid, time, value).reshape(cycles, samples)


def detrend(rows):
    """Rows of consecutive cycles less the straight line through the cycle means, and that line's
    change per cycle (the drift)."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[0] < 2:
        raise WaveformError("two cycles or more are needed to take out the drift")
    means = rows.mean(axis=1)
    slope = np.polyfit(np.arange(rows.shape[0]), means, 1)[0]
    phase = np.arange(rows.shape[1]) / rows.shape[1]
    line = slope * (np.arange(rows.shape[0])[:, None] + phase[None, :])
    return rows - line, float(slope)


def harmonics(cycle, count=HARMONICS):
    """Peak amplitude of harmonics 1 to count of one period sampled uniformly."""
    cycle = np.asarray(cycle, float)
    if cycle.size < 2 * count + 2 or not np.all(np.isfinite(cycle)):
        raise WaveformError(f"a period of {cycle.size} samples can't give {count} harmonics")
    spectrum = np.fft.rfft(cycle) / cycle.size
    return 2 * np.abs(spectrum[1:count + 1])


def spurs_dbc(amplitudes, kvco_hz_v, fref=FREF, division=DIVISION):
    """Sideband of each ripple harmonic at the divided output, in dBc. A ripple of amplitude A at
    k times fref frequency-modulates the oscillator with index KVCO A / (k fref), whose first
    sideband is half of it, and division divides the index."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise WaveformError("ripple amplitudes must be finite and not negative")
    if not (np.isfinite(kvco_hz_v) and kvco_hz_v > 0):
        raise ValueError(f"KVCO {kvco_hz_v} Hz/V must be positive")
    index = kvco_hz_v * amplitudes / (np.arange(1, amplitudes.size + 1) * fref) / division
    with np.errstate(divide="ignore"):
        return 20 * np.log10(index / 2)


def ripple_figures(time, vctrl, start, kvco_hz_v, period=pump_fit.PERIOD, cycles=KEPT):
    """Spur and ripple figures from the last cycles of Vctrl that begin at start."""
    rows, drift = detrend(cycle_samples(time, vctrl, start, period, cycles))
    size = float(np.ptp(rows[-1]))
    change = float(np.max(np.abs(rows[-1] - rows[-2])))
    if size > 0 and change > PERIODIC * size:
        raise WaveformError(f"Vctrl's ripple is not periodic yet: the last two cycles differ by {change * 1e6:.1f} uV "
                            f"against {size * 1e6:.1f} uV peak to peak")
    amplitudes = harmonics(rows[-1])
    spurs = spurs_dbc(amplitudes, kvco_hz_v)
    worst = int(np.argmax(spurs))
    return {"spur_dbc": float(spurs[worst]), "spur_harmonic": worst + 1, "spur_ref_dbc": float(spurs[0]),
            "ripple_uv": size * 1e6, "ripple_ref_uv": float(amplitudes[0]) * 1e6,
            "drift_uv_cycle": drift * 1e6, "periodic_uv": change * 1e6}


def cell_netlist(folder):
    return pump_fit.cell_netlist(folder, CELLS)


def measure(corner, folder):
    folder = Path(folder)
    netlist = cell_netlist(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # oscillator gain and lock point at this corner
    from benches.vco_fit import lock_band
    band = lock_band(corner, folder / "vco", lag=False)
    kvco, vctrl = float(band["kvco_hz_v"]), float(band["vctrl_lock_v"])
    if not (np.isfinite(kvco) and kvco > 0 and 0.2 < vctrl < 1.0):
        raise ValueError(f"lock_band gave KVCO {kvco} Hz/V at {vctrl} V")
    vco_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # the gains about lock and the offset of zero net charge, pump held at the lock point
    runner = pump_fit.Runner(corner, folder / "pump", netlist)
    lock, gains = pump_fit.lock_measurement(corner, folder / "pump", vctrl, runner)

    # the same run with clip high, as in LOCKED
    clip = pump_fit.clip_measurement(runner, vctrl, lock, gains)

    # lock run into the filter at that offset
    offset = lock["charge_offset_s"]
    waves, fb_times, _ = runner.cycles("lock", lock["fb_first_s"], [offset] * LOCK_CYCLES, vctrl, filtered=True,
                                       warm_up=LOCK_WARM_UP)
    cycles = pump_fit.measure_cycles(waves, fb_times, runner.vdd)
    start = fb_times[-KEPT] - pump_fit.PERIOD / 2
    figures = ripple_figures(waves["time"], waves["v(vctrl)"], start, kvco)

    net = [cycle["charge"] for cycle in cycles[-KEPT:]]
    figures.update({
        "gain_up": lock["step_gain_up"], "gain_dn": lock["step_gain_dn"], "small_gain": lock["small_gain"],
        "small_gain_up": lock["small_gain_up"], "small_gain_dn": lock["small_gain_dn"],
        "step_gain_up": lock["step_gain_up"], "step_gain_dn": lock["step_gain_dn"], "gain_match": lock["gain_match"],
        "charge_offset_ps": lock["charge_offset_s"] * 1e12,
        "turn_on_up_ps": lock["turn_on_up_s"] * 1e12, "turn_on_dn_ps": lock["turn_on_dn_s"] * 1e12,
        "turn_on_peak_up": lock["turn_on_up_peak"], "turn_on_peak_dn": lock["turn_on_dn_peak"],
        "pulsed_level_up": lock["pulsed_level_up"], "pulsed_level_dn": lock["pulsed_level_dn"],
        "locked_width_up_ps": lock["locked_up_width_s"] * 1e12, "locked_width_dn_ps": lock["locked_dn_width_s"] * 1e12,
        "kvco_mhz_v": kvco / 1e6,
        "icp_ua": lock["icp_a"] * 1e6, "vctrl_v": vctrl, "offset_ps": float(np.mean([c["offset"] for c in cycles[-KEPT:]])) * 1e12,
        "net_charge_fc": float(np.mean(net)) * 1e15, "up_width_ps": cycles[-1]["up_width"] * 1e12,
        "dn_width_ps": cycles[-1]["dn_width"] * 1e12,
        "locked_reset_ps": lock["locked_reset_width_s"] * 1e12, "gains_runs": lock["runs"],
        "clip_ps": max(clip["clip_up_s"], clip["clip_dn_s"]) * 1e12,
        "clip_up_ps": clip["clip_up_s"] * 1e12, "clip_dn_ps": clip["clip_dn_s"] * 1e12,
        "clip_charge_up_ps": clip["clip_charge_up_s"] * 1e12, "clip_charge_dn_ps": clip["clip_charge_dn_s"] * 1e12,
        "charge_offset_clip_ps": clip["charge_offset_s"] * 1e12,
        "locked_charge_fc": lock["locked_charge_c"] * 1e15, "locked_charge_clip_fc": clip["locked_charge_c"] * 1e15,
        "small_gain_clip": clip["small_gain"],
        "vco_cpu_s": vco_cpu, "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before,
    })
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--out", default=str(BUILD))
    options = parser.parse_args()

    # Under signoff the corner and the run folder are given, one corner a run
    given = os.environ.get("SIGNOFF_CORNER")
    names = options.corners or ([given] if given else ["tt"])
    failed = False
    for corner in names:
        folder = Path(os.environ["SIGNOFF_DIR"]) if given else Path(options.out) / corner
        try:
            figures = measure(corner, folder)
        except (SimulationError, WaveformError, ValueError, ImportError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed = True
            continue
        if len(names) > 1:
            print(f"[{corner}]")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
