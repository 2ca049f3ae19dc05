import numpy as np
import pytest

from benches.loop import AIM_AT, HOLD_CYCLES, REF_EDGE, STEP_ERROR, aim, divider_count, in_lock, measure
from benches.measure import WaveformError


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


# Measurements added for the ten-cycle and settling runs

from benches.loop import (SHORT_CYCLES, WARM_CYCLES, correction, lock_voltage, model_error, nearest_band, path_fit,  # noqa: E402
                          qb4_gain, quadratic, short_figures, starting_point)
from benches.measure import (chain_delay, crossings, cycle_means, cycles_per_period, fall_time,  # noqa: E402
                             falling_edges, rising_edges, worst_count)


def test_falling_edges_and_crossings_of_a_known_clock():
    time = np.arange(0, 20e-9, 1e-12)
    wave = clock(time, 1e-9, edge=20e-12)
    assert falling_edges(time, wave, 0.6)[:4] == pytest.approx(3e-9 + 10e-12 + 4e-9 * np.arange(4), abs=0.5e-12)
    assert crossings(time, wave, 0.6)[:3] == pytest.approx([1.01e-9, 3.01e-9, 5.01e-9], abs=0.5e-12)


def test_cycle_means_of_a_step():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.where(time < 5e-9, 0.6, 0.7)
    assert cycle_means(time, value, [1e-9, 3e-9, 7e-9]) == pytest.approx([0.6, 0.65], abs=1e-4)
    with pytest.raises(WaveformError):
        cycle_means(time, value, [1e-9, 12e-9])
    with pytest.raises(WaveformError):
        cycle_means(time, value, [1e-9])


def oscillator_edges(count, period=125e-12):
    return 0.01e-9 + period * np.arange(count)


def test_cycles_per_period_counts_32_and_catches_31():
    fast = oscillator_edges(400)
    assert cycles_per_period(fast, fast[[0, 32, 64]] + 1e-12) == [32, 32]
    assert cycles_per_period(fast, fast[[0, 31, 63]] + 1e-12) == [31, 32]
    assert cycles_per_period(fast, fast[[0, 32, 63]] + 1e-12) == [32, 31]
    with pytest.raises(WaveformError):
        cycles_per_period(fast, [1e-9])
    with pytest.raises(WaveformError):
        cycles_per_period(fast[:10], fast[[0, 32]])


def test_worst_count_in_both_orders():
    assert worst_count([32, 32, 32], 32) == 32
    assert worst_count([32, 31, 32], 32) == 31
    assert worst_count([31, 34], 32) == 34
    assert worst_count([34, 31], 32) == 34
    assert worst_count([16, 32], 32) == 16
    with pytest.raises(WaveformError):
        worst_count([], 32)


def test_chain_delay_walks_back_each_stage():
    output = 10e-9
    stages = [[9.0e-9, 9.85e-9], [9.7e-9, 9.78e-9, 9.9e-9], [9.6e-9, 9.75e-9]]
    assert chain_delay(output, stages) == pytest.approx(0.25e-9)
    with pytest.raises(WaveformError):
        chain_delay(output, [[10.5e-9]])


def test_fall_time_of_a_ramp():
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = 1.2 * np.clip(1 - (time - 1e-9) / 100e-12, 0, 1)
    assert fall_time(time, wave, 0.12, 1.08, 0.5e-9) == pytest.approx(80e-12, abs=1e-12)
    with pytest.raises(WaveformError):
        fall_time(time, wave, 0.12, 1.08, 1.5e-9)


def test_qb4_gain_gives_the_fall_time():
    time = np.arange(0, 4e-9, 0.1e-12)
    gain = qb4_gain(60e-12)
    wave = 0.6 * (1 + np.tanh(gain * np.sin(2 * np.pi * 500e6 * time)))
    assert fall_time(time, wave, 0.12, 1.08, 0) == pytest.approx(60e-12, rel=0.01)


@pytest.mark.parametrize("target, expected", [(8.00e9, 8), (8.04e9, 8), (8.06e9, 7), (7.53e9, 13), (7.0e9, 15), (9.0e9, 0)])
def test_nearest_band_as_the_search(target, expected):
    asked = []

    def frequency_at(band):
        asked.append(band)
        return 8.0e9 + (8 - band) * 0.1e9

    assert nearest_band(frequency_at, target) == expected
    assert len(set(asked)) <= 6


def test_quadratic_and_lock_voltage():
    voltages = [0.5, 0.6, 0.7]
    frequencies = [7.9e9 + 250e6 * (v - 0.6) - 30e6 * (v - 0.6) ** 2 for v in voltages]
    fit = quadratic(voltages, frequencies)
    assert fit == pytest.approx((7.9e9, 250e6, -30e6), rel=1e-6)
    voltage = lock_voltage(fit, 7.95e9)
    assert voltage == pytest.approx(0.8, abs=0.01)
    assert 7.9e9 + 250e6 * (voltage - 0.6) - 30e6 * (voltage - 0.6) ** 2 == pytest.approx(7.95e9, rel=1e-9)
    with pytest.raises(WaveformError):
        lock_voltage(fit, 8.3e9)
    with pytest.raises(ValueError):
        quadratic([0.5, 0.5, 0.7], frequencies)


def test_correction_sign_rule():
    # KVCO positive: a late fb must raise Vctrl
    assert correction(0.001, 0.011, 260e6) == pytest.approx(0.010)
    assert correction(0.011, 0.001, 260e6) == pytest.approx(-0.010)
    # KVCO negative: the same move is the wrong way
    assert correction(0.001, 0.011, -260e6) == pytest.approx(-0.010)
    # an early fb must lower it
    assert correction(0.001, 0.011, 260e6, fb_late=False) == pytest.approx(-0.010)
    with pytest.raises(ValueError):
        correction(0.0, 0.01, 0.0)


def short_waves(lag=0.0, move=0.0, ratio=32, enable=16.6e-9, stop=62e-9):
    time = np.arange(0, stop, 1e-12)
    ref = np.where(time > 10e-9, clock(time, 0.5e-9, edge=50e-12), 0.0)
    period = 4e-9 * ratio / 32
    fb = clock(time - lag, 0.5e-9, period=period, edge=80e-12)
    osc = np.sin(2 * np.pi * (time - 0.5e-9 - 40e-12 - lag) / 125e-12 + 0.3)
    vctrl = 0.6 + move * np.clip((time - enable) / (stop - enable), 0, 1)
    return {"time": time, "v(ref)": ref, "v(xtop.fb)": fb, "v(xtop.vctrl)": vctrl, "v(xtop.xlf.mid)": vctrl - 0.01,
            "v(pump_en_a)": step(time, enable), "v(xtop.xclocks.osc_p)": osc / 2, "v(xtop.xclocks.osc_n)": -osc / 2}


def test_short_figures_of_a_known_run():
    figures = short_figures(short_waves(lag=20e-12, move=0.02), 1.2, warm=0)
    assert figures["enable"] == pytest.approx(16.6e-9, abs=0.01e-9)
    assert len(figures["errors"]) == SHORT_CYCLES + 1
    # fb's 80 ps edge crosses half way 15 ps after the reference's 50 ps edge
    assert figures["errors"] == pytest.approx(35e-12, abs=0.5e-12)
    assert short_figures(short_waves(lag=-60e-12), 1.2, warm=0)["errors"] == pytest.approx(-45e-12, abs=0.5e-12)
    assert set(figures["counts"]) == {32}
    # the first mean covers the cycle before the first edge after the enable, the last the tenth cycle
    assert 0.0 < figures["move"] < 0.02
    assert figures["plate_move"] == pytest.approx(figures["move"])
    assert figures["start_v"] == pytest.approx(0.6, abs=1e-3)


def test_short_figures_fail_on_a_short_run():
    with pytest.raises(WaveformError):
        short_figures(short_waves(stop=50e-9), 1.2, warm=0)
    with pytest.raises(WaveformError):
        short_figures(short_waves(stop=62e-9), 1.2, warm=2)


def test_short_figures_start_after_the_warm_cycles():
    waves = short_waves(lag=20e-12, stop=75e-9)
    ref = rising_edges(waves["time"], waves["v(ref)"], 0.6)
    after = ref[ref > 16.6e-9]
    for warm in (1, 3):
        figures = short_figures(waves, 1.2, warm=warm)
        assert figures["edges"] == pytest.approx(after[warm - 1:warm + SHORT_CYCLES + 1], abs=1e-15)
        assert figures["errors"] == pytest.approx(35e-12, abs=0.5e-12)


def chain_waves(delays, stop=20e-9):
    """Divider chain whose stages switch the given delays after their inputs: i4, i2, clk_2g, qb2, qb4.

    Each wave has 20 ps edges, so it crosses half way 10 ps after its clock delay.
    """
    time = np.arange(0, stop, 0.5e-12)
    waves = {"time": time}
    edge = 0.11e-9
    for name, period in (("osc", 125e-12), ("i4", 250e-12), ("i2", 500e-12)):
        if name != "osc":
            edge += delays.pop(0)
        wave = clock(time, edge - 10e-12, period=period, edge=20e-12) - 0.6
        waves[f"v(xtop.xclocks.{name}_p)"], waves[f"v(xtop.xclocks.{name}_n)"] = wave / 2, -wave / 2
    for name, period in (("clk_2g", 500e-12), ("xfbdiv.qb2", 1e-9), ("xfbdiv.qb4", 2e-9)):
        edge += delays.pop(0)
        waves[f"v(xtop.xclocks.{name})"] = clock(time, edge - period / 2 - 10e-12, period=period, edge=20e-12)
    return waves


def test_path_fit_of_a_known_chain():
    waves = chain_waves([30e-12, 45e-12, 150e-12, 100e-12, 95e-12])
    delay, fall = path_fit(waves, 1.2, 5e-9)
    assert delay == pytest.approx(420e-12, abs=1e-12)
    assert fall == pytest.approx(16e-12, abs=1e-12)


OPERATING_POINT = "\n".join([f"n{index} = 0.{index}" for index in range(25)]
                            + ["vpre = 0.601", "vdd = 1.2", "b0 = 0", "b1 = 0", "b2 = 0", "b3 = 1.2",
                               "xclocks.xosc.xvco.base_p = 1.97", "xclocks.xosc.xvco.base_n = 1.97"])


def test_starting_point_sets_the_band_and_vctrl():
    lines = starting_point(OPERATING_POINT)
    assert ".ic v(xtop.b3)=1.2" in lines and ".ic v(xtop.b0)=0" in lines
    assert lines[-1] == ".ic v(xtop.vctrl)=0.601 v(xtop.xlf.mid)=0.601"
    assert ".ic v(xtop.xclocks.xosc.xvco.base_p)=1.972" in lines
    lines = starting_point(OPERATING_POINT, vctrl=0.59, band=5, capacitor=0.6)
    assert ".ic v(xtop.b0)=1.2" in lines and ".ic v(xtop.b2)=1.2" in lines
    assert ".ic v(xtop.b1)=0" in lines and ".ic v(xtop.b3)=0" in lines
    assert lines[-1] == ".ic v(xtop.vctrl)=0.59000 v(xtop.xlf.mid)=0.60000"
    with pytest.raises(WaveformError):
        starting_point("vdd = 1.2\nn1 = 0.1")


def test_starting_point_steps():
    from benches.loop import chain_without_mux, mux_deck, solved_nodes, start_deck
    chain = chain_without_mux()
    assert "\nxmux " not in chain and "\nxdiv4 " in chain
    printed = "\n".join(["vdd = 1.2", "mode = 0", "b2 = 0", "iref = 0.6", "xclocks.i4_p = 1.6",
                         "xclocks.xosc.xvco.xq1.t = 0.1", "n.xmux.xmd.nsg13_lv_nmos#gp = 0.6", "@r1[i] = 1"])
    assert solved_nodes(printed) == {"iref": "0.6", "xclocks.i4_p": "1.6"}
    levels = {f"xclocks.{name}": "1.6" for name in ("i4_p", "i4_n", "q4_p", "q4_n", "i2_p", "i2_n", "q2_p", "q2_n")}
    deck = mux_deck("cells.spice", levels)
    assert "vi4_p i4_p 0 1.6" in deck and "\nxmux i4_p i4_n q4_p q4_n i2_p i2_n q2_p q2_n mode gate" in deck
    deck = start_deck("cells.spice", {"xclocks.xmux.m0_p": "2.5"})
    assert ".nodeset v(xclocks.xmux.m0_p)=2.5" in deck and "blocks/top/clocks.sp" in deck


def test_path_fit_fails_without_qb4_edges():
    waves = chain_waves([30e-12, 45e-12, 150e-12, 100e-12, 95e-12])
    waves["v(xtop.xclocks.xfbdiv.qb4)"] = np.full(waves["time"].size, 1.2)
    with pytest.raises(WaveformError):
        path_fit(waves, 1.2, 5e-9)


class DecayModel:
    """Stands in for the loop model: the step decays with a 30 ns time constant, and an offset adds
    a ramp, so a swapped sign shows."""

    @staticmethod
    def phase_step_error(parameters, t, step_s, offset_ppm=0.0):
        return step_s * np.exp(-np.asarray(t) / 30e-9) - offset_ppm * 1e-6 * np.asarray(t)


def step_response(deviation=0.0, offset_ppm=0.0):
    edges = 20e-9 + 4e-9 * np.arange(60)
    t = edges - edges[0]
    errors = 200e-12 * np.exp(-t / 30e-9) - offset_ppm * 1e-6 * t
    errors[10] += deviation
    return {"edges": edges, "errors": errors, "step": float(errors[0]), "offset_ppm": offset_ppm}


def test_model_error_of_a_known_difference():
    model = (DecayModel, {})
    assert model_error(model, step_response()) == pytest.approx(0, abs=1e-9)
    assert model_error(model, step_response(deviation=30e-12)) == pytest.approx(15, rel=1e-6)
    assert model_error(model, step_response(deviation=-30e-12)) == pytest.approx(15, rel=1e-6)
    assert model_error(model, step_response(offset_ppm=-84)) == pytest.approx(0, abs=1e-9)
    swapped = step_response(offset_ppm=-84)
    swapped["offset_ppm"] = 84
    assert model_error(model, swapped) > 10


def test_model_error_refuses_an_empty_response():
    with pytest.raises(WaveformError):
        model_error((DecayModel, {}), {"edges": [], "errors": [], "step": 0.0, "offset_ppm": 0.0})


# Loop gains of the ten-cycle runs

from benches.loop import (fb_rx_chain, filter_charge, gain_check, gain_figures, loop_kvco,  # noqa: E402
                          mean_frequencies, offset_charge, relative_error, worst_error)

# the synthetic loop: filter, pump, oscillator and the divider chain's stage delays
C1, C2, R = 20.7e-12, 1.6e-12, 5.45e3
PUMP_A = 0.7e-3
KVCO = 260e6
LAG = 30e-12
PUMP_DELAY = 0.35e-9
MISMATCH_C = 2e-15
# the enable transient's share of the first two pulses
ENABLE_SHARE = 0.5
STAGES = {"div4g": 40e-12, "div2g": 60e-12, "ls": 150e-12, "tspc": 300e-12, "clkrx": 90e-12}
ENABLE = 16.6e-9


def gain_run(error, kvco=KVCO, pump_a=PUMP_A, stop=66e-9, resolution=1e-12):
    """Ten-cycle run with fb late by error(k) at reference edge k (in seconds), open loop.

    Each reference edge after the enable puts error(k) times pump_a into the filter, spread over
    the error and PUMP_DELAY after fb_rx's edge (ENABLE_SHARE of it for the first two), and
    MISMATCH_C more 0.3 ns after fb_rx in every run. The oscillator follows Vctrl through LAG with
    kvco, and each stage of the divider chain switches its STAGES delay after the edge that drives it.
    """
    time = np.arange(0, stop, resolution)
    chain = sum(STAGES.values())
    to_fb = chain - STAGES["clkrx"]
    lag_steps = round(LAG / resolution)
    vctrl, mid = np.full(time.size, 0.6), np.full(time.size, 0.6)
    phase = np.zeros(time.size)
    phase[0] = -5.3
    pulses, ref_edges, count, enabled = [], [], 0, 0
    for index in range(1, time.size):
        t = time[index - 1]
        current = sum(amplitude for start, end, amplitude in pulses if start <= t < end)
        through_r = (vctrl[index - 1] - mid[index - 1]) / R
        vctrl[index] = vctrl[index - 1] + resolution * (current - through_r) / C2
        mid[index] = mid[index - 1] + resolution * through_r / C1
        frequency = 8.0e9 + kvco * (vctrl[max(index - 1 - lag_steps, 0)] - 0.6)
        phase[index] = phase[index - 1] + frequency * resolution
        if np.floor(phase[index] / 32) > np.floor(phase[index - 1] / 32):
            turn = 32 * np.floor(phase[index] / 32)
            crossed = t + resolution * (turn - phase[index - 1]) / (phase[index] - phase[index - 1])
            fb_rx = crossed + chain
            reference = crossed + to_fb - error(count)
            if reference > 10.5e-9:
                ref_edges.append(reference)
            if reference > ENABLE:
                shift = error(count)
                sign = 1 if shift > 0 else -1
                share = ENABLE_SHARE if enabled < 2 else 1.0
                enabled += 1
                pulses.append((fb_rx + PUMP_DELAY + min(-shift, 0), fb_rx + PUMP_DELAY + max(-shift, 0),
                               share * sign * pump_a))
                pulses.append((fb_rx + 0.3e-9, fb_rx + 0.35e-9, MISMATCH_C / 50e-12))
            count += 1

    def delayed(seconds):
        return np.interp(time - seconds, time, phase)

    edge = lambda at: np.clip((time - at + 25e-12) / 50e-12, 0, 1)  # noqa: E731
    ref = sum(1.2 * (edge(at) - edge(at + 2e-9)) for at in ref_edges)
    switch = lambda value: 0.6 + 0.6 * np.tanh(20 * value)  # noqa: E731
    osc = np.sin(2 * np.pi * phase)
    i4 = np.sin(np.pi * delayed(STAGES["div4g"]))
    i2 = np.sin(np.pi * delayed(STAGES["div4g"] + STAGES["div2g"]) / 2)
    clk_2g = switch(-np.sin(np.pi * delayed(STAGES["div4g"] + STAGES["div2g"] + STAGES["ls"]) / 2))
    fb = switch(np.sin(2 * np.pi * delayed(to_fb) / 32))
    fb_rx = switch(np.sin(2 * np.pi * delayed(chain) / 32))
    return {"time": time, "v(ref)": ref, "v(xtop.fb)": fb, "v(xtop.fb_rx)": fb_rx, "v(xtop.vctrl)": vctrl,
            "v(xtop.xlf.mid)": mid, "v(pump_en_a)": step(time, ENABLE), "v(preset_a)": np.zeros(time.size),
            "v(xtop.xclocks.osc_p)": osc / 2, "v(xtop.xclocks.osc_n)": -osc / 2,
            "v(xtop.xclocks.i4_p)": i4 / 2, "v(xtop.xclocks.i4_n)": -i4 / 2,
            "v(xtop.xclocks.i2_p)": i2 / 2, "v(xtop.xclocks.i2_n)": -i2 / 2, "v(xtop.xclocks.clk_2g)": clk_2g}


# The synthetic runs' fb edge 4 is the first whose reference edge follows the enable, so the
# offset run steps after WARM_CYCLES locked cycles from there, as the ten-cycle deck does.
STEP_INDEX = 4 + WARM_CYCLES
GAIN_STOP = 66e-9 + WARM_CYCLES * 4e-9


def lock_error(index):
    return -3e-12


def offset_error(index):
    return lock_error(index) if index < STEP_INDEX else 50e-12 * 0.97 ** (index - STEP_INDEX)


@pytest.fixture(scope="module")
def gain_waves():
    return {"lock": gain_run(lock_error, stop=GAIN_STOP), "offset": gain_run(offset_error, stop=GAIN_STOP)}


def gain_runs(waves):
    return {name: short_figures(waves[name], 1.2) for name in waves}


MODEL = {"c1_f": C1, "c2_f": C2, "r_ohm": R, "icp_a": 0.5e-3, "phase_gain": PUMP_A / 0.5e-3, "lag_s": LAG,
         "kvco_hz_v": KVCO, "delay_chain_s": sum(STAGES.values()), "delay_pump_s": PUMP_DELAY,
         "delay_s": sum(STAGES.values()) + PUMP_DELAY}


def test_synthetic_runs_read_their_errors(gain_waves):
    runs = gain_runs(gain_waves)
    errors = np.asarray(runs["offset"]["errors"])
    assert errors[1:] / errors[:-1] == pytest.approx(0.97, abs=0.005)
    assert errors[0] == pytest.approx(50e-12, abs=0.5e-12)
    assert runs["lock"]["errors"] == pytest.approx(-3e-12, abs=0.2e-12)
    assert set(runs["offset"]["counts"]) == {32}


def test_offset_charge_known_answer(gain_waves):
    runs = gain_runs(gain_waves)
    charge, error = offset_charge(gain_waves, runs, C1, C2)
    expected_error = np.mean(np.asarray(runs["offset"]["errors"][:10]) + 3e-12)
    assert error == pytest.approx(expected_error, rel=1e-6)
    assert 30e-12 < error < 50e-12
    assert charge == pytest.approx(PUMP_A * error, rel=0.005)


def test_the_step_follows_the_warm_cycles(gain_waves):
    runs = gain_runs(gain_waves)
    for name in ("lock", "offset"):
        time, edges = gain_waves[name]["time"], runs[name]["edges"]
        ref = rising_edges(time, gain_waves[name]["v(ref)"], 0.6)
        after = ref[ref > ENABLE]
        assert edges[0] == pytest.approx(after[WARM_CYCLES - 1], abs=1e-15)
        assert len(edges) == SHORT_CYCLES + 2
    # both runs put the same charge out over the warm cycles, the enable transient included,
    # and part only after the step
    ref = rising_edges(gain_waves["lock"]["time"], gain_waves["lock"]["v(ref)"], 0.6)
    warm = ref[ref > ENABLE][:WARM_CYCLES + 1]
    lock = np.diff(filter_charge(gain_waves["lock"], C1, C2, warm))
    assert lock[:2] == pytest.approx(ENABLE_SHARE * lock[2:4], rel=0.02)
    assert np.diff(filter_charge(gain_waves["offset"], C1, C2, warm)) == pytest.approx(lock, abs=1e-18)
    # without the warm cycles the enable transient's pulses would be compared
    early = {name: short_figures(gain_waves[name], 1.2, warm=0) for name in gain_waves}
    assert early["lock"]["edges"][0] < ENABLE < early["lock"]["edges"][1]


def test_offset_charge_sign_and_order(gain_waves):
    runs = gain_runs(gain_waves)
    charge, error = offset_charge(gain_waves, runs, C1, C2)
    # runs the other way round read the same gain, and the charge scales with the capacitors
    swapped, swapped_error = offset_charge({"lock": gain_waves["offset"], "offset": gain_waves["lock"]},
                                           {"lock": runs["offset"], "offset": runs["lock"]}, C1, C2)
    assert swapped / swapped_error == pytest.approx(charge / error, rel=1e-9)
    assert offset_charge(gain_waves, runs, 2 * C1, 2 * C2)[0] == pytest.approx(2 * charge, rel=1e-9)
    # C2's share: the pulses' steps on vctrl are still on C2 at the quiet points
    assert offset_charge(gain_waves, runs, C1, 0.0)[0] < 0.99 * charge


def test_filter_charge_reads_quiet_points():
    time = np.arange(0, 10e-9, 1e-12)
    waves = {"time": time, "v(xtop.xlf.mid)": 0.5 + 1e6 * time, "v(xtop.vctrl)": np.full(time.size, 0.6)}
    # mid's mean over 3.75 to 4 ns is 0.5 + 3.875 mV
    assert filter_charge(waves, 10e-12, 1e-12, [5e-9]) == pytest.approx([10e-12 * 0.503875 + 0.6e-12], rel=1e-6)
    with pytest.raises(WaveformError):
        filter_charge(waves, 10e-12, 1e-12, [1.1e-9])
    with pytest.raises(WaveformError):
        filter_charge(dict(waves, **{"v(xtop.vctrl)": np.full(time.size, np.nan)}), 10e-12, 1e-12, [5e-9])


def test_offset_charge_needs_an_offset_and_the_filter(gain_waves):
    runs = gain_runs(gain_waves)
    with pytest.raises(WaveformError):
        offset_charge({"lock": gain_waves["lock"], "offset": gain_waves["lock"]},
                      {"lock": runs["lock"], "offset": runs["lock"]}, C1, C2)
    short = dict(runs["offset"], edges=runs["offset"]["edges"][:8])
    with pytest.raises(WaveformError):
        offset_charge(gain_waves, {"lock": runs["lock"], "offset": short}, C1, C2)
    garbled = dict(gain_waves["offset"], **{"v(xtop.xlf.mid)": np.full(gain_waves["offset"]["time"].size, np.nan)})
    with pytest.raises(WaveformError):
        offset_charge({"lock": gain_waves["lock"], "offset": garbled}, runs, C1, C2)
    with pytest.raises(KeyError):
        offset_charge({"lock": gain_waves["lock"],
                       "offset": {k: v for k, v in gain_waves["offset"].items() if k != "v(xtop.vctrl)"}},
                      runs, C1, C2)


def test_mean_frequencies():
    edges = 0.01e-9 + 125e-12 * np.arange(200)
    assert mean_frequencies(edges, [1e-9, 5e-9, 13e-9]) == pytest.approx([8e9, 8e9], rel=1e-9)
    # 8 GHz up to 9.885 ns, 10 GHz after it
    faster = np.concatenate([edges[:80], edges[79] + 100e-12 * np.arange(1, 120)])
    found = mean_frequencies(faster, [1e-9, 5e-9, 10e-9, 15e-9, 20e-9])
    assert found[[0, 2, 3]] == pytest.approx([8e9, 10e9, 10e9], rel=1e-9)
    assert found[1] == pytest.approx((39.08 + 1.15) / 5e-9, rel=1e-6)
    with pytest.raises(WaveformError):
        mean_frequencies(edges, [1e-9, 30e-9])
    with pytest.raises(WaveformError):
        mean_frequencies(edges, [5e-9, 1e-9])


def test_loop_kvco_known_answer(gain_waves):
    runs = gain_runs(gain_waves)
    assert loop_kvco(gain_waves, runs, LAG) == pytest.approx(KVCO, rel=0.005)
    falling = gain_run(offset_error, kvco=-KVCO, stop=GAIN_STOP)
    flipped = {"lock": gain_waves["lock"], "offset": falling}
    assert loop_kvco(flipped, gain_runs(flipped), LAG) == pytest.approx(-KVCO, rel=0.01)


def test_loop_kvco_needs_vctrl_to_move(gain_waves):
    runs = gain_runs(gain_waves)
    still = {"lock": gain_waves["lock"], "offset": gain_waves["lock"]}
    with pytest.raises(WaveformError):
        loop_kvco(still, {"lock": runs["lock"], "offset": runs["lock"]}, LAG)
    garbled = dict(gain_waves["offset"], **{"v(xtop.vctrl)": np.full(gain_waves["offset"]["time"].size, np.nan)})
    with pytest.raises(WaveformError):
        loop_kvco({"lock": gain_waves["lock"], "offset": garbled}, runs, LAG)


def test_fb_rx_chain_known_answer(gain_waves):
    chain = fb_rx_chain(gain_waves["lock"], 1.2, ENABLE)
    assert chain == pytest.approx(sum(STAGES.values()), abs=1e-12)
    garbled = dict(gain_waves["lock"], **{"v(xtop.fb_rx)": np.full(gain_waves["lock"]["time"].size, 1.2)})
    with pytest.raises(WaveformError):
        fb_rx_chain(garbled, 1.2, ENABLE)


def test_relative_and_worst_error():
    assert relative_error(105, 100) == pytest.approx(5)
    assert relative_error(-100, 100) == pytest.approx(-200)
    assert worst_error({"charge": 1.0, "kvco": -7.0, "delay": 3.0}) == 7.0
    assert worst_error({"charge": -7.0, "kvco": 1.0, "delay": 3.0}) == 7.0
    assert worst_error({"charge": 1.0, "kvco": 3.0, "delay": -7.0}) == 7.0
    with pytest.raises(ValueError):
        relative_error(1.0, 0.0)
    with pytest.raises(ValueError):
        relative_error(float("nan"), 1.0)
    with pytest.raises(ValueError):
        worst_error({})


def test_gain_check_of_a_known_loop(gain_waves):
    figures = gain_check(MODEL, gain_waves, 1.2)
    for name in ("charge", "kvco", "delay"):
        assert abs(figures[f"gain_{name}_err_pct"]) < 1, name
    assert figures["gain_check_pct"] < 1
    assert figures["gain_charge_fc"] == pytest.approx(PUMP_A * figures["gain_error_ps"] * 1e-12 * 1e15, rel=0.005)


@pytest.mark.parametrize("name, value, figure", [("icp_a", 1e-3, "charge"), ("kvco_hz_v", 130e6, "kvco"),
                                                 ("delay_chain_s", 2 * MODEL["delay_chain_s"], "delay")])
def test_gain_check_catches_a_factor_of_two(gain_waves, name, value, figure):
    figures = gain_check(dict(MODEL, **{name: value}), gain_waves, 1.2)
    assert figures["gain_check_pct"] > 45
    assert figures["gain_check_pct"] == pytest.approx(abs(figures[f"gain_{figure}_err_pct"]))


def test_gain_check_fails_on_missing_inputs(gain_waves, capsys):
    parameters = dict(MODEL)
    del parameters["phase_gain"]
    with pytest.raises(KeyError):
        gain_check(parameters, gain_waves, 1.2)
    waves = {"lock": {key: value for key, value in gain_waves["lock"].items() if key != "v(xtop.fb_rx)"},
             "offset": gain_waves["offset"]}
    with pytest.raises(KeyError):
        gain_check(MODEL, waves, 1.2)
    assert gain_figures((None, MODEL), waves, 1.2) == {}
    assert "gain check failed" in capsys.readouterr().err
    assert gain_figures(None, gain_waves, 1.2) == {}
