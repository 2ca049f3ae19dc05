import numpy as np
import pytest

from benches.loop import AIM_AT, HOLD_CYCLES, REF_EDGE, STEP_ERROR, aim, divider_count, measure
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


def test_step_and_settling_from_the_enable():
    figures = measure(waves(180e-12, 10e-12), 1.2, 2.5, 100e-9)
    assert figures["initial_error_ps"] == pytest.approx(180, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(101, abs=1)
    figures = measure(waves(-60e-12, 10e-12), 1.2, 2.5, 20e-9)
    assert figures["initial_error_ps"] == pytest.approx(-60, abs=0.5)


def test_stopped_divider_fails():
    data = waves(0, 0)
    data["v(xtop.fb)"] = np.where(data["time"] > 300e-9, 0.0, data["v(xtop.fb)"])
    with pytest.raises(WaveformError):
        measure(data, 1.2, 2.5, 100e-9)


def divider_waves(ratio):
    time = np.arange(0, 40e-9, 1e-12)
    osc = np.sin(2 * np.pi * 8e9 * time)
    return {"time": time, "v(xtop.fb)": clock(time, 0.5e-9, period=ratio / 8e9),
            "v(xtop.xclocks.osc_p)": osc / 2, "v(xtop.xclocks.osc_n)": -osc / 2}


def test_divider_count_of_a_known_divider():
    assert divider_count(divider_waves(32), 1.2, 0.0) == (32, 32)


def test_divider_count_catches_a_divide_by_16():
    assert divider_count(divider_waves(16), 1.2, 0.0) == (16, 16)


def reference_crossing(delay, edge=REF_EDGE, period=4e-9, target=AIM_AT):
    """The reference's vdd/2 crossing nearest target, for a pulse source with this delay."""
    start = delay + edge / 2
    return start + period * round((target - start) / period)


@pytest.mark.parametrize("fb_delay", [0.3e-9, 1.9e-9, 3.95e-9])
def test_aim_puts_the_reference_ahead_of_fb(fb_delay):
    time = np.arange(0, 16e-9, 1e-12)
    period = 3.998e-9
    fb = clock(time, fb_delay, period=period, edge=40e-12)
    delay = aim(time, fb, 1.2)
    assert 0.2e-9 < delay <= 4.2e-9
    fb_edge = fb_delay + 20e-12 + period * round((AIM_AT - fb_delay) / period)
    assert reference_crossing(delay) == pytest.approx(fb_edge - STEP_ERROR, abs=0.5e-12)


def test_aim_refuses_a_divider_at_the_wrong_ratio():
    time = np.arange(0, 16e-9, 1e-12)
    with pytest.raises(WaveformError):
        aim(time, clock(time, 0.5e-9, period=2e-9), 1.2)


def test_aim_refuses_a_stopped_divider():
    time = np.arange(0, 16e-9, 1e-12)
    with pytest.raises(WaveformError):
        aim(time, np.where(time < 6e-9, clock(time, 0.5e-9), 0.0), 1.2)
