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
