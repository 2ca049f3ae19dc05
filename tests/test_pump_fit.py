import numpy as np
import pytest

from benches import pump_fit
from benches.measure import WaveformError
from benches.pump_fit import (FitError, cycle_charges, dc_currents, gain_figures, pulse_width, side_gains,
                              zero_offset)


def pulse(time, start, width, level, edge=20e-12):
    """A trapezoid of the given width at half height."""
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((start + width + edge / 2 - time) / edge, 0, 1)
    return level * np.minimum(rise, fall)


TIME = np.linspace(0, 8e-9, 80001)


# charge and width

def test_charge_of_a_known_pulse():
    current = pulse(TIME, 1e-9, 150e-12, 500e-6) - pulse(TIME, 5e-9, 100e-12, 400e-6)
    charges = cycle_charges(TIME, current, [0, 4e-9, 8e-9])
    assert charges[0] == pytest.approx(75e-15, rel=1e-3)
    assert charges[1] == pytest.approx(-40e-15, rel=1e-3)


def test_charge_needs_cycles_inside_the_run():
    with pytest.raises(WaveformError):
        cycle_charges(TIME, TIME * 0, [0, 4e-9, 9e-9])
    with pytest.raises(WaveformError):
        cycle_charges(TIME, TIME * np.nan, [0, 4e-9])
    with pytest.raises(WaveformError):
        cycle_charges(TIME, TIME * 0, [4e-9, 0])


def test_width_at_half_height():
    wave = pulse(TIME, 2e-9, 155e-12, 1.2)
    assert pulse_width(TIME, wave, 0.6, 1.9e-9, 2.5e-9) == pytest.approx(155e-12, abs=0.2e-12)
    with pytest.raises(WaveformError):
        pulse_width(TIME, wave, 0.6, 3e-9, 4e-9)


# gains

UP_WIDTH = {"locked": 155e-12, "up": 241e-12, "dn": 128e-12}
DN_WIDTH = {"locked": 157e-12, "up": 131e-12, "dn": 243e-12}


def charges(rate_up, rate_dn, constant=1e-15):
    """Net charge of each cycle for a pump that adds rate_up and takes rate_dn per second of pulse."""
    return {key: rate_up * (UP_WIDTH[key] - UP_WIDTH["locked"]) - rate_dn * (DN_WIDTH[key] - DN_WIDTH["locked"]) + constant
            for key in UP_WIDTH}


CHARGE = charges(1.2 * 500e-6, 0.8 * 400e-6)


def test_known_gains_each_side():
    # the other side's pulse shrinks in each longer cycle, and the solve still separates them
    gains = side_gains(CHARGE, UP_WIDTH, DN_WIDTH, 500e-6, 400e-6)
    assert gains["gain_up"] == pytest.approx(1.2, rel=1e-6)
    assert gains["gain_dn"] == pytest.approx(0.8, rel=1e-6)


def test_sides_not_swapped():
    gains = side_gains(charges(0.8 * 500e-6, 1.2 * 400e-6), UP_WIDTH, DN_WIDTH, 500e-6, 400e-6)
    assert gains["gain_up"] == pytest.approx(0.8, rel=1e-6)
    assert gains["gain_dn"] == pytest.approx(1.2, rel=1e-6)


def test_factor_of_two_is_caught():
    gains = side_gains(CHARGE, UP_WIDTH, DN_WIDTH, 1000e-6, 400e-6)
    assert abs(gains["gain_up"] - 1.2) > 0.5


def test_missing_or_bad_measure_fails():
    with pytest.raises(FitError):
        side_gains({"locked": 0.0, "up": 60e-15}, UP_WIDTH, DN_WIDTH, 500e-6, 500e-6)
    with pytest.raises(FitError):
        side_gains(CHARGE, UP_WIDTH, dict(DN_WIDTH, dn=157e-12), 500e-6, 500e-6)
    with pytest.raises(FitError):
        side_gains(dict(CHARGE, up=np.nan), UP_WIDTH, DN_WIDTH, 500e-6, 500e-6)
    with pytest.raises(FitError):
        side_gains(CHARGE, UP_WIDTH, DN_WIDTH, 0.0, 500e-6)
    with pytest.raises(FitError):
        side_gains(CHARGE, dict(UP_WIDTH, up=100e-12), DN_WIDTH, 500e-6, 500e-6)
    # widths that move together can't separate the sides
    with pytest.raises(FitError):
        side_gains(CHARGE, {"locked": 155e-12, "up": 255e-12, "dn": 355e-12},
                   {"locked": 157e-12, "up": 257e-12, "dn": 357e-12}, 500e-6, 500e-6)


def test_figures_from_the_pattern():
    cycles = []
    for offset in pump_fit.PATTERN:
        up = 155e-12 + max(offset, 0.0) + 0.25 * min(offset, 0.0)
        dn = 157e-12 + max(-offset, 0.0) - 0.25 * max(offset, 0.0)
        charge = 1e-15 + 500e-6 * 1.1 * (up - 155e-12) - 400e-6 * 0.9 * (dn - 157e-12)
        cycles.append({"offset": offset, "charge": charge, "up_width": up, "dn_width": dn})
    figures = gain_figures(cycles, 500e-6, 400e-6)
    assert figures["gain_up"] == pytest.approx(1.1, rel=1e-6)
    assert figures["gain_dn"] == pytest.approx(0.9, rel=1e-6)
    assert figures["icp_a"] == pytest.approx(450e-6)
    # per second of phase error: up gains 1.1 and loses dn's quarter, 0.9 * 400 / 500 of it
    assert figures["phase_gain_up"] == pytest.approx(1.1 + 0.25 * 0.9 * 400 / 500, rel=1e-6)
    assert figures["phase_gain_dn"] == pytest.approx(0.9 + 0.25 * 1.1 * 500 / 400, rel=1e-6)
    # 1 fC of net up charge is taken out by fb early, at the dn side's rate per phase
    rate = 400e-6 * figures["phase_gain_dn"]
    assert figures["zero_offset_s"] == pytest.approx(-1e-15 / rate, rel=1e-6)
    with pytest.raises(FitError):
        gain_figures(cycles[:-1], 500e-6, 400e-6)


# zero crossing and DC log

def test_zero_offset_either_side_and_order():
    assert zero_offset([-100e-12, 0.0, 100e-12], [-40e-15, 10e-15, 60e-15]) == pytest.approx(-20e-12)
    assert zero_offset([100e-12, -100e-12, 0.0], [40e-15, -50e-15, -10e-15]) == pytest.approx(20e-12)


def test_zero_offset_fails_without_a_crossing():
    with pytest.raises(FitError):
        zero_offset([-100e-12, 0.0, 100e-12], [10e-15, 20e-15, 30e-15])
    with pytest.raises(FitError):
        zero_offset([-100e-12, 0.0, 100e-12], [30e-15, 20e-15, -10e-15])
    with pytest.raises(FitError):
        zero_offset([0.0], [0.0])


def test_dc_currents_from_the_log():
    assert dc_currents("iup = 5.004590e-04\nidn = 5.022930e-04\n") == (5.00459e-4, 5.02293e-4)
    with pytest.raises(FitError):
        dc_currents("iup = 5.0e-04\n")


# gains about lock

def lock_cycles(z=3e-12, q0=0.6e-15, i_up=500e-6, i_dn=400e-6, gains=(1.2, 0.9, 1.0, 1.1)):
    """MEASURED cycles of a pump whose net charge rises with offset at a small-signal and a pulsed
    rate on each side, with q0 in the locked cycles at offset z."""
    small_up, small_dn, step_up, step_dn = gains
    cycles = []
    for nominal in pump_fit.MEASURED:
        offset = z + nominal
        if nominal > pump_fit.NUDGE:
            rate = step_up * i_up
        elif nominal > 0:
            rate = small_up * i_up
        elif nominal < -pump_fit.NUDGE:
            rate = step_dn * i_dn
        else:
            rate = small_dn * i_dn
        cycles.append({"offset": offset, "charge": q0 + rate * nominal, "up_width": 400e-12, "dn_width": 410e-12})
    return cycles


def test_known_gains_about_lock():
    found = pump_fit.lock_gains(lock_cycles(), 500e-6, 400e-6)
    assert found["small_gain_up"] == pytest.approx(1.2, rel=1e-9)
    assert found["small_gain_dn"] == pytest.approx(0.9, rel=1e-9)
    assert found["step_gain_up"] == pytest.approx(1.0, rel=1e-9)
    assert found["step_gain_dn"] == pytest.approx(1.1, rel=1e-9)
    # 0.6 fC in lock is taken out by fb early at the dn side's small-signal rate
    assert found["charge_offset_s"] == pytest.approx(3e-12 - 0.6e-15 / (0.9 * 400e-6), rel=1e-9)
    assert found["locked_up_width_s"] == pytest.approx(400e-12)
    assert found["locked_dn_width_s"] == pytest.approx(410e-12)


def test_gain_match_is_the_side_farther_from_one_either_way():
    # up 1.2 over 1.0, dn 0.9 over 1.1 (0.82): up is farther
    assert pump_fit.lock_gains(lock_cycles(), 500e-6, 400e-6)["gain_match"] == pytest.approx(1.2)
    # the sides swapped: dn 1.2 over 1.0 is farther
    found = pump_fit.lock_gains(lock_cycles(gains=(0.9, 1.2, 1.1, 1.0)), 500e-6, 400e-6)
    assert found["gain_match"] == pytest.approx(1.2)
    # below one: up 0.85, dn 1.05
    found = pump_fit.lock_gains(lock_cycles(gains=(0.85, 1.05, 1.0, 1.0)), 500e-6, 400e-6)
    assert found["gain_match"] == pytest.approx(0.85)
    found = pump_fit.lock_gains(lock_cycles(gains=(1.05, 0.85, 1.0, 1.0)), 500e-6, 400e-6)
    assert found["gain_match"] == pytest.approx(0.85)


def test_gains_about_lock_catch_a_factor_of_two_and_a_swapped_sign():
    found = pump_fit.lock_gains(lock_cycles(), 1000e-6, 400e-6)
    assert found["small_gain_up"] == pytest.approx(0.6)
    cycles = lock_cycles()
    up, dn = pump_fit.MEASURED.index(pump_fit.NUDGE), pump_fit.MEASURED.index(-pump_fit.NUDGE)
    cycles[up], cycles[dn] = cycles[dn], cycles[up]
    with pytest.raises(FitError):
        pump_fit.lock_gains(cycles, 500e-6, 400e-6)


def test_gains_about_lock_fail_on_bad_input():
    with pytest.raises(FitError):
        pump_fit.lock_gains(lock_cycles()[:-1], 500e-6, 400e-6)
    cycles = lock_cycles()
    cycles[1]["charge"] = np.nan
    with pytest.raises(FitError):
        pump_fit.lock_gains(cycles, 500e-6, 400e-6)
    with pytest.raises(FitError):
        pump_fit.lock_gains(lock_cycles(), 0.0, 400e-6)
    # a zero that the nudges do not bracket
    with pytest.raises(FitError):
        pump_fit.lock_gains(lock_cycles(q0=20e-15), 500e-6, 400e-6)


def test_lock_pattern_keeps_measured_cycles_at_one_parity():
    pattern = pump_fit.lock_pattern()
    assert pattern[0::2] == [0.0] * (len(pattern) // 2)
    assert pattern[1:2 * len(pump_fit.MEASURED):2] == pump_fit.MEASURED
    assert pattern[-3:] == [pump_fit.LONG, 0.0, -pump_fit.LONG]
    cycles = [{"index": index} for index in range(len(pattern))]
    assert [cycle["index"] for cycle in pump_fit.parity_cycles(cycles)] == list(range(1, 2 * len(pump_fit.MEASURED), 2))
    with pytest.raises(FitError):
        pump_fit.parity_cycles(cycles[:5])


# turn-on

ON_TIME = np.linspace(0, 3e-9, 30001)
PIN = np.where((ON_TIME > 0.5e-9) & (ON_TIME < 2.6e-9), 1.2, 0.0)
OTHER = np.where(ON_TIME > 2.0e-9, 1.2, 0.0)


def test_turn_on_of_a_known_rise():
    # 100 ps of delay and a 50 ps time constant to 95 % of DC: 3 % is reached 100 + 50 ln(1/0.03) ps after the pin
    current = 0.95e-3 * (1 - np.exp(-np.clip(ON_TIME - 0.6e-9, 0, None) / 50e-12))
    found = pump_fit.turn_on(ON_TIME, current, PIN, OTHER, 0.6, 1e-3, 0.4e-9)
    assert found["turn_on_s"] == pytest.approx(100e-12 + 50e-12 * np.log(1 / 0.03), abs=0.2e-12)
    assert found["level"] == pytest.approx(0.95, rel=1e-6)
    assert found["peak"] == pytest.approx(1.0, abs=1e-6)


def test_turn_on_waits_for_an_overshoot():
    # a 20 % overshoot that decays with 100 ps: it is inside 3 % once 0.2 exp(-t/100 ps) < 0.03
    after = np.clip(ON_TIME - 0.6e-9, 0, None)
    current = 1e-3 * np.where(ON_TIME > 0.6e-9, 1 + 0.2 * np.exp(-after / 100e-12), 0.0)
    found = pump_fit.turn_on(ON_TIME, current, PIN, OTHER, 0.6, 1e-3, 0.4e-9)
    assert found["turn_on_s"] == pytest.approx(100e-12 + 100e-12 * np.log(0.2 / 0.03), abs=0.5e-12)
    assert found["peak"] == pytest.approx(1.2, rel=1e-3)


def test_turn_on_is_nan_while_still_moving():
    current = 1e-3 * np.clip((ON_TIME - 0.5e-9) / 2e-9, 0, None)
    assert np.isnan(pump_fit.turn_on(ON_TIME, current, PIN, OTHER, 0.6, 1e-3, 0.4e-9)["turn_on_s"])


def test_turn_on_fails_on_missing_or_garbled_input():
    current = 1e-3 * (ON_TIME > 0.6e-9)
    with pytest.raises(WaveformError):
        pump_fit.turn_on(ON_TIME, current, PIN, OTHER * 0, 0.6, 1e-3, 0.4e-9)
    with pytest.raises(WaveformError):
        pump_fit.turn_on(ON_TIME, current, PIN, OTHER, 0.6, 1e-3, 2.7e-9)
    with pytest.raises(WaveformError):
        pump_fit.turn_on(ON_TIME, current * np.nan, PIN, OTHER, 0.6, 1e-3, 0.4e-9)
    with pytest.raises(WaveformError):
        pump_fit.turn_on(ON_TIME, current, PIN, OTHER, 0.6, 0.0, 0.4e-9)
    with pytest.raises(WaveformError):
        pump_fit.turn_on(ON_TIME, -current, PIN, OTHER, 0.6, 1e-3, 0.4e-9)
