import numpy as np
import pytest

from benches import pump_fit
from benches.delays import (CHAIN_DECK, DelayError, check_chain_deck, chain_delays, fit_filter, flag_cycles,
                            flag_threshold, flag_thresholds, charge_centroid, phase_detection, read_impedance,
                            ref4_lead, stopped_at_edge)
from benches.measure import WaveformError

VDD = 1.2
STEP = 0.25e-12


def square(time, frequency, start, rising=True):
    """A smooth square wave from 0 to VDD whose rising (or falling) edges sit at start + k/frequency."""
    sign = 1 if rising else -1
    return VDD / 2 * (1 + sign * np.tanh(12 * np.sin(2 * np.pi * frequency * (time - start))))


def chain_waves(div4g=15e-12, div2g=22e-12, ls=145e-12, tspc=281e-12, clkrx=94e-12, osc_hz=8.0e9, fb_slot=3):
    time = np.arange(0, 7e-9, STEP)
    i4_at = div4g
    i2_at = i4_at + div2g
    clk_at = i2_at + ls
    fb_at = clk_at + fb_slot / 2e9 + tspc
    return {
        "time": time,
        "v(osc_p)": 1.54 + 0.31 * np.sin(2 * np.pi * osc_hz * time), "v(osc_n)": 1.54 - 0.31 * np.sin(2 * np.pi * osc_hz * time),
        "v(i4_p)": 2.2 + 0.2 * np.sin(2 * np.pi * osc_hz / 2 * (time - i4_at)),
        "v(i4_n)": 2.2 - 0.2 * np.sin(2 * np.pi * osc_hz / 2 * (time - i4_at)),
        "v(i2_p)": 2.2 + 0.2 * np.sin(2 * np.pi * osc_hz / 4 * (time - i2_at)),
        "v(i2_n)": 2.2 - 0.2 * np.sin(2 * np.pi * osc_hz / 4 * (time - i2_at)),
        "v(clk_2g)": square(time, osc_hz / 4, clk_at, rising=False),
        "v(fb)": square(time, osc_hz / 32, fb_at),
        "v(fb_rx)": square(time, osc_hz / 32, fb_at + clkrx),
    }


# feedback chain

def test_chain_stages_are_found():
    stages, total = chain_delays(chain_waves(), VDD)
    expected = {"div4g": 15e-12, "div2g": 22e-12, "ls": 145e-12, "tspc": 281e-12, "clkrx": 94e-12}
    for name, value in expected.items():
        assert stages[name] == pytest.approx(value, abs=0.5e-12), name
    assert total == pytest.approx(sum(expected.values()), abs=1e-12)


def test_chain_follows_each_stage():
    slow_tspc, _ = chain_delays(chain_waves(tspc=420e-12), VDD)
    slow_ls, _ = chain_delays(chain_waves(ls=230e-12), VDD)
    assert slow_tspc["tspc"] == pytest.approx(420e-12, abs=0.5e-12)
    assert slow_ls["ls"] == pytest.approx(230e-12, abs=0.5e-12)


def test_chain_takes_the_falling_clock_edge():
    # clk_2g rises 31 ps before fb here; the TSPC delay is from the fall 250 ps earlier
    stages, _ = chain_delays(chain_waves(tspc=281e-12), VDD)
    assert stages["tspc"] > 250e-12


def test_chain_at_the_wrong_rate_fails():
    with pytest.raises(WaveformError):
        chain_delays(chain_waves(osc_hz=7.0e9), VDD)


def test_chain_without_fb_fails():
    waves = chain_waves()
    waves["v(fb_rx)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        chain_delays(waves, VDD)


def test_chain_deck_repeats_the_top():
    check_chain_deck(CHAIN_DECK.read_text())
    changed = CHAIN_DECK.read_text().replace("xls i2_p i2_n clk_2g ib_ls vcc vdd vss ls", "xls i2_p i2_n clk_2g ib_ls vcc vdd vss ls2")
    with pytest.raises(DelayError):
        check_chain_deck(changed)


# pump timing

def bump(time, centre, width, charge):
    return charge / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - centre) / width) ** 2)


def kick(time, centre):
    """A kick with no net charge."""
    return 1e-3 * np.sin(2 * np.pi * (time - centre) / 20e-12) * (abs(time - centre) < 10e-12)


def nudged_cycles(centroid=330e-12, shift=0.0):
    """Pump current of two cycles 4 ns apart, fb_rx at 1 ns and 5 ns; the first adds 15 fC."""
    time = np.arange(0, 8e-9, 0.5e-12)
    locked = lambda edge: -bump(time, edge + 300e-12, 60e-12, 69e-15) + bump(time, edge + 310e-12, 60e-12, 69e-15)
    current = locked(1e-9) + locked(5e-9) + kick(time, 5e-9 + 200e-12)
    current += bump(time, 1e-9 + centroid, 50e-12, 15e-15) + kick(time, 1e-9 + 200e-12 + shift)
    return time, current


def test_centroid_of_the_added_charge():
    time, current = nudged_cycles(330e-12)
    centroid, charge = charge_centroid(time, current, 1e-9, 5e-9)
    assert centroid == pytest.approx(330e-12, abs=0.5e-12)
    assert charge == pytest.approx(15e-15, rel=1e-3)
    later, _ = charge_centroid(*nudged_cycles(660e-12), 1e-9, 5e-9)
    assert later == pytest.approx(660e-12, abs=0.5e-12)


def test_centroid_ignores_a_moved_kick():
    time, current = nudged_cycles(330e-12, shift=15e-12)
    centroid, _ = charge_centroid(time, current, 1e-9, 5e-9)
    assert centroid == pytest.approx(330e-12, abs=0.5e-12)


def test_centroid_swapped_cycles_keep_their_time():
    time, current = nudged_cycles(330e-12)
    centroid, charge = charge_centroid(time, current, 5e-9, 1e-9)
    assert centroid == pytest.approx(330e-12, abs=0.5e-12)
    assert charge == pytest.approx(-15e-15, rel=1e-3)


def test_centroid_without_added_charge_fails():
    time = np.arange(0, 8e-9, 0.5e-12)
    current = kick(time, 1.2e-9) + kick(time, 5.21e-9)
    with pytest.raises(WaveformError):
        charge_centroid(time, current, 1e-9, 5e-9)


def test_centroid_past_the_run_fails():
    time, current = nudged_cycles()
    with pytest.raises(WaveformError):
        charge_centroid(time, current, 1e-9, 7e-9)


# ref4 and the flags

def test_ref4_least_lead_in_either_order():
    time = np.arange(0, 40e-9, 2e-12)
    clk_fb = square(time, 250e6, 2.0e-9, rising=False)
    for first, second in ((0.30e-9, 0.45e-9), (0.45e-9, 0.30e-9)):
        # changes at 0.3 or 0.45 ns ahead of the falls at 2 + 4k ns
        ref4 = np.where(time < 10e-9 - first, 0.0, VDD)
        ref4 = np.where(time < 18e-9 - second, ref4, 0.0)
        lead = ref4_lead(time, ref4, clk_fb, 1e-9, 30e-9, VDD / 2)
        assert lead == pytest.approx(0.30e-9, abs=3e-12)


def test_ref4_without_change_fails():
    time = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(WaveformError):
        ref4_lead(time, np.zeros_like(time), square(time, 250e6, 2e-9, rising=False), 1e-9, 19e-9, VDD / 2)


def test_flag_threshold_midpoint_in_any_order():
    offsets = np.arange(170e-12, 331e-12, 20e-12)
    flagged = offsets > 245e-12
    assert flag_threshold(offsets, flagged, "late") == pytest.approx(240e-12)
    order = np.random.default_rng(7).permutation(offsets.size)
    assert flag_threshold(offsets[order], flagged[order], "late") == pytest.approx(240e-12)
    assert flag_threshold(offsets, offsets > 205e-12, "early") == pytest.approx(200e-12)


@pytest.mark.parametrize("flagged", [[False] * 5, [True] * 5, [False, True, False, True, True]])
def test_flag_scan_without_a_clean_edge_fails(flagged):
    with pytest.raises(WaveformError):
        flag_threshold([170e-12, 190e-12, 210e-12, 230e-12, 250e-12], flagged, "late")


def test_flag_threshold_within_the_widest_gap():
    offsets = [249e-12, 255.5e-12, 262e-12, 275e-12, 300e-12]
    flagged = [False, True, True, True, True]
    assert flag_threshold(offsets, flagged, "late", widest=8e-12) == pytest.approx(252.25e-12)
    with pytest.raises(WaveformError):
        flag_threshold(offsets, [False, False, False, True, True], "late", widest=8e-12)


def flag_waves(offsets, late_from=250e-12, early_from=260e-12, period=4e-9, first=2e-9):
    """ref and fb of cycles at the given offsets (fb less ref) and the flags of a detector that sets
    late above late_from and early above early_from, high from 1 ns after the later edge."""
    time = np.arange(0, first + period * len(offsets), 1e-12)
    waves = {name: np.zeros_like(time) for name in ("v(ref)", "v(fb)", "v(late)", "v(early)")}
    for index, offset in enumerate(offsets):
        fb = first + index * period
        ref = fb - offset
        waves["v(ref)"] += VDD * ((time > ref) & (time < ref + period / 2))
        waves["v(fb)"] += VDD * ((time > fb) & (time < fb + period / 2))
        later = max(ref, fb)
        window = (time > later + 1e-9) & (time < later + 2.5e-9)
        waves["v(late)"] += VDD * window * (offset > late_from)
        waves["v(early)"] += VDD * window * (-offset > early_from)
    waves["time"] = time
    return waves, first + period * np.arange(len(offsets))


def test_flag_cycles_and_thresholds_each_side():
    offsets = [250e-12, -250e-12, 300e-12, -300e-12, 275e-12, -275e-12, 262.5e-12, -262.5e-12, 256.25e-12,
               -256.25e-12]
    waves, fb_times = flag_waves(offsets)
    cycles = flag_cycles(waves, fb_times, VDD)
    assert [cycle["offset"] for cycle in cycles] == pytest.approx(offsets, abs=1.5e-12)
    assert [cycle["late_set"] for cycle in cycles] == [False, False, True, False, True, False, True, False, True,
                                                       False]
    assert [cycle["early_set"] for cycle in cycles] == [False, False, False, True, False, True, False, True, False,
                                                        False]
    late, early = flag_thresholds(cycles)
    assert late == pytest.approx((250e-12 + 256.25e-12) / 2, abs=1.5e-12)
    assert early == pytest.approx((256.25e-12 + 262.5e-12) / 2, abs=1.5e-12)
    # the two detectors swapped
    waves, fb_times = flag_waves(offsets, late_from=260e-12, early_from=250e-12)
    late, early = flag_thresholds(flag_cycles(waves, fb_times, VDD))
    assert late == pytest.approx((256.25e-12 + 262.5e-12) / 2, abs=1.5e-12)
    assert early == pytest.approx((250e-12 + 256.25e-12) / 2, abs=1.5e-12)


def test_flag_cycles_fail_on_a_missing_edge_or_a_short_run():
    waves, fb_times = flag_waves([250e-12, -250e-12])
    with pytest.raises(WaveformError):
        flag_cycles(waves, fb_times + 1e-9, VDD)
    short = {name: value[waves["time"] < fb_times[-1] + 1.5e-9] for name, value in waves.items()}
    with pytest.raises(WaveformError):
        flag_cycles(short, fb_times, VDD)


def test_chain_run_stops_at_the_edge():
    deck = stopped_at_edge(CHAIN_DECK.read_text(), VDD)
    assert "\nrun\n" in deck and deck.count("resume") == 2 and "stop when v(fb_rx) > 0.96" in deck
    with pytest.raises(DelayError):
        stopped_at_edge(deck.replace("\nrun\n", "\n"), VDD)


# filter

def filter_table(r=9.9e3, c1=10.1e-12, c2=0.85e-12, g=3e-9):
    frequency = np.logspace(4, 9, 51)
    s = 2j * np.pi * frequency
    admittance = g + 1e-5 + s * c2 + 1 / (r + 1 / (s * c1))
    return frequency, 1 / admittance


def test_filter_fit_recovers_the_elements():
    values = fit_filter(*filter_table())
    assert values["r_ohm"] == pytest.approx(9.9e3, rel=1e-3)
    assert values["c1_f"] == pytest.approx(10.1e-12, rel=1e-3)
    assert values["c2_f"] == pytest.approx(0.85e-12, rel=1e-3)


def test_filter_fit_sees_each_element():
    assert fit_filter(*filter_table(c2=1.7e-12))["c2_f"] == pytest.approx(1.7e-12, rel=1e-3)
    assert fit_filter(*filter_table(r=4.95e3))["r_ohm"] == pytest.approx(4.95e3, rel=1e-3)


def test_filter_fit_rejects_another_network():
    frequency, impedance = filter_table()
    # a second pole at 3 MHz that the filter does not have
    impedance = impedance / (1 + 1j * frequency / 3e6)
    with pytest.raises(WaveformError):
        fit_filter(frequency, impedance)


def test_filter_fit_rejects_missing_values():
    frequency, impedance = filter_table()
    impedance[5] = np.nan
    with pytest.raises(WaveformError):
        fit_filter(frequency, impedance)


def test_impedance_file(tmp_path):
    frequency, impedance = filter_table()
    path = tmp_path / "impedance.txt"
    with pytest.raises(WaveformError):
        read_impedance(path)
    rows = "\n".join(f"{f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, impedance))
    path.write_text(" frequency vr(vctrl) vi(vctrl)\n" + rows + "\n")
    read_frequency, read_value = read_impedance(path)
    np.testing.assert_allclose(read_value, impedance, rtol=1e-9)
    path.write_text(" frequency vr(vctrl) vi(vctrl)\n" + rows + "\n1e9 nan-ish 3\n")
    with pytest.raises(WaveformError):
        read_impedance(path)
    path.write_text(" frequency vr(out)\n" + rows + "\n")
    with pytest.raises(WaveformError):
        read_impedance(path)


# the gains run as phase_detection reads it

def gains_run(centroid=280e-12, rx=100e-12, ref4_after=0.5e-9, late_from=250e-12, early_from=260e-12):
    """A LockRun of ideal edges: each cycle's pump current is a bump centroid after fb_rx carrying
    500 uA times the offset, ref4 toggles ref4_after every second ref edge and the flags follow
    flag_waves' detector."""
    period, first = 4e-9, 5e-9
    pattern = pump_fit.lock_pattern(long_pulses=False)
    flags = [250e-12, -250e-12, 300e-12, -300e-12, 275e-12, -275e-12, 262.5e-12, -262.5e-12, 256.25e-12,
             -256.25e-12]
    offsets = [0.0] * pump_fit.LOCK_WARM_UP + pattern + flags
    time = np.arange(0, first + period * len(offsets), 1e-12)
    waves = {name: np.zeros_like(time) for name in ("v(ref)", "v(fb)", "v(fb_rx)", "v(ref4_d)", "v(clk_fb_d)",
                                                     "v(late)", "v(early)", "i(vmeas)")}
    level = 0.0
    for index, offset in enumerate(offsets):
        fb = first + index * period
        ref = fb - offset
        waves["v(ref)"] += VDD * ((time > ref) & (time < ref + period / 2))
        waves["v(fb)"] += VDD * ((time > fb) & (time < fb + period / 2))
        waves["v(fb_rx)"] += VDD * ((time > fb + rx) & (time < fb + rx + period / 2))
        waves["v(clk_fb_d)"] += VDD * ((time > fb) & (time < fb + period / 2))
        waves["i(vmeas)"] += bump(time, fb + rx + centroid, 40e-12, 500e-6 * offset)
        if index % 2 == 0:
            level = VDD - level
        waves["v(ref4_d)"] = np.where(time > ref + ref4_after, level, waves["v(ref4_d)"])
        later = max(ref, fb)
        window = (time > later + 1e-9) & (time < later + 2.5e-9)
        waves["v(late)"] += VDD * window * (offset > late_from)
        waves["v(early)"] += VDD * window * (-offset > early_from)
    waves["time"] = time
    fb_times = first + period * np.arange(len(offsets))
    warm, count = pump_fit.LOCK_WARM_UP, len(pattern)
    return pump_fit.LockRun(waves, VDD, fb_times[:warm], fb_times[warm:warm + count], fb_times[warm + count:],
                            pattern, 0.0, 500e-6, 500e-6)


def test_phase_detection_of_a_known_run():
    found = phase_detection(gains_run())
    assert found["pump_delay_s"] == pytest.approx(280e-12, abs=1e-12)
    assert found["nudge_charge_c"] == pytest.approx(500e-6 * 30e-12, rel=1e-3)
    assert found["nudge_s"] == pytest.approx(30e-12, abs=1e-12)
    # ref4 changes 0.5 ns after ref and clk_fb falls half a period after fb
    assert found["ref4_lead_s"] == pytest.approx(1.5e-9, abs=2e-12)
    assert found["flag_late_s"] == pytest.approx((250e-12 + 256.25e-12) / 2, abs=1.5e-12)
    assert found["flag_early_s"] == pytest.approx((256.25e-12 + 262.5e-12) / 2, abs=1.5e-12)
    later = phase_detection(gains_run(centroid=400e-12, ref4_after=0.8e-9, late_from=260e-12, early_from=250e-12))
    assert later["pump_delay_s"] == pytest.approx(400e-12, abs=1e-12)
    assert later["ref4_lead_s"] == pytest.approx(1.2e-9, abs=2e-12)
    assert later["flag_late_s"] > later["flag_early_s"]


def test_phase_detection_needs_its_flag_cycles():
    run = gains_run()
    with pytest.raises(DelayError):
        phase_detection(pump_fit.LockRun(run.waves, VDD, run.warm_up, run.pattern, np.array([]), run.offsets, 0.0,
                                         500e-6, 500e-6))
