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


# turn-on in cp_tb's run, as benches/crossings.py reads it

def cp_turnon_file(path, tau_up=40e-12, tau_dn=60e-12):
    """cp_tb's turn-on run: up alone from 26 ns until dn rises at 27.2 ns, dn alone from 34 ns until
    up rises at 35.2 ns, each current settling exponentially 80 ps after its pin and lasting 200 ps
    past the other pin."""
    time = np.arange(0, 37e-9, 1e-12)
    up = np.where(((time > 26e-9) & (time < 27.6e-9)) | ((time > 35.2e-9) & (time < 35.6e-9)), 1.2, 0.0)
    dn = np.where(((time > 27.2e-9) & (time < 27.6e-9)) | ((time > 34e-9) & (time < 35.6e-9)), 1.2, 0.0)
    rise_up = np.clip(time - 26.08e-9, 0, None) * (time < 27.4e-9)
    rise_dn = np.clip(time - 34.08e-9, 0, None) * (time < 35.4e-9)
    current = (0.48e-3 * (1 - np.exp(-rise_up / tau_up)) * (rise_up > 0)
               - 0.49e-3 * (1 - np.exp(-rise_dn / tau_dn)) * (rise_dn > 0))
    lines = ["time v(up) v(dn) i(vmeas)"] + [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(time, up, dn, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cp_turn_on_of_known_rises(tmp_path):
    from benches import crossings
    figures = crossings.cp_turn_on(cp_turnon_file(tmp_path / "turnon.txt"), 1.2, 0.5e-3, 0.5e-3)
    assert figures["turn_on_up_ps"] == pytest.approx(80 + 40 * np.log(1 / 0.03), abs=1.5)
    assert figures["turn_on_dn_ps"] == pytest.approx(80 + 60 * np.log(1 / 0.03), abs=1.5)
    assert figures["pulsed_level_up"] == pytest.approx(0.96, rel=1e-3)
    assert figures["pulsed_level_dn"] == pytest.approx(0.98, rel=1e-3)
    swapped = crossings.cp_turn_on(cp_turnon_file(tmp_path / "swapped.txt", 60e-12, 40e-12), 1.2, 0.5e-3, 0.5e-3)
    assert swapped["turn_on_up_ps"] > swapped["turn_on_dn_ps"]


def test_cp_turn_on_needs_its_run(tmp_path):
    from benches import crossings
    with pytest.raises(WaveformError):
        crossings.cp_turn_on(tmp_path / "absent.txt", 1.2, 0.5e-3, 0.5e-3)


def test_crossing_pump_aims():
    from benches import crossings
    rows = {row[0]: row for row in crossings.judge("pump", {"gain_match": 1.12, "charge_offset_ps": -9.5},
                                                    crossings.CROSSINGS["slow_cold"])}
    assert rows["gain_match"][3] is False
    assert rows["charge_offset_ps"][3] is True
    rows = {row[0]: row for row in crossings.judge("pump", {"gain_match": 0.95, "charge_offset_ps": 10.5},
                                                    crossings.CROSSINGS["slow_cold"])}
    assert rows["gain_match"][3] is True
    assert rows["charge_offset_ps"][3] is False
