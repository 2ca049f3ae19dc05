"""Known answers and closed-loop behaviour of the time-domain loop model."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.timeloop import Loop, Reference, Tuning, locked_loop

CORNER = Path(__file__).resolve().parent / "cases" / "corner_tt.json"


@pytest.fixture
def parameters():
    return json.loads(CORNER.read_text())


def rising(edges, name):
    return [time for time, signal, value in edges if signal == name and value == 1]


def test_frequency_from_band_and_vctrl(parameters):
    parameters["lag_s"] = 1e-12
    loop = Loop(parameters, reference=Reference(late_s=1.0), vctrl_v=0.70, bank=5)
    loop.set_controls(5, False, False)
    edges = rising(loop.run_until(400e-9), "clk_fb")
    period = (edges[-1] - edges[10]) / (len(edges) - 11)
    expected = parameters["bands_hz"][5] + 0.10 * 250e6
    assert period == pytest.approx(32 / expected, rel=1e-9)
    assert loop.frequency() == pytest.approx(expected)

    # bank code 5 is above 8.0 GHz because a set bit adds capacitance
    assert parameters["bands_hz"][5] > parameters["bands_hz"][8] == 8.0e9


def test_frequency_follows_the_curve_to_the_rails(parameters):
    # the tt file's curve: 250 MHz/V from 0.30 to 0.90 V and a third of that out to the rails
    loop = Loop(parameters, vctrl_v=1.1, bank=8)
    assert loop.rails == (0.0, 1.2)
    assert loop.frequency() == pytest.approx(8.0e9 + 0.30 * 250e6 + 0.20 * 250e6 / 3, abs=1)
    assert loop.frequency(0.1) == pytest.approx(8.0e9 - 0.30 * 250e6 - 0.20 * 250e6 / 3, abs=1)
    assert loop.frequency(1.5) == pytest.approx(8.1e9, abs=1)
    assert loop.frequency(-0.2) == pytest.approx(7.9e9, abs=1)
    loop.set_controls(5, False, False)
    assert loop.frequency(0.45) == pytest.approx(parameters["bands_hz"][5] - 0.15 * 250e6, abs=1)


def test_tuning_limits_cut_the_reach_but_not_vctrl(parameters):
    parameters["tuning_limits_v"] = [0.0, 0.65]
    loop = Loop(parameters, bank=8)
    assert loop.frequency(0.64) == pytest.approx(8.0e9 + 0.04 * 250e6, abs=1)
    assert loop.frequency(0.9) == pytest.approx(8.0e9 + 0.05 * 250e6, abs=1)
    assert loop.frequency(0.1) == pytest.approx(8.0e9 - 0.30 * 250e6 - 0.20 * 250e6 / 3, abs=1)
    assert loop.rails == (0.0, 1.2)


def test_tuning_curve_known_answers():
    tuning = Tuning([0.0, 0.3, 0.9, 1.2], [7.9e9, 7.95e9, 8.1e9, 8.12e9])
    assert tuning(0.6) == pytest.approx(0.0, abs=1e-3)
    assert tuning(0.3) == pytest.approx(-75e6)
    assert tuning(0.15) == pytest.approx(-100e6)
    assert tuning(2.0) == pytest.approx(95e6)
    assert tuning.voltage(-100e6) == pytest.approx(0.15)
    assert tuning.voltage(60e6) == pytest.approx(0.84)
    with pytest.raises(ValueError):
        tuning.voltage(200e6)
    limited = Tuning([0.0, 0.3, 0.9, 1.2], [7.9e9, 7.95e9, 8.1e9, 8.12e9], limits=(0.5, 0.7))
    assert limited(0.65) == pytest.approx(12.5e6)
    assert limited(1.0) == pytest.approx(25e6) and limited(0.0) == pytest.approx(-25e6)

    # the straight piece that holds a span, with the flat ends as pieces of their own
    assert tuning.piece(0.31, 0.89) == 1 and tuning.piece(0.29, 0.31) is None
    assert tuning.piece(-1.0, -0.5) == -1 and tuning.piece(1.3, 2.0) == 3
    assert tuning.line(1) == pytest.approx((7.95e9 - 8.025e9 - 0.3 * 250e6, 250e6))
    assert tuning.line(3) == (pytest.approx(95e6), 0.0)


@pytest.mark.parametrize("voltages, frequencies", [
    ([0.0, 0.6, 0.6, 1.2], [7.9e9, 8.0e9, 8.0e9, 8.1e9]),
    ([0.0, 0.6, 1.2], [7.9e9, 8.0e9]),
    ([0.0, 0.6, 1.2], [7.9e9, float("nan"), 8.1e9]),
    ([0.6], [8.0e9]),
])
def test_garbled_tuning_curve_fails(voltages, frequencies):
    with pytest.raises(ValueError):
        Tuning(voltages, frequencies)


def test_loop_needs_a_tuning_curve(parameters):
    del parameters["tuning_hz"]
    with pytest.raises(KeyError):
        Loop(parameters)


def bent_curve(parameters):
    """A measured-looking curve: 0.1 V points with the slope falling away from 0.60 V."""
    voltages = [round(0.1 * index, 1) for index in range(13)]
    parameters["tuning_v"] = voltages
    parameters["tuning_hz"] = [8.0e9 + 300e6 * math.tanh((v - 0.6) / 0.45) * 0.45 for v in voltages]
    return parameters


def fine_cycles(loop, h, steps=40000):
    """Cycles over the next h seconds by the trapezoidal rule on a fine grid."""
    times = np.linspace(0.0, h, steps + 1)
    frequency = np.array([loop.frequency(loop._u_at(t)) for t in times])
    return float(np.trapezoid(frequency, times))


@pytest.mark.parametrize("lag_s", [100e-12, 5e-12])
@pytest.mark.parametrize("start_v, pump, h", [
    (0.6, "up", 4e-9), (0.6, "dn", 4e-9), (0.33, "dn", 2e-9), (0.05, "up", 4e-9), (1.15, "up", 3e-9),
    (0.95, "none", 4e-9), (0.45, "preset", 1e-9)])
def test_cycles_match_a_fine_integral(parameters, lag_s, start_v, pump, h):
    parameters = bent_curve(parameters)
    parameters["lag_s"] = lag_s
    loop = Loop(parameters, vctrl_v=start_v)
    loop.set_controls(8, pump != "none", pump == "preset")
    loop.up, loop.dn = pump == "up", pump == "dn"
    # the varactor side starts 80 mV behind, so the lag's fast term is large
    loop.u = start_v - 0.08
    loop._segment()
    expected = fine_cycles(loop, h)
    assert loop._cycles(h) == pytest.approx(expected, abs=1e-4)
    assert loop._cycles(h / 7) == pytest.approx(fine_cycles(loop, h / 7), abs=1e-4)


def test_cycles_inside_one_piece_are_closed_form(parameters):
    loop = Loop(parameters, vctrl_v=0.62)
    loop.set_controls(8, False, False)
    loop.u = 0.61
    loop._segment()
    assert loop.tuning.piece(*loop._u_bounds(4e-9)) is not None
    expected = 4e-9 * (8.0e9 - 250e6 * 0.6) + 250e6 * loop._u_integral(4e-9)
    assert loop._cycles(4e-9) == pytest.approx(expected, rel=1e-15)
    assert loop._cycles(4e-9) == pytest.approx(fine_cycles(loop, 4e-9), abs=1e-5)


def test_first_fb_edge_carries_the_loop_delay(parameters):
    loop = Loop(parameters, reference=Reference(late_s=1.0))
    edges = loop.run_until(10e-9)
    first = rising(edges, "clk_fb")[0]
    assert first == pytest.approx(16 / 8.0e9 + parameters["delay_s"], abs=1e-15)
    falls = [time for time, signal, value in edges if signal == "clk_fb" and value == 0]
    assert falls[0] - first == pytest.approx(2e-9, abs=1e-15)


@pytest.mark.parametrize("offset_s, side", [(100e-12, "up"), (-100e-12, "dn")])
def test_pump_charge_per_pulse(parameters, offset_s, side):
    parameters.update(gain_up=1.2, gain_dn=0.8)
    loop = locked_loop(parameters)
    loop.reference.step_phase(-offset_s)
    charge_before = loop.c1 * loop.v1 + loop.c2 * loop.v2
    loop.run_until(loop.reference.next_s + 1e-9)
    up, dn = loop.pump_charge
    gain = 1.2 if side == "up" else 0.8
    pulse = 0.5e-3 * gain * 100e-12
    assert (up if side == "up" else dn) == pytest.approx(pulse, rel=1e-6)
    assert (dn if side == "up" else up) == 0.0
    moved = loop.c1 * loop.v1 + loop.c2 * loop.v2 - charge_before
    assert moved == pytest.approx(pulse if side == "up" else -pulse, rel=1e-6)
    # the clipped charge moves fb by a few ps within the 2 ns pulses
    assert loop.phase_error() == pytest.approx(offset_s, abs=10e-12)


def test_filter_shares_charge_between_capacitors(parameters):
    loop = locked_loop(parameters)
    loop.reference.step_phase(-200e-12)
    loop.run_until(loop.reference.next_s + 1e-9)
    loop.set_controls(8, False, False)
    loop.run_until(loop.time + 2e-6)
    charge = 0.5e-3 * 200e-12
    assert loop.v1 == pytest.approx(0.60 + charge / (loop.c1 + loop.c2), abs=1e-7)
    assert loop.v2 == pytest.approx(loop.v1, abs=1e-9)


def test_varactor_lag_is_a_first_order_pole(parameters):
    loop = Loop(parameters, vctrl_v=0.60)
    loop.set_controls(8, False, False)
    loop.u = 0.50
    loop._segment()
    lag = parameters["lag_s"]
    assert loop._u_at(lag) == pytest.approx(0.60 - 0.10 / 2.718281828, abs=1e-6)
    assert loop._u_at(5 * lag) == pytest.approx(0.60 - 0.10 * 0.006738, abs=1e-6)


def test_preset_ties_vctrl(parameters):
    loop = Loop(parameters, vctrl_v=0.9)
    loop.set_controls(8, True, True)
    loop.run_until(100e-9)
    assert loop.vctrl() == 0.60


def test_locked_loop_holds(parameters):
    loop = locked_loop(parameters)
    edges = loop.run_until(4e-6)
    assert max(abs(error) for _, error in loop.errors) < 0.1e-12
    assert not [edge for edge in edges if edge[1] in ("late", "early")]


def settle(parameters, step_s, run_s=1.5e-6):
    loop = locked_loop(parameters)
    loop.reference.step_phase(step_s)
    start = loop.time
    edges = loop.run_until(start + run_s)
    errors = [(time - start, error) for time, error in loop.errors if time > start]
    return loop, errors, edges


def test_phase_step_settles(parameters):
    loop, errors, edges = settle(parameters, 200e-12)
    assert errors[0][1] == pytest.approx(-200e-12, abs=1e-13)
    assert max(abs(error) for time, error in errors if time > 400e-9) < 10e-12
    assert max(error for _, error in errors) < 100e-12
    assert not [edge for edge in edges if edge[1] in ("late", "early")]


@pytest.mark.parametrize("step_s, flag", [(300e-12, "early"), (-300e-12, "late")])
def test_wide_error_sets_the_right_flag(parameters, step_s, flag):
    _, _, edges = settle(parameters, step_s, run_s=200e-9)
    raised = {signal for _, signal, value in edges if signal in ("late", "early") and value}
    assert raised == {flag}


def test_wrong_sign_kvco_caught(parameters):
    preset = parameters["bands_hz"][8]
    parameters["tuning_hz"] = [2 * preset - frequency for frequency in parameters["tuning_hz"]]
    loop, errors, edges = settle(parameters, 50e-12, run_s=2e-6)
    assert max(abs(error) for _, error in errors) > 1e-9
    assert loop.vctrl() in (0.0, 1.2)
    assert [edge for edge in edges if edge[1] in ("late", "early")]


def test_railed_vctrl_shares_charge_when_the_pump_stops(parameters):
    loop = locked_loop(parameters)
    loop.reference.add_gap(0.0, 1.0)
    loop.run_until(40e-9)
    assert loop.vctrl() == 0.0
    # the oscillator follows Vctrl past the pump's window down to the rail
    assert loop.frequency() == pytest.approx(7.9e9, abs=1e3)
    held = loop.c1 * loop.v1 / (loop.c1 + loop.c2)
    assert held > 0.3
    loop.set_controls(8, False, False)
    loop.run_until(loop.time + 1e-6)
    assert loop.vctrl() == pytest.approx(held, abs=1e-6)
    assert loop.v1 == pytest.approx(held, abs=1e-6)


def miss_one_edge(parameters, run_s):
    loop = locked_loop(parameters)
    loop.run_until(1e-6)
    period = loop.reference.period_s
    edge = loop.reference.next_s + 4 * period
    loop.reference.add_gap(edge - period / 2, edge + period / 2)
    dn_before = loop.pump_charge[1]
    loop.run_until(edge + period + 0.5e-9)
    dn_pulse = loop.pump_charge[1] - dn_before
    loop.run_until(edge + run_s)
    errors = [(time - edge, error) for time, error in loop.errors if time > edge]
    return period, dn_pulse, errors


def test_missing_reference_edge_costs_one_dn_pulse(parameters):
    period, dn_pulse, errors = miss_one_edge(parameters, 2e-6)

    # DN runs from the unmatched fb edge to the next reference edge, then the PFD's reset
    # swallows the fb edge that follows and the loop keeps its cycle
    assert errors[0][0] == pytest.approx(period, abs=1e-12)
    assert errors[0][1] == pytest.approx(-period, abs=1e-12)
    assert dn_pulse == pytest.approx(0.5e-3 * period, rel=1e-3)
    transient = [error for _, error in errors[1:]]
    assert 100e-12 < max(transient) < 150e-12
    assert min(transient) > -20e-12


def test_pfd_without_reset_pulse_slips_a_cycle(parameters):
    parameters["pfd_reset_s"] = 1e-15
    _, _, errors = miss_one_edge(parameters, 0.2e-6)
    assert errors[1][1] < -3e-9


# pump clip
def one_pulse(parameters, offset_s, clip):
    """A locked loop after one pulse of offset_s (positive: the reference early, so UP), and the
    charge that the pulse moved into the filter."""
    loop = locked_loop(parameters)
    loop.set_controls(8, True, False, clip)
    loop.reference.step_phase(-offset_s)
    charge_before = loop.c1 * loop.v1 + loop.c2 * loop.v2
    loop.run_until(loop.reference.next_s + max(offset_s, 0.0) + 0.3e-9)
    moved = loop.c1 * loop.v1 + loop.c2 * loop.v2 - charge_before
    return loop, moved


@pytest.mark.parametrize("offset_s, side", [(500e-12, 0), (-500e-12, 1), (2e-9, 0), (-2e-9, 1)])
def test_clip_cuts_a_long_lone_pulse(parameters, offset_s, side):
    loop, moved = one_pulse(parameters, offset_s, clip=True)
    clipped = 0.5e-3 * 300e-12
    assert loop.pump_charge[side] == pytest.approx(clipped, rel=1e-9)
    assert loop.pump_charge[1 - side] == 0.0
    assert moved == pytest.approx(clipped if side == 0 else -clipped, rel=1e-6)
    # the clipped charge moves fb by a few ps within the 2 ns pulses
    assert loop.phase_error() == pytest.approx(offset_s, abs=10e-12)


def test_clip_time_is_the_parameter(parameters):
    parameters["clip_s"] = 150e-12
    loop, _ = one_pulse(parameters, -500e-12, clip=True)
    assert loop.pump_charge[1] == pytest.approx(0.5e-3 * 150e-12, rel=1e-9)


@pytest.mark.parametrize("offset_s, side", [(200e-12, 0), (-200e-12, 1)])
def test_clip_passes_a_short_pulse_whole(parameters, offset_s, side):
    loop, _ = one_pulse(parameters, offset_s, clip=True)
    assert loop.pump_charge[side] == pytest.approx(0.5e-3 * 200e-12, rel=1e-9)


@pytest.mark.parametrize("offset_s, side", [(500e-12, 0), (-500e-12, 1)])
def test_clip_low_passes_the_whole_pulse(parameters, offset_s, side):
    loop, _ = one_pulse(parameters, offset_s, clip=False)
    assert loop.pump_charge[side] == pytest.approx(0.5e-3 * 500e-12, rel=1e-9)


def test_clip_ends_with_the_pulse(parameters):
    # a missing edge leaves DN high for a whole period, clipped; the pulses after it are whole
    loop = locked_loop(parameters)
    loop.set_controls(8, True, False, True)
    loop.run_until(1e-6)
    period = loop.reference.period_s
    edge = loop.reference.next_s + 4 * period
    loop.reference.add_gap(edge - period / 2, edge + period / 2)
    loop.run_until(edge + period + 0.5e-9)
    assert loop.errors[-1][1] == pytest.approx(-period, abs=1e-12)
    assert loop.pump_charge[1] == pytest.approx(0.5e-3 * 300e-12, rel=1e-6)
    up_before, dn_before = loop.pump_charge
    first = len(loop.errors)
    loop.run_until(loop.time + 1e-6)
    later = [error for _, error in loop.errors[first:]]
    assert max(abs(error) for error in later) < 300e-12
    assert loop.pump_charge[0] - up_before == pytest.approx(0.5e-3 * sum(e for e in later if e > 0), rel=1e-6)
    assert loop.pump_charge[1] - dn_before == pytest.approx(0.5e-3 * -sum(e for e in later if e < 0), rel=1e-6)


def test_loop_needs_a_clip_time(parameters):
    del parameters["clip_s"]
    with pytest.raises(KeyError):
        Loop(parameters)


# oscillator drift
def test_drift_ramp_moves_the_bands(parameters):
    parameters["lag_s"] = 1e-12
    loop = Loop(parameters, reference=Reference(late_s=1.0), vctrl_v=0.60, bank=8)
    loop.set_controls(8, False, True)
    start, stop, drift = 100e-9, 600e-9, -20e6
    loop.ramp_drift(start, stop, drift)
    edges = rising(loop.run_until(1e-6), "clk_fb")

    # whole periods before and after the ramp, and half cycles counted through it
    before = [time for time in edges if time < start]
    after = [time for time in edges if time > stop]
    assert before[-1] - before[-2] == pytest.approx(32 / 8.0e9, rel=1e-9)
    assert after[-1] - after[-2] == pytest.approx(32 / (8.0e9 + drift), rel=1e-9)
    delay = parameters["delay_s"]
    inside = [time - delay for time in edges if start < time - delay < stop]
    rate = drift / (stop - start)
    cycles = 8.0e9 * (inside[-1] - inside[0]) + rate * ((inside[-1] - start) ** 2 - (inside[0] - start) ** 2) / 2
    assert cycles == pytest.approx(32 * (len(inside) - 1), abs=1e-3)
    assert loop.frequency() == pytest.approx(8.0e9 + drift, abs=1)


def test_drift_ramp_must_run_forward(parameters):
    loop = Loop(parameters)
    with pytest.raises(ValueError):
        loop.ramp_drift(1e-6, 1e-6, 10e6)
