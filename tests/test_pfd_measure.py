import re

import numpy as np
import pytest

from benches import pfd_run
from benches.measure import WaveformError, rising_edges
from benches.pfd_run import (CLEAN, COARSE, DECK, DUTY_CYCLES, EDGE, FINE_STEP, PERIOD, PROBES, RETRY_STEP, Runner,
                             balance, check_deck, falling_edges, fine_scan, flag_search, ref4_timing, reference,
                             with_max_step, with_reference)
from benches.spice import SimulationError

VDD = 1.2


def pwl_points(line):
    match = re.fullmatch(r"vref ref_source 0 pwl\((.*)\)", line)
    assert match, line
    words = match.group(1).split()
    times = np.array([float(word.removesuffix("n")) * 1e-9 for word in words[0::2]])
    return times, np.array([float(word) for word in words[1::2]])


def pulse(time, rise, fall, rise_edge=30e-12, fall_edge=30e-12, high=VDD):
    """A high pulse whose half crossings are at rise and fall."""
    up = np.clip((time - rise) / rise_edge + 0.5, 0, 1)
    down = np.clip((time - fall) / fall_edge + 0.5, 0, 1)
    return high * (up - down)


def toggles(time, changes, edge=30e-12, high=VDD):
    """A level that starts low and toggles at each change (its half crossing)."""
    level = np.zeros_like(time)
    for index, change in enumerate(sorted(changes)):
        step = np.clip((time - change) / edge + 0.5, 0, 1)
        level += step if index % 2 == 0 else -step
    return high * level


# reference source

def test_reference_edges_and_high_times():
    rises, highs = [10e-9, 14.03e-9, 18.2e-9], [1.6e-9, 2.4e-9, 2.0e-9]
    times, values = pwl_points(reference(VDD, rises, highs))
    assert values.min() == 0 and values.max() == VDD
    time = np.arange(0, 22e-9, 0.1e-12)
    wave = np.interp(time, times, values)
    assert rising_edges(time, wave, VDD / 2) == pytest.approx([rise + EDGE / 2 for rise in rises], abs=0.02e-12)
    assert falling_edges(time, wave, VDD / 2) == pytest.approx(
        [rise + high + EDGE / 2 for rise, high in zip(rises, highs)], abs=0.02e-12)
    ten = rising_edges(time, wave, 0.1 * VDD)
    ninety = rising_edges(time, wave, 0.9 * VDD)
    assert ninety - ten == pytest.approx([0.8 * EDGE] * 3, abs=0.02e-12)


def test_reference_held_low():
    assert reference(VDD, [], []) == "vref ref_source 0 pwl(0.00000n 0)"


@pytest.mark.parametrize("rises, highs", [
    ([10e-9, 14e-9], [2e-9]),
    ([10e-9], [2e-9, 2e-9]),
    ([10e-9, 14e-9], [2e-9, 20e-12]),
    ([10e-9, 14e-9], [4e-9, 2e-9]),
    ([14e-9, 10e-9], [2e-9, 2e-9]),
])
def test_reference_refuses_garbled_pulses(rises, highs):
    with pytest.raises(ValueError):
        reference(VDD, rises, highs)


def test_with_reference_on_the_bench_deck():
    deck = DECK.read_text()
    line = reference(VDD, [10e-9], [2e-9])
    text = with_reference(deck, line, 36.0123e-9)
    assert line in text.splitlines()
    assert re.search(r"^\.param fclk=2g stop=36\.012n$", text, re.M)
    changed = [old for old, new in zip(deck.splitlines(), text.splitlines()) if old != new]
    assert len(text.splitlines()) == len(deck.splitlines())
    assert [old.split()[0] for old in changed] == [".param", "vref"]


@pytest.mark.parametrize("edit", [
    lambda deck: re.sub(r"^vref .*\n", "", deck, flags=re.M),
    lambda deck: re.sub(r"^(vref .*\n)", r"\1\1", deck, flags=re.M),
    lambda deck: deck.replace("stop=40n", "tstop=40n"),
    lambda deck: deck.replace(".param fclk=2g stop=40n", ".param fclk=2g stop=40n\n.param stop=10n"),
])
def test_with_reference_refuses_a_garbled_deck(edit):
    deck = edit(DECK.read_text())
    with pytest.raises(ValueError):
        with_reference(deck, reference(VDD, [10e-9], [2e-9]), 30e-9)


def test_with_max_step_on_the_bench_deck():
    deck = DECK.read_text()
    text = with_max_step(deck, RETRY_STEP)
    assert re.search(rf"^\.tran 1p {{stop}} 0 {RETRY_STEP}$", text, re.M)
    changed = [old for old, new in zip(deck.splitlines(), text.splitlines()) if old != new]
    assert [old.split()[0] for old in changed] == [".tran"]
    with pytest.raises(ValueError):
        with_max_step(deck.replace(".tran 1p {stop} 0 3p", ".tran 1p {stop}"), RETRY_STEP)


def test_simulate_retries_a_collapsed_step_only(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, corner, minutes, netlist):
        decks.append(deck)
        if len(decks) == 1:
            raise SimulationError(f"ngspice failed in {folder}: ['Timestep too small', 'simulation(s) aborted']")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "waves.txt").write_text(" ".join(["time"] + PROBES) + "\n" + "0 " * (len(PROBES) + 1) + "\n"
                                          + "1e-12 " * (len(PROBES) + 1) + "\n")

    monkeypatch.setattr(pfd_run, "run", run)
    runner = Runner(DECK.read_text(), "tt", tmp_path)
    runner.simulate("retry", [10e-9], [2e-9], 20e-9)
    assert len(decks) == 2
    assert decks[1] == with_max_step(decks[0], RETRY_STEP)

    def failing(deck, folder, corner, minutes, netlist):
        raise SimulationError(f"ngspice failed in {folder}: ['Error']")

    monkeypatch.setattr(pfd_run, "run", failing)
    with pytest.raises(SimulationError):
        runner.simulate("other", [10e-9], [2e-9], 20e-9)


def test_bench_repeats_the_phase_detection_of_the_top():
    deck = DECK.read_text()
    check_deck(deck)
    with pytest.raises(ValueError):
        check_deck(deck.replace("xrefdiv ref_b ref4", "xrefdiv ref ref4"))


class Stub(Runner):
    """Waveforms from the PWL that the runner writes, with fb a clean clock, instead of ngspice."""

    def __init__(self, folder, fb_first):
        super().__init__("", "tt", folder)
        self.fb_first = fb_first

    def simulate(self, name, rises, highs, stop):
        time = np.arange(0, stop, 1e-12)
        times, values = pwl_points(reference(self.vdd, rises, highs))
        waves = {probe: np.zeros_like(time) for probe in PROBES}
        waves["time"] = time
        waves["v(ref)"] = np.interp(time, times, values)
        fb_rises = np.arange(self.fb_first, stop, PERIOD)
        waves["v(fb)"] = toggles(time, np.concatenate([fb_rises, fb_rises + PERIOD / 2]), high=self.vdd)
        return waves


def test_cycles_place_ref_against_fb(tmp_path):
    runner = Stub(tmp_path, 10.013e-9)
    assert runner.vdd == VDD
    cycles, waves = runner.cycles("stub", 10.013e-9, [150e-12, -90e-12], [0.4, 0.6])
    assert [cycle["offset"] for cycle in cycles] == pytest.approx([150e-12, -90e-12], abs=0.05e-12)
    assert cycles[0]["fb"] == pytest.approx(10.013e-9 + 3 * PERIOD, abs=0.05e-12)
    falls = falling_edges(waves["time"], waves["v(ref)"], VDD / 2)
    highs = [falls[falls > cycle["ref"]][0] - cycle["ref"] for cycle in cycles]
    assert highs == pytest.approx([0.4 * PERIOD, 0.6 * PERIOD], abs=0.05e-12)


# cycle measurement

def pfd_waves(ref, fb, late_high):
    time = np.arange(ref - 1e-9, ref + 3e-9, 0.2e-12)
    fall = max(ref + 244e-12, fb + 251e-12) + 160e-12
    late_rise = ref + 700e-12 if late_high else np.inf
    return {
        "time": time,
        "v(ref)": pulse(time, ref, ref + 2e-9, rise_edge=50e-12),
        "v(fb)": pulse(time, fb, fb + 2e-9, rise_edge=110e-12),
        "v(ref_rx)": pulse(time, ref + 95e-12, ref + 2e-9),
        "v(fb_rx)": pulse(time, fb + 103e-12, fb + 2e-9),
        "v(up)": pulse(time, ref + 244e-12, fall, rise_edge=190e-12, fall_edge=84e-12),
        "v(dn)": pulse(time, fb + 251e-12, fall + 1e-12, rise_edge=190e-12, fall_edge=84e-12),
        "v(late)": pulse(time, late_rise, np.inf),
        "v(early)": pulse(time, ref + 700e-12, ref + 750e-12, high=0.05 * VDD),
        "v(xlockdet.ref_sample)": VDD - pulse(time, ref + 655e-12, np.inf),
        "v(xlockdet.fb_sample)": VDD - pulse(time, fb + 648e-12, np.inf),
        "v(xpfd.rst)": pulse(time, max(ref, fb) + 180e-12, max(ref, fb) + 640e-12),
    }


def test_measure_of_a_late_fb(tmp_path):
    ref, fb = 20e-9, 20.18e-9
    cycle = Runner("", "tt", tmp_path).measure(pfd_waves(ref, fb, True), fb)
    expected = {"ref": ref, "fb": fb, "offset": 180e-12, "ref_rise_time": 40e-12, "fb_rise_time": 88e-12,
                "ref_rx": ref + 95e-12, "fb_rx": fb + 103e-12, "up_rise": ref + 244e-12, "dn_rise": fb + 251e-12,
                "up_fall": fb + 411e-12, "dn_fall": fb + 412e-12, "up_rise_time": 152e-12, "up_fall_time": 67.2e-12,
                "dn_rise_time": 152e-12, "dn_fall_time": 67.2e-12, "late_sample": ref + 655e-12,
                "early_sample": fb + 648e-12, "reset_pulse": 460e-12}
    for name, value in expected.items():
        assert cycle[name] == pytest.approx(value, abs=0.05e-12), name
    assert cycle["late_set"] and not cycle["early_set"]
    assert cycle["late_peak"] == pytest.approx(1.0)
    assert cycle["early_peak"] == pytest.approx(0.05)


def test_measure_of_an_early_fb(tmp_path):
    ref, fb = 20e-9, 19.9e-9
    cycle = Runner("", "tt", tmp_path).measure(pfd_waves(ref, fb, False), fb)
    assert cycle["offset"] == pytest.approx(-100e-12, abs=0.05e-12)
    assert cycle["up_fall"] - cycle["up_rise"] == pytest.approx(160e-12, abs=0.05e-12)
    assert cycle["dn_fall"] - cycle["dn_rise"] == pytest.approx(254e-12, abs=0.05e-12)
    assert not cycle["late_set"]
    assert cycle["late_peak"] == pytest.approx(0.0)


def test_measure_needs_every_probe(tmp_path):
    waves = pfd_waves(20e-9, 20e-9, False)
    del waves["v(xlockdet.fb_sample)"]
    with pytest.raises(KeyError):
        Runner("", "tt", tmp_path).measure(waves, 20e-9)


# balance

def balance_cycle(offset, fb_slow=7e-12, late_peak=0.001, early_peak=0.001, at=40e-9):
    """A PFD whose fb path is fb_slow behind its ref path, so it balances at an offset of -fb_slow."""
    ref, fb = at, at + offset
    up_rise, dn_rise = ref + 244e-12, fb + 244e-12 + fb_slow
    fall = max(up_rise, dn_rise) + 160e-12
    return {"ref": ref, "fb": fb, "offset": offset, "ref_rise_time": 40e-12, "fb_rise_time": 88e-12,
            "ref_rx": ref + 95e-12, "fb_rx": fb + 103e-12, "up_rise": up_rise, "dn_rise": dn_rise,
            "up_fall": fall, "dn_fall": fall, "up_rise_time": 152e-12, "up_fall_time": 67e-12,
            "late_sample": ref + 655e-12, "early_sample": fb + 648e-12, "late_peak": late_peak,
            "early_peak": early_peak, "reset_pulse": 430e-12 + offset}


def test_balance_of_a_slow_fb_path():
    offsets = [-30e-12, -20e-12, -10e-12, 0.4e-12, 10e-12, 20e-12, 30e-12]
    figures, zero = balance([balance_cycle(offset) for offset in offsets], VDD)
    assert zero["offset"] == 0.4e-12
    expected = {"ref_rise_time_ps": 40, "fb_rise_time_ps": 88, "ref_to_rx_ps": 95, "fb_to_rx_ps": 103,
                "ref_to_up_ps": 244, "fb_to_dn_ps": 251, "static_offset_ps": -7, "up_width_ps": 167.4,
                "dn_width_ps": 160, "reset_pulse_ps": 430.4, "up_rise_time_ps": 152, "up_fall_time_ps": 67, "up_end_ps": 411.4,
                "dn_end_ps": 411, "ref_sample_ps": 655, "fb_sample_ps": 648, "lock_flag_peak_mv": 1.2}
    assert figures == pytest.approx(expected, abs=0.01)


def test_balance_of_a_slow_ref_path():
    figures, _ = balance([balance_cycle(offset, fb_slow=-12e-12) for offset in (-20e-12, 0.0, 20e-12)], VDD)
    assert figures["static_offset_ps"] == pytest.approx(12, abs=0.01)


@pytest.mark.parametrize("near, far", [(-2e-12, 3e-12), (2e-12, -3e-12)])
def test_balance_takes_the_cycle_nearest_zero(near, far):
    offsets = [-30e-12, far, near, 30e-12]
    figures, zero = balance([balance_cycle(offset) for offset in offsets], VDD)
    assert zero["offset"] == near
    assert figures["up_width_ps"] == pytest.approx(167 + near * 1e12, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_flag_peak_is_the_largest_of_both_flags(order):
    cycles = [balance_cycle(-20e-12), balance_cycle(0.0, late_peak=0.004), balance_cycle(20e-12, early_peak=0.0025)]
    figures, _ = balance(cycles[::order], VDD)
    assert figures["lock_flag_peak_mv"] == pytest.approx(4.8)
    cycles = [balance_cycle(-20e-12), balance_cycle(0.0, early_peak=0.004), balance_cycle(20e-12, late_peak=0.0025)]
    figures, _ = balance(cycles[::order], VDD)
    assert figures["lock_flag_peak_mv"] == pytest.approx(4.8)


@pytest.mark.parametrize("index, name", [(0, "dn_fall"), (1, "up_rise"), (1, "late_sample"), (1, "fb_rx"),
                                         (2, "offset"), (1, "reset_pulse")])
def test_balance_refuses_a_missing_edge(index, name):
    cycles = [balance_cycle(offset) for offset in (-20e-12, 0.0, 20e-12)]
    cycles[index][name] = np.nan
    with pytest.raises(WaveformError):
        balance(cycles, VDD)


def test_balance_needs_two_offsets():
    with pytest.raises(WaveformError):
        balance([balance_cycle(0.0)], VDD)
    with pytest.raises(WaveformError):
        balance([balance_cycle(10e-12), balance_cycle(10e-12)], VDD)
    cycle = balance_cycle(0.0)
    del cycle["up_fall"]
    with pytest.raises(KeyError):
        balance([balance_cycle(-10e-12), cycle], VDD)


# lock flags

def flag_cycle(offset, late=False, early=False, late_peak=0.002, early_peak=0.002):
    ref, fb = 40e-9, 40e-9 + offset
    fall = max(ref, fb) + 405e-12
    return {"offset": offset, "late_set": late, "early_set": early, "late_peak": late_peak,
            "early_peak": early_peak, "up_fall": fall, "dn_fall": fall + 2e-12,
            "late_sample": ref + 655e-12, "early_sample": fb + 668e-12}


def flag_cycles():
    """Late sets from 239 ps of fb lag and early from 245 ps of fb lead, each flag set on the far side too."""
    late = [flag_cycle(value * 1e-12, late=value >= 239, early=True, early_peak=1.0)
            for value in (10, 100, 200, 230, 236, 239, 242, 260, 400)]
    early = [flag_cycle(-value * 1e-12, early=value >= 245, late=True, late_peak=1.0)
             for value in (10, 100, 200, 233, 242, 245, 248, 300, 400)]
    return late + early


@pytest.mark.parametrize("order", [1, -1])
def test_flag_search_late(order):
    found = flag_search(flag_cycles()[::order], "late", 1)
    assert found["threshold"] == pytest.approx(239e-12)
    assert found["clear"] == pytest.approx(236e-12)
    assert found["setup"] == pytest.approx(655e-12 - 236e-12 - 405e-12)
    assert found["monotonic"]


@pytest.mark.parametrize("order", [1, -1])
def test_flag_search_early(order):
    found = flag_search(flag_cycles()[::order], "early", -1)
    assert found["threshold"] == pytest.approx(245e-12)
    assert found["clear"] == pytest.approx(242e-12)
    assert found["setup"] == pytest.approx(668e-12 - 242e-12 - 407e-12)
    assert found["monotonic"]


def test_flag_search_skips_a_glitching_clear():
    cycles = flag_cycles()
    cycles[4]["late_peak"] = CLEAN + 0.01
    found = flag_search(cycles, "late", 1)
    assert found["threshold"] == pytest.approx(239e-12)
    assert found["clear"] == pytest.approx(230e-12)
    assert found["setup"] == pytest.approx(20e-12)


def test_flag_search_reports_a_gap_in_the_set_flags():
    cycles = flag_cycles()
    cycles[6]["late_set"] = False
    found = flag_search(cycles, "late", 1)
    assert found["threshold"] == pytest.approx(239e-12)
    assert found["clear"] == pytest.approx(236e-12)
    assert not found["monotonic"]


def test_flag_search_with_a_flag_that_never_sets():
    cycles = [flag_cycle(value * 1e-12) for value in (-100, 50, 150, 400, 300)]
    found = flag_search(cycles, "late", 1)
    assert np.isnan(found["threshold"])
    assert found["clear"] == pytest.approx(400e-12)
    assert found["monotonic"]


def test_flag_search_refuses_garbled_cycles():
    with pytest.raises(WaveformError):
        flag_search([flag_cycle(value * 1e-12) for value in (-100, -50, 0)], "late", 1)
    cycles = flag_cycles()
    cycles[2]["offset"] = np.nan
    with pytest.raises(WaveformError):
        flag_search(cycles, "late", 1)
    cycles = flag_cycles()
    cycles[4]["late_sample"] = np.nan
    with pytest.raises(WaveformError):
        flag_search(cycles, "late", 1)
    cycles = flag_cycles()
    del cycles[0]["late_set"]
    with pytest.raises(KeyError):
        flag_search(cycles, "late", 1)


def test_fine_scan_one_coarse_step_under_the_threshold():
    found = {"threshold": 250.6e-12, "clear": 220.3e-12}
    assert fine_scan(found) == pytest.approx(np.arange(220.6e-12, 250.7e-12, FINE_STEP))


def test_fine_scan_reaches_past_a_glitching_coarse_cycle():
    found = {"threshold": 250.6e-12, "clear": 190.6e-12}
    scan = fine_scan(found)
    assert scan[0] == pytest.approx(190.6e-12)
    assert scan[-1] == pytest.approx(250.6e-12)
    assert np.diff(scan) == pytest.approx(FINE_STEP)
    assert fine_scan({"threshold": 250.6e-12, "clear": 100.4e-12})[0] == pytest.approx(190.6e-12)


def test_fine_scan_of_a_flag_that_never_sets():
    scan = fine_scan({"threshold": np.nan, "clear": COARSE[-1]})
    assert scan[0] == pytest.approx(COARSE[-1] - 30e-12)
    assert scan[-1] == pytest.approx(COARSE[-1])
    assert fine_scan({"threshold": np.nan, "clear": np.nan})[0] == pytest.approx(COARSE[-1] - 30e-12)


# ref4 timing

def duty_waves(change_delays):
    """ref and clk_fb rise together every 4 ns from one cycle early, and ref4 changes the given delay
    after every second ref edge."""
    ref_edges = 5e-9 + PERIOD * np.arange(2 * DUTY_CYCLES)
    time = np.arange(0, ref_edges[-1] + 2 * PERIOD, 1e-12)
    clock_rises = ref_edges[0] + PERIOD * np.arange(-1, 2 * DUTY_CYCLES + 1)
    clock = toggles(time, np.concatenate([clock_rises, clock_rises + PERIOD / 2]))
    changes = [edge + delay for edge, delay in zip(ref_edges[::2], change_delays)]
    waves = {"time": time, "v(clk_fb_d)": clock, "v(ref4_d)": toggles(time, changes)}
    return waves, [{"ref": edge} for edge in ref_edges]


def test_ref4_timing_of_a_rising_edge_divider():
    waves, cycles = duty_waves([0.25e-9] * 4 + [0.35e-9] * 4)
    figures = ref4_timing(waves, cycles, VDD / 2)
    assert figures == pytest.approx({"ref4_setup_ns_40": 1.75, "ref4_hold_ns_40": 2.25,
                                     "ref4_setup_ns_60": 1.65, "ref4_hold_ns_60": 2.35}, abs=1e-4)


def test_ref4_timing_of_a_falling_edge_divider():
    waves, cycles = duty_waves([0.4 * PERIOD + 0.2e-9] * 4 + [0.6 * PERIOD + 0.2e-9] * 4)
    figures = ref4_timing(waves, cycles, VDD / 2)
    assert figures == pytest.approx({"ref4_setup_ns_40": 0.2, "ref4_hold_ns_40": 3.8,
                                     "ref4_setup_ns_60": 3.4, "ref4_hold_ns_60": 0.6}, abs=1e-4)


@pytest.mark.parametrize("delays, expected", [
    ([0.25e-9, 0.4e-9, 0.1e-9, 0.25e-9] + [0.3e-9] * 4, (1.6, 2.1, 1.7, 2.3)),
    ([0.25e-9, 0.1e-9, 0.4e-9, 0.25e-9] + [0.3e-9] * 4, (1.6, 2.1, 1.7, 2.3)),
    ([0.3e-9] * 4 + [0.25e-9, 0.4e-9, 0.1e-9, 0.25e-9], (1.7, 2.3, 1.6, 2.1)),
    ([0.3e-9] * 4 + [0.25e-9, 0.1e-9, 0.4e-9, 0.25e-9], (1.7, 2.3, 1.6, 2.1)),
])
def test_ref4_timing_takes_the_worst_change_of_each_duty(delays, expected):
    waves, cycles = duty_waves(delays)
    figures = ref4_timing(waves, cycles, VDD / 2)
    names = ["ref4_setup_ns_40", "ref4_hold_ns_40", "ref4_setup_ns_60", "ref4_hold_ns_60"]
    assert [figures[name] for name in names] == pytest.approx(expected, abs=1e-4)


def test_ref4_timing_refuses_missing_edges():
    waves, cycles = duty_waves([0.25e-9] * 8)
    with pytest.raises(WaveformError):
        ref4_timing(dict(waves, **{"v(ref4_d)": np.zeros_like(waves["time"])}), cycles, VDD / 2)
    with pytest.raises(WaveformError):
        ref4_timing(dict(waves, **{"v(clk_fb_d)": np.full_like(waves["time"], VDD)}), cycles, VDD / 2)
    with pytest.raises(WaveformError):
        ref4_timing(waves, cycles[:-1], VDD / 2)
    del waves["v(clk_fb_d)"]
    with pytest.raises(KeyError):
        ref4_timing(waves, cycles, VDD / 2)


# Figures that the bench's rows hold
def row_figures(late_margin=230.0, early_margin=180.0, late_flag=250.0, early_flag=205.0,
                setups=(1.75, 1.65), holds=(2.2, 2.3)):
    return {"late_margin_ps": late_margin, "early_margin_ps": early_margin,
            "late_flag_ps": late_flag, "early_flag_ps": early_flag,
            "ref4_setup_ns_40": setups[0], "ref4_setup_ns_60": setups[1],
            "ref4_hold_ns_40": holds[0], "ref4_hold_ns_60": holds[1]}


def test_worst_takes_the_smaller_margin_and_the_larger_flag():
    assert pfd_run.worst(row_figures()) == {"margin_ps": 180.0, "flag_ps": 250.0, "ref4_margin_ns": 1.65}
    swapped = row_figures(late_margin=180.0, early_margin=230.0, late_flag=205.0, early_flag=250.0,
                          setups=(1.65, 1.75))
    assert pfd_run.worst(swapped) == {"margin_ps": 180.0, "flag_ps": 250.0, "ref4_margin_ns": 1.65}


def test_worst_ref4_margin_may_be_a_hold():
    assert pfd_run.worst(row_figures(holds=(1.2, 2.3)))["ref4_margin_ns"] == 1.2
    assert pfd_run.worst(row_figures(holds=(2.3, 1.1)))["ref4_margin_ns"] == 1.1


@pytest.mark.parametrize("name", ["late_margin_ps", "early_flag_ps", "ref4_hold_ns_60"])
def test_worst_refuses_a_missing_or_unmeasured_figure(name):
    figures = row_figures()
    figures[name] = float("nan")
    with pytest.raises(WaveformError):
        pfd_run.worst(figures)
    del figures[name]
    with pytest.raises(WaveformError):
        pfd_run.worst(figures)


def test_top_lines_reads_a_heading_of_the_top():
    from benches.spice import top_lines

    lines = top_lines("* phase detection")
    assert lines[0] == "xclkrx ref fb ref_rx fb_rx ref_b vdd vss clkrx"
    assert "xpfd ref_rx fb_rx up dn vdd vss pfd" in lines
    assert not any(line.startswith("xcp ") for line in lines)
    with pytest.raises(ValueError):
        top_lines("* no such heading")
