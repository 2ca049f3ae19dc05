import re

import numpy as np
import pytest

from benches import pump_fit
from benches.measure import WaveformError, rising_edges
from benches.pump_fit import FitError, cycle_charges, dc_currents, pulse_width, zero_offset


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
        cycles.append({"offset": offset, "charge": q0 + rate * nominal, "up_width": 400e-12, "dn_width": 410e-12,
                       "reset_width": 650e-12 + 10e-12 * (nominal != 0)})
    return cycles


def test_known_gains_about_lock():
    found = pump_fit.lock_gains(lock_cycles(), 500e-6, 400e-6)
    assert found["small_gain_up"] == pytest.approx(1.2, rel=1e-9)
    assert found["small_gain_dn"] == pytest.approx(0.9, rel=1e-9)
    assert found["step_gain_up"] == pytest.approx(1.0, rel=1e-9)
    assert found["step_gain_dn"] == pytest.approx(1.1, rel=1e-9)
    # from the early nudge to the late one: (1.2 * 500 + 0.9 * 400) uA over 30 ps, against 450 uA
    assert found["small_gain"] == pytest.approx((1.2 * 500 + 0.9 * 400) / 2 / 450, rel=1e-9)
    # 0.6 fC in lock is taken out by fb early at the dn side's small-signal rate
    assert found["charge_offset_s"] == pytest.approx(3e-12 - 0.6e-15 / (0.9 * 400e-6), rel=1e-9)
    assert found["locked_up_width_s"] == pytest.approx(400e-12)
    assert found["locked_dn_width_s"] == pytest.approx(410e-12)
    assert found["locked_reset_width_s"] == pytest.approx(650e-12)


def test_small_gain_follows_each_side_and_order():
    # the sides swapped, the slope across both nudges is the same for equal currents
    first = pump_fit.lock_gains(lock_cycles(i_dn=500e-6, gains=(1.2, 0.9, 1.0, 1.1)), 500e-6, 500e-6)
    second = pump_fit.lock_gains(lock_cycles(i_dn=500e-6, gains=(0.9, 1.2, 1.0, 1.1)), 500e-6, 500e-6)
    assert first["small_gain"] == pytest.approx(1.05, rel=1e-9)
    assert second["small_gain"] == pytest.approx(1.05, rel=1e-9)
    # a factor of two on one side moves it by half that side's gain
    doubled = pump_fit.lock_gains(lock_cycles(i_dn=500e-6, gains=(2.4, 0.9, 1.0, 1.1)), 500e-6, 500e-6)
    assert doubled["small_gain"] == pytest.approx(1.65, rel=1e-9)


def test_zero_beyond_the_nudges_is_found_from_the_steps():
    # 10 fC in lock: the early nudge takes out only 5.4 fC, the early step 88 fC
    found = pump_fit.lock_gains(lock_cycles(q0=10e-15), 500e-6, 400e-6)
    nudge, step = 0.9 * 400e-6 * 15e-12, 1.1 * 400e-6 * 200e-12
    assert found["charge_offset_s"] == pytest.approx(3e-12 - 15e-12 - (10e-15 - nudge) / ((step - nudge) / 185e-12),
                                                     rel=1e-9)
    found = pump_fit.lock_gains(lock_cycles(q0=-10e-15), 500e-6, 400e-6)
    nudge, step = 1.2 * 500e-6 * 15e-12, 1.0 * 500e-6 * 200e-12
    assert found["charge_offset_s"] == pytest.approx(3e-12 + 15e-12 + (10e-15 - nudge) / ((step - nudge) / 185e-12),
                                                     rel=1e-9)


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
    # a step that takes charge away
    cycles = lock_cycles()
    cycles[pump_fit.MEASURED.index(pump_fit.STEP)]["charge"] = -1e-15
    with pytest.raises(FitError):
        pump_fit.lock_gains(cycles, 500e-6, 400e-6)


def test_zero_past_the_steps_is_extrapolated_either_way():
    # 200 fC in lock: the early step at 1.1 x 400 uA takes out 88 fC, so the line from the early
    # nudge (194.6 fC) to the early step (112 fC) crosses zero 271.3 ps further on
    found = pump_fit.lock_gains(lock_cycles(q0=200e-15), 500e-6, 400e-6)
    nudge, step = 200e-15 - 0.9 * 400e-6 * 15e-12, 200e-15 - 1.1 * 400e-6 * 200e-12
    slope = (nudge - step) / 185e-12
    assert found["charge_offset_found"] == 0.0
    assert found["charge_offset_s"] == pytest.approx(3e-12 - 200e-12 - step / slope, rel=1e-9)
    found = pump_fit.lock_gains(lock_cycles(q0=-150e-15), 500e-6, 400e-6)
    nudge, step = -150e-15 + 1.2 * 500e-6 * 15e-12, -150e-15 + 1.0 * 500e-6 * 200e-12
    slope = (step - nudge) / 185e-12
    assert found["charge_offset_found"] == 0.0
    assert found["charge_offset_s"] == pytest.approx(3e-12 + 200e-12 - step / slope, rel=1e-9)
    assert pump_fit.lock_gains(lock_cycles(), 500e-6, 400e-6)["charge_offset_found"] == 1.0


def test_zero_beyond_refuses_a_crossing_inside_or_a_falling_charge():
    with pytest.raises(FitError):
        pump_fit.zero_beyond([-1e-12, 1e-12], [-1e-15, 1e-15])
    with pytest.raises(FitError):
        pump_fit.zero_beyond([-1e-12, 1e-12], [2e-15, 1e-15])
    with pytest.raises(FitError):
        pump_fit.zero_beyond([0.0], [1e-15])
    assert pump_fit.zero_beyond([1e-12, -1e-12, 0.0], [-3e-15, -5e-15, -4e-15]) == pytest.approx(4e-12)


def test_lock_pattern_keeps_measured_cycles_at_one_parity():
    pattern = pump_fit.lock_pattern()
    assert pattern[0::2] == [0.0] * (len(pattern) // 2)
    assert pattern[1:2 * len(pump_fit.MEASURED):2] == pump_fit.MEASURED
    assert pattern[-3:] == [pump_fit.LONG, 0.0, -pump_fit.LONG]
    short = pump_fit.lock_pattern(long_pulses=False)
    assert short == pattern[:2 * len(pump_fit.MEASURED)] and pump_fit.LONG not in short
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


# clip of a lone pulse

def clipped(off, level=1e-3, start=0.6e-9, edge=20e-12):
    """A current that rises with the pin at start and falls to zero at off, with linear edges."""
    rise = np.clip((ON_TIME - start) / edge, 0, 1)
    fall = np.clip((off + edge / 2 - ON_TIME) / edge, 0, 1)
    return level * np.minimum(rise, fall)


@pytest.mark.parametrize("off", [0.9e-9, 1.1e-9])
def test_clip_time_of_a_known_cut(off):
    # the pin crosses 0.6 V at 0.5 ns, and the current falls through half its DC value at off
    found = pump_fit.clip_time(ON_TIME, clipped(off), PIN, OTHER, 0.6, 1e-3, 0.4e-9)
    assert found["clip_s"] == pytest.approx(off - 0.5e-9, abs=0.2e-12)
    # charge over DC: on from 0.61 to off, so its width at half height less the pin's lead
    assert found["charge_s"] == pytest.approx(off - 0.61e-9, abs=0.5e-12)


def test_clip_time_is_nan_when_the_pump_stays_on():
    found = pump_fit.clip_time(ON_TIME, clipped(2.5e-9), PIN, OTHER, 0.6, 1e-3, 0.4e-9)
    assert np.isnan(found["clip_s"])
    assert found["charge_s"] == pytest.approx(2.0e-9 - 0.61e-9, abs=0.5e-12)


def test_clip_time_fails_on_missing_or_garbled_input():
    current = clipped(0.9e-9)
    with pytest.raises(WaveformError):
        pump_fit.clip_time(ON_TIME, current, PIN, OTHER * 0, 0.6, 1e-3, 0.4e-9)
    with pytest.raises(WaveformError):
        pump_fit.clip_time(ON_TIME, current, PIN, OTHER, 0.6, 1e-3, 2.7e-9)
    with pytest.raises(WaveformError):
        pump_fit.clip_time(ON_TIME, current * np.nan, PIN, OTHER, 0.6, 1e-3, 0.4e-9)
    with pytest.raises(WaveformError):
        pump_fit.clip_time(ON_TIME, -current, PIN, OTHER, 0.6, 1e-3, 0.4e-9)
    with pytest.raises(WaveformError):
        pump_fit.clip_time(ON_TIME, current * 0.3, PIN, OTHER, 0.6, 1e-3, 0.4e-9)


def test_phase_deck_raises_clip_only_when_asked():
    low = pump_fit.phase_deck(1.2, [5e-9], 10e-9, 0.6, False)
    high = pump_fit.phase_deck(1.2, [5e-9], 10e-9, 0.6, False, clip=True)
    assert "vclip clip 0 0" in low.splitlines() and "vclip clip 0 1.2" in high.splitlines()


# lock detector flags

def run_control(lines, initial, thresholds, vdd=1.2):
    """Steps through flag_control's lines as ngspice would, with a lock detector that sets late
    above thresholds[0] of fb late and early above thresholds[1] of fb early. Returns the offset
    of each flag cycle."""
    values, offsets, skipping = {}, [initial], []
    evaluate = lambda text: eval(text.replace("$&", ""), {}, dict(values))
    for line in lines:
        words = line.split()
        if skipping and skipping[-1] and words[0] not in ("else", "end"):
            continue
        if words[0] == "let":
            values[words[1]] = evaluate(line.split("=", 1)[1])
        elif words[0] == "meas":
            index = int(words[2][4:])
            side = {"v(late)": 0, "v(early)": 1}[words[4]]
            offset = offsets[index] * (1 if side == 0 else -1)
            values[words[2]] = vdd if offset > thresholds[side] else 0.0
        elif words[0] == "if":
            skipping.append(not evaluate(" ".join(words[1:])))
        elif words[0] == "else":
            skipping[-1] = not skipping[-1]
        elif words[0] == "end":
            skipping.pop()
        elif words[0] == "alter":
            assert words[1:4] == ["vflag", "dc", "="]
            offsets.append(evaluate(words[4]))
        else:
            assert words[0] in ("stop", "run", "resume", "delete"), line
    return offsets


@pytest.mark.parametrize("late, early", [(0.252, 0.261), (0.261, 0.252), (0.190, 0.330)])
def test_flag_bisection_closes_on_each_threshold(late, early):
    steps = pump_fit.FLAG_STEPS
    lines = pump_fit.flag_control(1.2, 100e-9, steps)
    offsets = run_control(lines, pump_fit.initial_offset() * 1e9, (late, early))
    assert len(offsets) == 2 * steps
    assert all(value > 0 for value in offsets[0::2]) and all(value < 0 for value in offsets[1::2])
    width = (pump_fit.FLAG_RANGE[1] - pump_fit.FLAG_RANGE[0]) * 1e9 / 2 ** steps
    for tested, threshold in ((offsets[0::2], late), ([-value for value in offsets[1::2]], early)):
        clear = max([value for value in tested if value <= threshold], default=pump_fit.FLAG_RANGE[0] * 1e9)
        flagged = min([value for value in tested if value > threshold], default=pump_fit.FLAG_RANGE[1] * 1e9)
        assert clear < threshold < flagged and flagged - clear <= width + 1e-9
    assert lines.count("run") == 1 and lines.count("resume") == 2 * steps - 1
    stops = [float(line.split()[-1]) for line in lines if line.startswith("stop when time >")]
    turns = [100e-9 + index * pump_fit.PERIOD + pump_fit.FLAG_TURN for index in range(2 * steps - 1)]
    assert stops == pytest.approx(turns)


def test_flag_control_refuses_a_range_past_the_turn():
    with pytest.raises(FitError):
        pump_fit.flag_control(1.2, 100e-9, 5, (150e-12, 0.9e-9))
    with pytest.raises(FitError):
        pump_fit.flag_control(1.2, 100e-9, 0)
    with pytest.raises(FitError):
        pump_fit.flag_control(1.2, 100e-9, 5, (350e-12, 150e-12))


def evaluate_source(text, time, offset):
    """flag_source's expression at each time with flag_offset at offset (ns)."""
    text = text.replace("v(flag_offset)", "offset")
    names = {"min": min, "max": max, "floor": np.floor, "u": lambda x: float(x > 0), "offset": offset}
    return np.array([eval(text, {}, dict(names, time=moment)) for moment in time])


def test_flag_source_places_each_pulse_ahead_of_fb():
    first, count = 100e-9, 3
    text = pump_fit.flag_source(1.2, first, count)
    time = np.arange(first - 2e-9, first + 4 * pump_fit.PERIOD, 1e-12)
    for offset in (0.25, -0.3):
        wave = evaluate_source(text, time, offset)
        rises = rising_edges(time, wave, 0.6)
        # half way up EDGE/2 after the source starts, so at fb less the offset
        expected = first + np.arange(count) * pump_fit.PERIOD - offset * 1e-9
        assert rises == pytest.approx(expected, abs=1.5e-12)
        falls = rising_edges(time, -wave, -0.6)
        assert falls - rises == pytest.approx([pump_fit.PERIOD / 2] * count, abs=1.5e-12)
        assert wave.max() == pytest.approx(1.2) and wave[time > first + count * pump_fit.PERIOD].max() == 0
    with pytest.raises(FitError):
        pump_fit.flag_source(1.2, first, 0)


def test_phase_deck_holds_the_flag_cycles():
    deck = pump_fit.phase_deck(1.2, [5e-9, 9e-9], 40e-9, 0.6, False, 6e-12, (13e-9, 2))
    assert "vflag flag_offset 0 0.25" in deck and "tmax=6p" in deck
    assert re.search(r"^bref ref_source 0 v = v\(ref_plan\) \+ 1\.2\*", deck, re.M)
    assert deck.count("stop when time >") == 3 and "\nrun\n" in deck
    plain = pump_fit.phase_deck(1.2, [5e-9], 40e-9, 0.6, False)
    assert "bref ref_source 0 v = v(ref_plan)\n" in plain and "vflag flag_offset 0 0\n" in plain
    assert "tmax=3p" in plain and "\nrun\n" in plain


def test_phase_deck_must_repeat_the_top():
    deck = (pump_fit.DECKS / "phase.sp").read_text()
    pump_fit.check_deck(deck)
    with pytest.raises(FitError):
        pump_fit.check_deck(deck.replace("xpfd ref_rx fb_rx up dn vdd vss pfd", "xpfd fb_rx ref_rx up dn vdd vss pfd"))


# cycles of a run

def square_pulse(time, start, width, level=1.2, edge=20e-12):
    return pulse(time, start, width, level, edge)


def test_measure_cycles_of_known_pulses():
    time = np.arange(0, 10e-9, 0.5e-12)
    fb_times = np.array([2e-9, 6e-9])
    offsets = [30e-12, -20e-12]
    waves = {"time": time, "v(ref)": 0 * time, "v(fb)": 0 * time, "v(up)": 0 * time, "v(dn)": 0 * time,
             "v(xpfd.rst)": 0 * time, "i(vmeas)": 0 * time}
    for fb, offset in zip(fb_times, offsets):
        ref = fb - offset
        waves["v(ref)"] += square_pulse(time, ref, 2e-9)
        waves["v(fb)"] += square_pulse(time, fb, 2e-9)
        end = max(ref, fb) + 460e-12
        waves["v(up)"] += square_pulse(time, ref + 100e-12, end - ref)
        waves["v(dn)"] += square_pulse(time, fb + 100e-12, end - fb)
        waves["v(xpfd.rst)"] += square_pulse(time, max(ref, fb) + 200e-12, 650e-12)
        waves["i(vmeas)"] += pulse(time, ref + 150e-12, end - ref, 500e-6) - pulse(time, fb + 150e-12, end - fb, 400e-6)
    cycles = pump_fit.measure_cycles(waves, fb_times, 1.2)
    for cycle, fb, offset in zip(cycles, fb_times, offsets):
        assert cycle["offset"] == pytest.approx(offset, abs=0.2e-12)
        up, dn = max(fb, fb - offset) + 460e-12 - (fb - offset), 460e-12 + max(0.0, -offset)
        assert cycle["up_width"] == pytest.approx(up, abs=0.2e-12)
        assert cycle["dn_width"] == pytest.approx(dn, abs=0.2e-12)
        assert cycle["reset_width"] == pytest.approx(650e-12, abs=0.2e-12)
        assert cycle["charge"] == pytest.approx(500e-6 * up - 400e-6 * dn, rel=1e-3)
    waves["v(xpfd.rst)"] = 0 * time
    with pytest.raises(WaveformError):
        pump_fit.measure_cycles(waves, fb_times, 1.2)


def test_sweep_table(tmp_path):
    path = tmp_path / "up.txt"
    path.write_text(" 5.0e-02 -4.9e-04\n 1.0e-01 -4.95e-04\n")
    assert pump_fit.sweep_table(path)[:, 1] == pytest.approx([-4.9e-4, -4.95e-4])
    path.write_text(" 5.0e-02 -4.9e-04 1\n")
    with pytest.raises(FitError):
        pump_fit.sweep_table(path)
    path.write_text(" 5.0e-02 nan\n")
    with pytest.raises(FitError):
        pump_fit.sweep_table(path)
    with pytest.raises(FitError):
        pump_fit.sweep_table(tmp_path / "missing.txt")
