import numpy as np
import pytest

from benches.loop import AIM_AT, HOLD_CYCLES, REF_EDGE, STEP_ERROR, aim, divider_count, in_lock, measure
from model.measure import WaveformError


def clock(time, delay, period=4e-9, high=1.2, edge=30e-12):
    phase = np.mod(time - delay, period)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def step(time, at, high=1.2):
    return np.where(time >= at, high, 0.0)


def waves(error_late, error_end, currents=(-4e-3, -16e-3)):
    time = np.arange(0, 400e-9, 2e-12)
    ref = clock(time, 1e-9)
    lag = np.where(time < 200e-9, error_late, error_end)
    fb = clock(time - lag, 1e-9)
    output = clock(time, 0.1e-9, period=250e-12, high=0.3)
    return {"time": time, "v(ref)": ref, "v(xtop.fb)": fb, "v(xtop.vctrl)": np.full(time.size, 0.6),
            "v(late_a)": np.zeros(time.size), "v(early_a)": np.zeros(time.size),
            "v(lock_a)": step(time, 160e-9), "v(gate_a)": step(time, 161e-9),
            "v(i_p)": 1.9 + output, "v(i_n)": 2.2 - output,
            "i(vdd)": np.full(time.size, currents[0]), "i(vcc)": np.full(time.size, currents[1])}


def test_hold_and_power_of_a_known_loop():
    figures = measure(waves(300e-12, 20e-12), 1.2, 2.5, 100e-9)
    assert figures["tr_hold_ps"] == pytest.approx(20, abs=0.5)
    assert figures["static_error_ps"] == pytest.approx(20, abs=0.5)
    assert figures["end_error_ps"] == pytest.approx(20, abs=0.5)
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
    delay, found = aim(time, fb, 1.2)
    assert found == pytest.approx(period, rel=1e-5)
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


# Lock, gate, flags and output in the hold window
WINDOW = (270e-9, 398e-9)


def test_lock_gate_and_output_of_a_locked_loop():
    figures = in_lock(waves(0, 0), 1.2, *WINDOW)
    assert figures["lock_ns"] == pytest.approx(160, abs=0.01)
    assert figures["gate_ns"] == pytest.approx(161, abs=0.01)
    assert figures["window_flags"] == 0
    assert figures["i_ghz"] == pytest.approx(4.0, rel=1e-3)


def test_output_at_2_ghz_reads_2():
    data = waves(0, 0)
    output = clock(data["time"], 0.1e-9, period=500e-12, high=0.3)
    data["v(i_p)"], data["v(i_n)"] = 1.9 + output, 2.2 - output
    assert in_lock(data, 1.2, *WINDOW)["i_ghz"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("flag", ["late", "early"])
def test_flags_in_the_window_are_counted(flag):
    data = waves(0, 0)
    time = data["time"]
    pulse = lambda at: np.where((time >= at) & (time < at + 2e-9), 1.2, 0.0)  # noqa: E731
    data[f"v({flag}_a)"] = pulse(100e-9) + pulse(300e-9) + pulse(350e-9)
    assert in_lock(data, 1.2, *WINDOW)["window_flags"] == 2
    data[f"v({flag}_a)"] = np.where(time >= 260e-9, 1.2, 0.0)
    assert in_lock(data, 1.2, *WINDOW)["window_flags"] == 1


@pytest.mark.parametrize("name", ["lock", "gate"])
def test_late_or_dropped_lock_fails(name):
    data = waves(0, 0)
    data[f"v({name}_a)"] = step(data["time"], 300e-9)
    with pytest.raises(WaveformError):
        in_lock(data, 1.2, *WINDOW)
    data[f"v({name}_a)"] = np.where((data["time"] > 160e-9) & (data["time"] < 320e-9), 1.2, 0.0)
    with pytest.raises(WaveformError):
        in_lock(data, 1.2, *WINDOW)
    data[f"v({name}_a)"] = np.zeros(data["time"].size)
    with pytest.raises(WaveformError):
        in_lock(data, 1.2, *WINDOW)


def test_stopped_output_fails():
    data = waves(0, 0)
    data["v(i_p)"] = np.full(data["time"].size, 2.2)
    with pytest.raises(WaveformError):
        in_lock(data, 1.2, *WINDOW)


def test_end_error_is_the_last_four_cycles():
    data = waves(0, 0)
    time = data["time"]
    lag = np.where(time < 383e-9, 12e-12, -6e-12)
    data["v(xtop.fb)"] = clock(time - lag, 1e-9)
    figures = measure(data, 1.2, 2.5, 100e-9)
    assert figures["end_error_ps"] == pytest.approx(-6, abs=0.5)
    assert figures["static_error_ps"] == pytest.approx((28 * 12 - 4 * 6) / 32, abs=0.5)
