from pathlib import Path

import numpy as np
import pytest

from benches import vco_run
from benches import vco_fit
from benches.measure import WaveformError
from benches.vco_fit import (FitError, closest_band, corner_header, coverage, crossing, differential_edges, drifts,
                             header_temperature, lag_fit, overlaps, reach_margin, reaches, schedule, window_frequency)

POINTS = [0.30, 0.35, 0.40, 0.50, 0.60, 0.70, 0.80, 0.85, 0.90]


def band_table(preset_frequencies, slope=270e6, bend=0.0, points=POINTS):
    """Curves f(v) = f(0.60) + slope (v - 0.60) + bend (v - 0.60)^2."""
    return {code: {v: f + slope * (v - 0.60) + bend * (v - 0.60) ** 2 for v in points}
            for code, f in enumerate(preset_frequencies)}


# a falling bank: code 0 highest, steps of 80, 120 and 100 MHz
FALLING = [8.20e9, 8.12e9, 8.00e9, 7.90e9]


# overlap

def test_overlap_known_answer():
    # each band spans +-81 MHz over 0.30 to 0.90 V, so a step s overlaps by (162 - s) / s
    shares = overlaps(band_table(FALLING), 0.30, 0.90)
    assert shares[0] == pytest.approx(100 * 82 / 80)
    assert shares[1] == pytest.approx(100 * 42 / 120)
    assert shares[2] == pytest.approx(100 * 62 / 100)


def test_overlap_same_either_way_the_codes_run():
    falling = overlaps(band_table(FALLING), 0.30, 0.90)
    rising = overlaps(band_table(FALLING[::-1]), 0.30, 0.90)
    assert min(falling.values()) == pytest.approx(min(rising.values()))
    assert rising[0] == pytest.approx(falling[2])
    assert rising[2] == pytest.approx(falling[0])


def test_overlap_uses_the_window_only():
    # the slow window, 0.35 to 0.85 V, spans +-67.5 MHz
    shares = overlaps(band_table(FALLING), 0.35, 0.85)
    assert shares[1] == pytest.approx(100 * (135 - 120) / 120)


def test_gap_between_bands_is_negative():
    shares = overlaps(band_table([8.2e9, 8.0e9]), 0.30, 0.90)
    assert shares[0] == pytest.approx(100 * (162 - 200) / 200)


def test_overlap_needs_every_band_and_point():
    table = band_table(FALLING)
    del table[2]
    with pytest.raises(FitError):
        overlaps(table, 0.30, 0.90)
    table = band_table(FALLING)
    del table[1][0.60]
    with pytest.raises(FitError):
        overlaps(table, 0.30, 0.90)
    table = band_table(FALLING)
    table[3][0.90] = float("nan")
    with pytest.raises(FitError):
        overlaps(table, 0.30, 0.90)


def test_coverage():
    low, high = coverage(band_table(FALLING), 0.30, 0.90)
    assert low == pytest.approx(7.90e9 - 81e6)
    assert high == pytest.approx(8.20e9 + 81e6)
    low, high = coverage(band_table(FALLING), 0.35, 0.85)
    assert low == pytest.approx(7.90e9 - 67.5e6)


# reach and drift

def test_reach_known_answer_and_bend():
    # 270 MHz/V with a bend of 160 MHz/V^2: 67.5 -+ 10 MHz
    reach = reaches(band_table(FALLING, bend=160e6))
    assert reach[0] == pytest.approx((57.5e6, 77.5e6))
    reach = reaches(band_table(FALLING, bend=-160e6))
    assert reach[0] == pytest.approx((77.5e6, 57.5e6))


def test_reach_of_a_falling_curve_is_negative():
    reach = reaches(band_table(FALLING, slope=-270e6))
    assert reach[1][0] < 0 and reach[1][1] < 0


def test_reach_needs_its_points():
    table = band_table(FALLING, points=[0.30, 0.40, 0.60, 0.80, 0.90])
    with pytest.raises(FitError):
        reaches(table)


def test_drift_sign_and_margin():
    cold = {0: 8.10e9, 1: 8.00e9}
    hot = {0: 8.07e9, 1: 7.98e9}
    drift = drifts(cold, hot)
    assert drift == pytest.approx({0: -30e6, 1: -20e6})
    assert drifts(hot, cold)[0] == pytest.approx(30e6)
    # band 0 reaches 90 and 100 MHz against 30 MHz of drift, band 1 reaches 80 and 95 against 20
    reach = {0: (90e6, 100e6), 1: (80e6, 95e6)}
    assert reach_margin(reach, drift) == pytest.approx(80e6 - 20e6 - 56e6)
    swapped = {0: (80e6, 95e6), 1: (90e6, 100e6)}
    assert reach_margin(swapped, drift) == pytest.approx(80e6 - 30e6 - 56e6)


def test_drift_needs_both_tables():
    with pytest.raises(FitError):
        drifts({0: 8e9, 1: 8.1e9}, {0: 8e9})
    with pytest.raises(FitError):
        drifts({0: 8e9}, {0: float("nan")})
    with pytest.raises(FitError):
        reach_margin({0: (1, 1)}, {1: 0})


# lock band, KVCO and lag

def test_closest_band():
    table = [8.4e9 - 60e6 * code for code in range(16)]
    assert closest_band(table, 8.0e9) == 7
    assert closest_band(table[::-1], 8.0e9) == 8
    with pytest.raises(FitError):
        closest_band(table[:15])
    with pytest.raises(FitError):
        closest_band(table[:15] + [float("nan")])


def test_crossing_known_answer():
    # f = 7.9 GHz + 260 MHz/V (v - 0.3) + 100 MHz/V^2 (v - 0.3)^2 meets 8.0 GHz where
    # 100 x^2 + 260 x - 100 = 0, x = 0.3332, with slope 260 + 200 x
    points = np.round(np.arange(0.30, 0.901, 0.05), 2)
    curve = {v: 7.9e9 + 260e6 * (v - 0.3) + 100e6 * (v - 0.3) ** 2 for v in points}
    x = (-260 + np.sqrt(260 ** 2 + 4e4)) / 200
    voltage, slope = crossing(curve, 8.0e9)
    assert voltage == pytest.approx(0.3 + x, abs=1e-6)
    assert slope == pytest.approx(260e6 + 200e6 * x, rel=1e-6)


def test_crossing_refuses_a_falling_or_short_curve():
    falling = {v: 8.1e9 - 270e6 * v for v in (0.3, 0.4, 0.5, 0.6)}
    with pytest.raises(FitError):
        crossing(falling, 8.0e9)
    with pytest.raises(FitError):
        crossing({0.5: 7.9e9, 0.6: 8.1e9}, 8.0e9)
    with pytest.raises(FitError):
        crossing({v: 8.1e9 + 270e6 * v for v in (0.3, 0.4, 0.5)}, 8.0e9)


def lag_crossings(shift, tau, step_at=6e-9, f0=8.0e9, stop=18e-9):
    """Rising crossings of a flat run and of one whose frequency moves by shift through one pole."""
    flat = np.arange(1, int(stop * f0)) / f0
    elapsed = np.clip(flat - step_at, 0, None)
    extra = shift * (elapsed - tau * (1 - np.exp(-elapsed / tau)))
    return flat - extra / f0, flat


def test_lag_known_answer():
    stepped, flat = lag_crossings(5.4e6, 0.5e-9)
    shift, lag = lag_fit(stepped, flat, 6e-9)
    assert shift == pytest.approx(5.4e6, rel=0.01)
    assert lag == pytest.approx(0.5e-9, rel=0.05)


def test_lag_sign_follows_the_step():
    stepped, flat = lag_crossings(-5.4e6, 0.2e-9)
    shift, lag = lag_fit(stepped, flat, 6e-9)
    assert shift == pytest.approx(-5.4e6, rel=0.01)
    assert lag == pytest.approx(0.2e-9, rel=0.05)


def test_lag_refuses_runs_that_differ_before_the_step():
    stepped, flat = lag_crossings(5.4e6, 0.5e-9)
    with pytest.raises(WaveformError):
        lag_fit(stepped + 20e-12, flat, 6e-9)
    with pytest.raises(WaveformError):
        lag_fit(stepped[:10], flat[:10], 6e-9)


# waveforms and decks

def test_window_frequency_of_a_sine():
    time = np.arange(0, 10e-9, 2.5e-12)
    waves = {"time": time, "v(out_p)": 1.5 + 0.3 * np.sin(2 * np.pi * 8.0e9 * time),
             "v(out_n)": 1.5 - 0.3 * np.sin(2 * np.pi * 8.0e9 * time)}
    edges = differential_edges(waves)
    assert window_frequency(edges, 2e-9, 9e-9) == pytest.approx(8.0e9, rel=1e-4)
    with pytest.raises(WaveformError):
        window_frequency(edges, 2e-9, 2.5e-9)


def test_schedule_measures_after_each_settle():
    points, windows, end = schedule([0.3, 0.6, 0.9])
    assert windows[0] == pytest.approx((vco_fit.START - vco_fit.MEASURE, vco_fit.START))
    ramp_end = [time for time, voltage in points if voltage == 0.6][0]
    assert windows[1][0] == pytest.approx(ramp_end + vco_fit.SETTLE)
    assert windows[2][1] == pytest.approx(end)
    for (start, stop), voltage in zip(windows[1:], (0.6, 0.9)):
        held = [v for time, v in points if time <= start]
        assert held[-1] == voltage


def test_quick_schedule_measures_each_plateau_at_its_end():
    points, windows, end = schedule([0.3, 0.6, 0.9], start=vco_fit.QUICK_START, measure=vco_fit.QUICK_MEASURE)
    assert windows[0] == pytest.approx((vco_fit.QUICK_START - vco_fit.QUICK_MEASURE, vco_fit.QUICK_START))
    step = vco_fit.RAMP + vco_fit.SETTLE + vco_fit.QUICK_MEASURE
    assert end == pytest.approx(vco_fit.QUICK_START + 2 * step)
    assert [stop - start for start, stop in windows] == pytest.approx([vco_fit.QUICK_MEASURE] * 3)
    # a measuring window never holds a ramp
    ramps = [time for time, _ in points[1:]]
    assert not any(start < time < stop for start, stop in windows for time in ramps)


def test_header_temperature_override(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert header_temperature(corner_header("tt")) == 25
    assert header_temperature(corner_header("tt", -40)) == -40
    with pytest.raises(FitError):
        header_temperature(".param vdd=1.2\n")


def test_band_deck_sets_the_code():
    text, _ = vco_fit.band_deck(11, [0.6])
    assert "vb0 b0s 0 {vdd}" in text and "vb1 b1s 0 {vdd}" in text
    assert "vb2 b2s 0 0" in text and "vb3 b3s 0 {vdd}" in text
    assert "*CELLS*" in text
    with pytest.raises(FitError):
        vco_fit.band_deck(16, [0.6])


def test_control_points():
    tt = vco_run.control_points("tt")
    assert tt[0] == 0.30 and tt[-1] == 0.90 and {0.35, 0.60, 0.85} <= set(tt)
    slow = vco_run.control_points("slow")
    assert slow[0] == 0.35 and slow[-1] == 0.85 and len(slow) == 7 and 0.60 in slow


def test_residual_takes_the_larger_step():
    presets = {0: 8.20e9, 1: 8.10e9, 2: 8.04e9, 3: 7.96e9}
    residual = vco_fit.residuals(presets)
    assert residual[0] == pytest.approx(50e6 + 15.6e6)
    assert residual[1] == pytest.approx(50e6 + 15.6e6)
    assert residual[2] == pytest.approx(40e6 + 15.6e6)
    assert residual[3] == pytest.approx(40e6 + 15.6e6)
    rising = vco_fit.residuals({code: presets[3 - code] for code in range(4)})
    assert rising[1] == pytest.approx(residual[2])
    with pytest.raises(FitError):
        vco_fit.residuals({0: 8e9, 2: 7.9e9})


def test_candidates_and_their_margin():
    cold = {0: 8.10e9, 1: 8.03e9, 2: 7.95e9}
    hot = {0: 8.08e9, 1: 8.01e9, 2: 7.93e9}
    residual = {0: 50e6, 1: 50e6, 2: 50e6}
    assert vco_fit.candidates([cold, hot], residual) == [1, 2]
    assert vco_fit.candidates([hot, cold], residual) == [1, 2]
    reach = {0: (10e6, 10e6), 1: (90e6, 80e6), 2: (85e6, 95e6)}
    drift = drifts(cold, hot)
    assert reach_margin(reach, drift, residual, [1, 2]) == pytest.approx(80e6 - 20e6 - 50e6)
    with pytest.raises(FitError):
        vco_fit.candidates([{0: 9e9}], {0: 50e6})


def test_given_netlist_must_hold_the_cells(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(FitError):
        vco_fit.cell_netlist(tmp_path)
    cells.write_text(".subckt vco a b\n.ends\n.SUBCKT bias a b\n.ends\n")
    assert vco_fit.cell_netlist(tmp_path) == cells


def test_tuning_points_run_from_0_v_to_vdd():
    points = vco_fit.tuning_points(1.2)
    assert points[0] == 0.0 and points[-1] == 1.2
    assert points == sorted(set(points))
    assert [0.0, 0.1, 0.2, 0.3, 0.35] == points[:5] and [0.85, 0.9, 1.0, 1.1, 1.2] == points[-5:]
    assert np.allclose(np.diff(points[3:16]), 0.05)
    # slow's vdd sits 40 mV past the last 0.1 V point and is added as its own point
    assert vco_fit.tuning_points(1.14)[-3:] == [1.0, 1.1, 1.14]
    assert vco_fit.tuning_points(1.26)[-3:] == [1.1, 1.2, 1.26]
    with pytest.raises(FitError):
        vco_fit.tuning_points(0.85)


def test_window_curve_keeps_the_window_alone():
    curve = {v: 8e9 + 250e6 * (v - 0.6) for v in vco_fit.tuning_points(1.2)}
    inside = vco_fit.window_curve(curve)
    assert min(inside) == 0.3 and max(inside) == 0.9 and len(inside) == 13
    assert crossing(inside, 8.0e9) == pytest.approx((0.6, 250e6), rel=1e-6)


def test_corner_vdd(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert vco_fit.corner_vdd("slow") == 1.14
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_VDD", "1.1")
    assert vco_fit.corner_vdd("slow") == 1.1
    assert vco_fit.corner_vdd("tt") == 1.2


# supply pushing and its paths

CASES = Path(__file__).resolve().parent / "cases" / "vco"


def test_pushing_known_answer_and_sign():
    assert vco_fit.pushing(8.000e9, 8.005e9) == pytest.approx(20e6)
    assert vco_fit.pushing(8.005e9, 8.000e9) == pytest.approx(-20e6)
    with pytest.raises(FitError):
        vco_fit.pushing(8.0e9, float("nan"))
    with pytest.raises(FitError):
        vco_fit.pushing(8.0e9, 8.1e9, supplies=(2.5, 2.5))


def test_reach_margin_takes_the_supply_term_of_each_band():
    reach = {0: (90e6, 100e6), 1: (80e6, 95e6)}
    drift = {0: -10e6, 1: -5e6}
    # band 1 is left with 80 - 5 - 56 - 2.5 = 16.5 MHz, band 0 with 90 - 10 - 56 - 1 = 23 MHz
    supply = {0: 1e6, 1: 2.5e6}
    assert reach_margin(reach, drift, 56e6, supply=supply) == pytest.approx(16.5e6)
    # with the terms swapped band 1 is left with 18 MHz and band 0 with 21.5
    assert reach_margin(reach, drift, 56e6, supply={0: 2.5e6, 1: 1e6}) == pytest.approx(18e6)
    assert reach_margin(reach, drift, 56e6, supply=3e6) == pytest.approx(16e6)
    with pytest.raises(FitError):
        reach_margin(reach, drift, 56e6, supply={0: 1e6})
    with pytest.raises(FitError):
        reach_margin(reach, drift, 56e6, supply=-1e6)


def test_read_transfers_of_a_wrdata_file():
    frequencies, transfers = vco_fit.read_transfers(CASES / "taps_ac.txt", 3)
    assert frequencies == pytest.approx([1e3, 1e6, 1e8])
    assert transfers[0][1] == pytest.approx(0.01 - 0.01j)
    assert transfers[2][0] == pytest.approx(0.005)


def test_read_transfers_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(WaveformError):
        vco_fit.read_transfers(tmp_path / "none.txt", 3)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(" ".join(line.split()[:8]) for line in (CASES / "taps_ac.txt").read_text().splitlines()[1:]))
    with pytest.raises(WaveformError):
        vco_fit.read_transfers(short, 3)


def paths(direct=15e6, sensitivities=(-70e6, -80e6, -60e6)):
    frequencies, transfers = vco_fit.read_transfers(CASES / "taps_ac.txt", 3)
    return dict(direct_hz_v=direct, frequencies=list(frequencies),
                sensitivities=dict(zip(vco_fit.TAPS, sensitivities)), transfers=dict(zip(vco_fit.TAPS, transfers)))


def test_supply_response_adds_each_tap_path_to_the_direct_one():
    # at 1 kHz the taps move 20, 10 and 5 mV/V: 15 - 1.4 - 0.8 - 0.3 = 12.5 MHz/V
    at_dc = vco_fit.supply_response(paths(), [1e3])[0]
    assert at_dc.real == pytest.approx(12.5e6, rel=1e-3)
    # at 1 MHz each transfer is half of that at -45 degrees
    at_mhz = vco_fit.supply_response(paths(), [1e6])[0]
    assert at_mhz == pytest.approx(15e6 - 1.25e6 + 1.25e6j, rel=1e-6)
    # the same sensitivities on other taps give another answer
    other = vco_fit.supply_response(paths(sensitivities=(-60e6, -80e6, -70e6)), [1e3])[0]
    assert other.real == pytest.approx(15e6 - 1.2e6 - 0.8e6 - 0.35e6, rel=1e-3)


def test_supply_response_refuses_garbled_paths():
    with pytest.raises(FitError):
        vco_fit.supply_response(paths(), [2e8])
    broken = paths()
    broken["sensitivities"]["nvar_a"] = float("nan")
    with pytest.raises(FitError):
        vco_fit.supply_response(broken, [1e6])
    broken = paths()
    del broken["transfers"]["nvar_c"]
    with pytest.raises(FitError):
        vco_fit.supply_response(broken, [1e6])


# band settling

def settling_edges(step, tau, before=7.95e9, after=8.03e9, step_at=6e-9, stop=150e-9):
    """Rising crossings of an oscillator that jumps from before to after at step_at and then
    carries an extra step x exp(-t / tau) that decays away."""
    time = np.arange(0, stop, 1e-12)
    elapsed = np.clip(time - step_at, 0, None)
    frequency = np.where(time < step_at, before, after + step * np.exp(-elapsed / tau))
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * 1e-12)])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def test_settling_known_answer():
    # the 5 ns average of a 20 MHz tail with 10 ns decay stays under 1 MHz from
    # 10 ns x ln(20 MHz x 10 ns x (e^0.5 - 1) / (1 MHz x 5 ns)) = 32.56 ns on
    edges = settling_edges(20e6, 10e-9)
    assert vco_fit.settling_time(edges, 6e-9, 150e-9) == pytest.approx(32.56e-9, abs=0.3e-9)
    edges = settling_edges(-20e6, 10e-9)
    assert vco_fit.settling_time(edges, 6e-9, 150e-9) == pytest.approx(32.56e-9, abs=0.3e-9)
    # with twice the decay time, 20 ns x ln(20 MHz x 20 ns x (e^0.25 - 1) / (1 MHz x 5 ns)) = 62.47 ns
    slower = settling_edges(20e6, 20e-9, stop=300e-9)
    assert vco_fit.settling_time(slower, 6e-9, 300e-9) == pytest.approx(
        20e-9 * np.log(20e6 * 20e-9 * (np.exp(0.25) - 1) / 5e-3), abs=0.3e-9)


def test_a_clean_step_settles_in_one_window():
    edges = settling_edges(0.0, 1e-9)
    assert vco_fit.settling_time(edges, 6e-9, 150e-9) == pytest.approx(vco_fit.SETTLE_WINDOW, abs=0.3e-9)


def test_settling_refuses_a_segment_that_ends_unsettled():
    edges = settling_edges(20e6, 200e-9)
    with pytest.raises(WaveformError):
        vco_fit.settling_time(edges, 6e-9, 150e-9)
    with pytest.raises(WaveformError):
        vco_fit.settling_time(edges[:20], 6e-9, 150e-9)


def test_code_sources_step_every_bit():
    lines = vco_fit.code_sources(7, [(6e-9, 8), (306e-9, 7)])
    assert lines[0] == "vb0 b0s 0 pwl(0 {vdd*1} 6.0000n {vdd*1} 6.0500n {vdd*0} 306.0000n {vdd*0} 306.0500n {vdd*1})"
    assert lines[3] == "vb3 b3s 0 pwl(0 {vdd*0} 6.0000n {vdd*0} 6.0500n {vdd*1} 306.0000n {vdd*1} 306.0500n {vdd*0})"
    assert vco_fit.code_sources(5) == ["vb0 b0s 0 {vdd}", "vb1 b1s 0 0", "vb2 b2s 0 {vdd}", "vb3 b3s 0 0"]
    with pytest.raises(FitError):
        vco_fit.code_sources(7, [(6e-9, 16)])
