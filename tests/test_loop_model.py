import math

import numpy as np
import pytest

from model.loop import (LoopParameters, noise_transfers, open_loop, phase_step_error, supply_spur_dbc, ugb_and_pm,
                        worst_spur)
from benches.parameters import ParameterError, check, window_edges

PLAN = dict(corner="tt", f_ref_hz=250e6, n=32, kvco_hz_v=250e6, lag_s=0.0, icp_a=0.5e-3, gain_up=1.0, phase_gain=1.0,
            gain_dn=1.0, r_ohm=9.9e3, c1_f=10.1e-12, c2_f=0.85e-12, delay_s=0.0, source="test")


def second_order(zeta=0.5):
    """C2, lag and delays gone: K(1 + s·R·C1)/s², with R set for the given damping."""
    icp, kvco, n, c1 = 0.5e-3, 250e6, 32, 10e-12
    k = icp / (2 * np.pi) * 2 * np.pi * kvco / (n * c1)
    wn = math.sqrt(k)
    r = 2 * zeta / (wn * c1)
    parameters = dict(PLAN, f_ref_hz=1e18, kvco_hz_v=kvco, icp_a=icp, r_ohm=r, c1_f=c1, c2_f=0.0)
    return parameters, k, wn, r * c1


def phase_before_delay(parameters):
    ugb, pm = ugb_and_pm(parameters)
    p = LoopParameters.from_corner(parameters)
    return ugb, pm + math.degrees(2 * np.pi * ugb * 1e6 * (p.sampling_delay_s + p.delay_s))


# Known second-order loop

def test_second_order_crossing_and_margin():
    parameters, k, _, zero = second_order()
    wu = math.sqrt((k**2 * zero**2 + math.sqrt(k**4 * zero**4 + 4 * k**2)) / 2)
    ugb, pm = ugb_and_pm(parameters)
    assert ugb == pytest.approx(wu / 2 / np.pi / 1e6, rel=1e-4)
    assert pm == pytest.approx(math.degrees(math.atan(wu * zero)), abs=0.01)


def test_second_order_phase_step():
    parameters, _, wn, _ = second_order(0.5)
    wd = wn * math.sqrt(1 - 0.25)
    t = np.linspace(0, 1e-6, 501)
    expected = 200e-12 * np.exp(-0.5 * wn * t) * (np.cos(wd * t) - 0.5 * wn / wd * np.sin(wd * t))
    error = phase_step_error(parameters, t, 200e-12)
    assert np.max(abs(error - expected)) < 0.5e-12


def test_second_order_frequency_offset():
    parameters, _, wn, _ = second_order(0.5)
    wd = wn * math.sqrt(1 - 0.25)
    t = np.linspace(0, 1e-6, 501)
    expected = -100e-6 / wd * np.exp(-0.5 * wn * t) * np.sin(wd * t)
    error = phase_step_error(parameters, t, 0.0, offset_ppm=100)
    assert np.max(abs(error - expected)) < 0.01 * np.max(abs(expected))


# The plan's loop

def test_plan_before_delay():
    ugb, pm = phase_before_delay(PLAN)
    assert ugb == pytest.approx(5.7, abs=0.05)
    assert pm == pytest.approx(59.0, abs=0.3)


def test_plan_with_sampling_and_loop_delay():
    ugb, pm = ugb_and_pm(dict(PLAN, delay_s=0.4e-9))
    assert ugb == pytest.approx(5.7, abs=0.05)
    assert pm == pytest.approx(54.1, abs=0.3)


def test_delay_and_lag_cost_their_phase():
    ugb, pm = ugb_and_pm(PLAN)
    wu = 2 * np.pi * ugb * 1e6
    assert ugb_and_pm(dict(PLAN, delay_s=1e-9))[1] == pytest.approx(pm - math.degrees(wu * 1e-9), abs=0.01)
    assert ugb_and_pm(dict(PLAN, lag_s=1e-9))[1] == pytest.approx(pm - math.degrees(math.atan(wu * 1e-9)), abs=0.05)


def test_pump_factor_of_two_is_caught():
    ugb, _ = ugb_and_pm(PLAN)
    doubled, _ = ugb_and_pm(dict(PLAN, icp_a=1e-3))
    assert doubled / ugb > 1.6
    assert not 4.0 <= doubled <= 8.0 or abs(doubled - 5.7) > 2


def test_loop_gain_follows_the_small_signal_phase_gain():
    pulsed_only = ugb_and_pm(dict(PLAN, gain_up=1.5, gain_dn=0.5))
    assert pulsed_only == pytest.approx(ugb_and_pm(PLAN), rel=1e-9)
    assert ugb_and_pm(dict(PLAN, phase_gain=1.4))[0] > 1.3 * ugb_and_pm(PLAN)[0]


# Step response signs

def test_reference_ahead_starts_positive_and_settles():
    t = np.linspace(0, 2e-6, 2001)
    error = phase_step_error(dict(PLAN, delay_s=0.6e-9), t, 200e-12)
    assert error[0] == pytest.approx(200e-12, rel=1e-3)
    assert error[20] > 0
    assert abs(error[-1]) < 1e-12
    assert error.min() < -20e-12


def test_fast_oscillator_pulls_fb_early():
    t = np.linspace(0, 2e-6, 2001)
    fast = phase_step_error(PLAN, t, 0.0, offset_ppm=100)
    slow = phase_step_error(PLAN, t, 0.0, offset_ppm=-100)
    assert fast[50] < 0 < slow[50]
    np.testing.assert_allclose(fast, -slow, atol=1e-18)
    assert abs(fast[-1]) < 1e-12


def test_step_scales_and_adds():
    t = np.linspace(0, 1e-6, 101)
    both = phase_step_error(PLAN, t, 200e-12, offset_ppm=-84)
    parts = phase_step_error(PLAN, t, 200e-12) + phase_step_error(PLAN, t, 0.0, offset_ppm=-84)
    np.testing.assert_allclose(both, parts, atol=1e-16)
    np.testing.assert_allclose(phase_step_error(PLAN, t, 400e-12), 2 * phase_step_error(PLAN, t, 200e-12), atol=1e-16)


def test_unsorted_times():
    t = np.array([300e-9, 0.0, 100e-9])
    error = phase_step_error(PLAN, t, 200e-12)
    sorted_error = phase_step_error(PLAN, np.sort(t), 200e-12)
    assert error[1] == pytest.approx(200e-12, rel=1e-3)
    assert error[0] == pytest.approx(sorted_error[2])


# Noise transfers

def test_noise_transfer_limits():
    p = LoopParameters.from_corner(PLAN)
    transfers = noise_transfers(PLAN, np.array([1e3, 2e9]))
    assert abs(transfers["reference"][0]) == pytest.approx(32, rel=1e-3)
    assert abs(transfers["divider"][0]) == pytest.approx(32, rel=1e-3)
    assert transfers["divider"][0] == pytest.approx(-transfers["reference"][0])
    assert abs(transfers["pump"][0]) == pytest.approx(32 / p.pump_gain, rel=1e-3)
    assert abs(transfers["vco"][0]) < 1e-6
    assert abs(transfers["vco"][1]) == pytest.approx(1, rel=1e-3)
    assert abs(transfers["resistor"][0]) == pytest.approx(2 * np.pi * 1e3 * 32 * p.c1_f / p.pump_gain, rel=1e-3)
    w = 2 * np.pi * 2e9
    resistor_alone = p.vco_gain / w * p.c1_f / (p.c1_f + p.c2_f) / abs(1 + 1j * w * p.pole_s)
    assert abs(transfers["resistor"][1]) == pytest.approx(resistor_alone, rel=1e-3)


def test_noise_transfers_close_the_loop():
    f = np.logspace(4, 8, 41)
    parameters = dict(PLAN, delay_s=0.6e-9)
    transfers = noise_transfers(parameters, f)
    feedback = np.exp(-2j * np.pi * f * 0.6e-9) / 32
    np.testing.assert_allclose(transfers["vco"] + transfers["reference"] * feedback, 1, atol=1e-9)
    assert np.max(abs(transfers["vco"] * (1 + open_loop(parameters, f)) - 1)) < 1e-9


# Inputs

def test_missing_parameter_fails():
    parameters = dict(PLAN)
    del parameters["delay_s"]
    with pytest.raises(KeyError):
        ugb_and_pm(parameters)


@pytest.mark.parametrize("value", [None, "fast", float("nan"), -1.0])
def test_garbled_parameter_fails(value):
    with pytest.raises((ValueError, TypeError)):
        ugb_and_pm(dict(PLAN, icp_a=value))


def test_negative_time_fails():
    with pytest.raises(ValueError):
        phase_step_error(PLAN, [-1e-9, 0.0], 200e-12)


# Corner parameters

def pump_sweep(low=0.31, high=0.88):
    """DC currents that fall off by 5 % exactly at low and high, and a bit differently on each side."""
    voltages = np.round(np.arange(0.05, 1.151, 0.05), 3)
    droop = lambda v, edge, width: 0.05 * np.exp((v - edge) / width)
    up = 0.5e-3 * (1 - droop(voltages, high, 0.05) - droop(-voltages, -low - 0.02, 0.05))
    dn = -0.5e-3 * (1 - droop(voltages, high + 0.02, 0.05) - droop(-voltages, -low, 0.05))
    return voltages, up, dn


def test_window_is_the_narrower_side():
    voltages, up, dn = pump_sweep()
    low, high = window_edges(voltages, up, dn)
    assert low == pytest.approx(0.33, abs=0.008)
    assert high == pytest.approx(0.88, abs=0.008)
    swapped = window_edges(voltages, dn, up)
    assert swapped == pytest.approx((low, high), abs=1e-12)
    order = np.random.default_rng(3).permutation(voltages.size)
    assert window_edges(voltages[order], up[order], dn[order]) == pytest.approx((low, high), abs=1e-12)


def test_window_edge_from_one_side():
    voltages, up, dn = pump_sweep()
    flat = np.full_like(up, 0.5e-3)
    assert window_edges(voltages, flat, dn) == pytest.approx((0.31, 0.90), abs=0.008)


def test_window_open_at_the_sweep_end_fails():
    voltages = np.round(np.arange(0.05, 1.151, 0.05), 3)
    up = 0.5e-3 * (1 - 0.05 * np.exp((voltages - 0.88) / 0.05))
    with pytest.raises(ParameterError):
        window_edges(voltages, up, np.full_like(up, -0.5e-3))


def test_window_with_a_missing_current_fails():
    voltages, up, dn = pump_sweep()
    up[4] = np.nan
    with pytest.raises(ParameterError):
        window_edges(voltages, up, dn)


TUNING_V = [0.0, 0.2, 0.3, 0.6, 0.9, 1.0, 1.2]


def corner_dict():
    return dict(PLAN, bands_hz=[8.0e9 + (8 - code) * 73e6 for code in range(16)], band=8, vctrl_min_v=0.3,
                vctrl_max_v=0.9, ref4_lead_s=1.75e-9, flag_s=250e-12, delay_s=0.9e-9, lag_s=20e-12,
                pfd_reset_s=656e-12, pump_on_s=462e-12, clip_s=390e-12,
                tuning_v=list(TUNING_V), tuning_hz=[8.002e9 + 250e6 * (v - 0.6) for v in TUNING_V])


def test_corner_dict_checked():
    check(corner_dict())
    for key, value in (("bands_hz", [8e9] * 15), ("band", 16), ("kvco_hz_v", float("nan")), ("flag_s", 0.0),
                       ("vctrl_max_v", 0.2), ("icp_a", "0.5m"), ("pfd_reset_s", -656e-12), ("pump_on_s", None)):
        with pytest.raises(ParameterError):
            check(dict(corner_dict(), **{key: value}))
    for key in ("ref4_lead_s", "pfd_reset_s", "pump_on_s", "clip_s"):
        missing = corner_dict()
        del missing[key]
        with pytest.raises(ParameterError):
            check(missing)


@pytest.mark.parametrize("key, value", [
    ("tuning_v", [0.0, 0.2, 0.3, 0.6, 0.9, 0.9, 1.2]),
    ("tuning_v", [1.2, 1.0, 0.9, 0.6, 0.3, 0.2, 0.0]),
    ("tuning_v", TUNING_V[:-1]),
    ("tuning_v", [0.7, 0.8, 0.9, 1.0, 1.1, 1.15, 1.2]),
    ("tuning_hz", [8.002e9 - 250e6 * (v - 0.6) for v in TUNING_V]),
    ("tuning_hz", [8.002e9 + 250e6 * (v - 0.6) for v in TUNING_V[:3]] + [8.0e9, float("nan"), 8.1e9, 8.2e9]),
    ("tuning_hz", [8.008e9 + 250e6 * (v - 0.6) for v in TUNING_V]),
    ("tuning_hz", [7.994e9 + 250e6 * (v - 0.6) for v in TUNING_V]),
    ("tuning_hz", "8e9"),
])
def test_garbled_tuning_curve_fails(key, value):
    with pytest.raises(ParameterError):
        check(dict(corner_dict(), **{key: value}))


def test_tuning_curve_must_meet_the_lock_band():
    # 2 MHz off band 8 passes; the same curve against band 7, 73 MHz away, does not
    check(corner_dict())
    with pytest.raises(ParameterError):
        check(dict(corner_dict(), band=7))


# Supply spur

def test_supply_spur_without_loop_gain():
    # 10 MHz/V and 5 mV give 50 kHz at 8 GHz, 25 kHz at I: at 100 MHz half of 25e3 / 100e6
    parameters, _, _, _ = second_order()
    dbc = supply_spur_dbc(dict(parameters, kvco_hz_v=1.0), [100e6], [10e6])
    assert dbc[0] == pytest.approx(20 * math.log10(0.125e-3), abs=0.01)


def test_supply_spur_through_the_error_transfer():
    parameters, k, _, zero = second_order()
    f = np.array([0.3e6, 1e6, 3e6, 10e6])
    s = 2j * np.pi * f
    error = np.abs(s**2 / (s**2 + k * (1 + s * zero)))
    expected = 20 * np.log10(8e6 * 5e-3 / f / 2 / 2 * error)
    assert supply_spur_dbc(parameters, f, np.full(4, 8e6)) == pytest.approx(expected, abs=0.01)
    # a complex pushing counts by its size
    assert supply_spur_dbc(parameters, f, np.full(4, 8e6j)) == pytest.approx(expected, abs=0.01)


def test_worst_spur_either_order():
    assert worst_spur([1e6, 5e6, 20e6], [-60.0, -47.5, -52.0]) == (-47.5, 5e6)
    assert worst_spur([20e6, 5e6, 1e6], [-52.0, -47.5, -60.0]) == (-47.5, 5e6)


def test_supply_spur_refuses_garbled_input():
    parameters, _, _, _ = second_order()
    with pytest.raises(ValueError):
        supply_spur_dbc(parameters, [1e6, 2e6], [8e6])
    with pytest.raises(ValueError):
        supply_spur_dbc(parameters, [1e6], [float("nan")])
    with pytest.raises(ValueError):
        supply_spur_dbc(parameters, [0.0], [8e6])
    with pytest.raises(ValueError):
        worst_spur([1e6, 2e6], [-50.0, float("nan")])
