import numpy as np
import pytest

from benches.loop import HOLD_CYCLES, measure, measure_start
from model.measure import WaveformError


def clock(time, delay, period=4e-9, high=1.2, edge=30e-12):
    phase = np.mod(time - delay, period)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def waves(error_late, error_end, currents=(-4e-3, -16e-3)):
    time = np.arange(0, 400e-9, 2e-12)
    ref = clock(time, 1e-9)
    lag = np.where(time < 200e-9, error_late, error_end)
    fb = clock(time - lag, 1e-9)
    return {"time": time, "v(ref)": ref, "v(xtop.fb)": fb, "v(xtop.vctrl)": np.full(time.size, 0.6),
            "i(vdd)": np.full(time.size, currents[0]), "i(vcc)": np.full(time.size, currents[1])}


def test_hold_and_power_of_a_known_loop():
    figures = measure(waves(300e-12, 20e-12), 1.2, 2.5, 100e-9)
    assert figures["tr_hold_ps"] == pytest.approx(20, abs=0.5)
    assert figures["static_error_ps"] == pytest.approx(20, abs=0.5)
    assert figures["power_mw"] == pytest.approx(1.2 * 4 + 2.5 * 16, rel=1e-3)


def test_fb_leading_reads_negative():
    figures = measure(waves(0, -35e-12), 1.2, 2.5, 100e-9)
    assert figures["tr_hold_ps"] == pytest.approx(35, abs=0.5)
    assert figures["static_error_ps"] == pytest.approx(-35, abs=0.5)


def test_error_before_the_window_is_not_held():
    assert HOLD_CYCLES * 4e-9 < 200e-9
    figures = measure(waves(900e-12, 5e-12), 1.2, 2.5, 100e-9)
    assert figures["tr_hold_ps"] == pytest.approx(5, abs=0.5)


def test_stopped_divider_fails():
    data = waves(0, 0)
    data["v(xtop.fb)"] = np.where(data["time"] > 300e-9, 0.0, data["v(xtop.fb)"])
    with pytest.raises(WaveformError):
        measure(data, 1.2, 2.5, 100e-9)



def divider_waves(ratio):
    time = np.arange(0, 40e-9, 1e-12)
    osc = np.sin(2 * np.pi * 8e9 * time)
    return {"time": time, "v(xtop.fb)": clock(time, 0.5e-9, period=ratio / 8e9),
            "v(xtop.xclocks.osc_p)": osc / 2, "v(xtop.xclocks.osc_n)": -osc / 2,
            "i(vdd)": np.full(time.size, -2e-3), "i(vcc)": np.full(time.size, -12e-3)}


def test_start_figures_of_a_known_divider():
    figures = measure_start(divider_waves(32), 1.2, 2.5)
    assert figures["osc_per_fb_min"] == figures["osc_per_fb_max"] == 32
    assert figures["osc_ghz"] == pytest.approx(8.0, rel=1e-4)
    assert figures["start_power_mw"] == pytest.approx(1.2 * 2 + 2.5 * 12, rel=1e-3)


def test_start_figures_catch_a_divide_by_16():
    assert measure_start(divider_waves(16), 1.2, 2.5)["osc_per_fb_max"] == 16
