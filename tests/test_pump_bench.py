import numpy as np
import pytest

from benches.pump_run import cycle_samples, detrend, harmonics, ripple_figures, spurs_dbc
from benches.measure import WaveformError

PERIOD = 4e-9
TIME = np.linspace(0, 10 * PERIOD, 40001)


def test_known_spur():
    # 1 mV at 250 MHz with 250 MHz/V: index 1e-3 at the oscillator, 5e-4 at I, sideband -72.04 dBc
    assert spurs_dbc([1e-3], 250e6)[0] == pytest.approx(-72.04, abs=0.01)
    # harmonic k divides the index by k
    assert spurs_dbc([1e-3, 1e-3], 250e6)[1] == pytest.approx(-72.04 - 6.02, abs=0.01)


def test_factor_of_two_in_ripple_or_kvco_is_caught():
    base = spurs_dbc([1e-3], 250e6)[0]
    assert spurs_dbc([2e-3], 250e6)[0] - base == pytest.approx(6.02, abs=0.01)
    assert spurs_dbc([1e-3], 500e6)[0] - base == pytest.approx(6.02, abs=0.01)


def test_bad_inputs_fail():
    with pytest.raises(WaveformError):
        spurs_dbc([np.nan], 250e6)
    with pytest.raises(WaveformError):
        spurs_dbc([], 250e6)
    with pytest.raises(ValueError):
        spurs_dbc([1e-3], 0.0)


def test_harmonics_in_place():
    phase = np.arange(512) / 512
    cycle = 1e-3 * np.cos(2 * np.pi * phase) + 0.5e-3 * np.sin(2 * np.pi * 3 * phase)
    amplitudes = harmonics(cycle)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-6)
    assert amplitudes[2] == pytest.approx(0.5e-3, rel=1e-6)
    assert amplitudes[1] < 1e-12


def test_drift_comes_out():
    value = 0.6 + 3e-6 * TIME / PERIOD + 1e-4 * np.sin(2 * np.pi * TIME / PERIOD)
    rows, drift = detrend(cycle_samples(TIME, value, 6 * PERIOD, PERIOD, 3))
    assert drift == pytest.approx(3e-6, rel=1e-3)
    assert harmonics(rows[-1])[0] == pytest.approx(1e-4, rel=1e-3)


def test_ripple_figures_pick_the_worst_harmonic_either_way():
    first = 0.6 + 1e-3 * np.sin(2 * np.pi * TIME / PERIOD) + 1e-3 * np.sin(2 * np.pi * 2 * TIME / PERIOD)
    figures = ripple_figures(TIME, first, 8 * PERIOD, 250e6)
    assert figures["spur_harmonic"] == 1
    assert figures["spur_dbc"] == pytest.approx(-72.04, abs=0.02)
    second = 0.6 + 0.1e-3 * np.sin(2 * np.pi * TIME / PERIOD) + 1e-3 * np.sin(2 * np.pi * 2 * TIME / PERIOD)
    figures = ripple_figures(TIME, second, 8 * PERIOD, 250e6)
    assert figures["spur_harmonic"] == 2
    assert figures["spur_dbc"] == pytest.approx(-78.06, abs=0.02)
    assert figures["spur_ref_dbc"] == pytest.approx(-92.04, abs=0.02)


def test_ripple_that_still_settles_fails():
    growing = 0.6 + 1e-3 * (TIME / TIME[-1]) ** 2 * np.sin(2 * np.pi * TIME / PERIOD)
    with pytest.raises(WaveformError):
        ripple_figures(TIME, growing, 8 * PERIOD, 250e6)


def test_missing_waveform_fails():
    with pytest.raises(WaveformError):
        ripple_figures(TIME, TIME * np.nan, 8 * PERIOD, 250e6)
    with pytest.raises(WaveformError):
        ripple_figures(TIME, TIME * 0, 9.5 * PERIOD, 250e6)
