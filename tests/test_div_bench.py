import numpy as np
import pytest

from benches import crossings
from benches.div_run import DECK_FIGURES, by_mode, deck_figures, measure, timing, worst_vbc
from benches.measure import WaveformError

STEP = 0.5e-12


def square(time, period, delay, duty=0.5, edge=20e-12):
    """A differential clock of +-0.2 V with linear edges, rising through zero at delay."""
    phase = np.mod(time - delay + edge / 2, period)
    high = duty * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return 0.4 * (rising - falling) - 0.2


def pair(period, lag, duty_i=0.5, duty_q=0.5, stop=12.5e-9):
    time = np.arange(0, stop, STEP)
    return time, square(time, period, 0.3e-9, duty_i), square(time, period, 0.3e-9 + lag, duty_q)


# timing

def test_quarter_period_lag_at_2ghz():
    time, i, q = pair(500e-12, 125e-12)
    found = timing(time, i, q, 8e-9, 12e-9)
    assert found["freq_ghz"] == pytest.approx(2.0, abs=1e-4)
    assert found["spacing_deg"] == pytest.approx(90.0, abs=0.05)
    assert found["duty_i_pct"] == pytest.approx(50.0, abs=0.05)


def test_spacing_at_4ghz_off_quarter():
    time, i, q = pair(250e-12, 60e-12)
    found = timing(time, i, q, 8e-9, 12e-9)
    assert found["freq_ghz"] == pytest.approx(4.0, abs=1e-4)
    assert found["spacing_deg"] == pytest.approx(86.4, abs=0.05)


def test_leading_q_reads_270():
    time, i, q = pair(500e-12, -125e-12)
    assert timing(time, i, q, 8e-9, 12e-9)["spacing_deg"] == pytest.approx(270.0, abs=0.05)


def test_swapped_i_and_q():
    time, i, q = pair(500e-12, 110e-12)
    assert timing(time, i, q, 8e-9, 12e-9)["spacing_deg"] == pytest.approx(79.2, abs=0.05)
    assert timing(time, q, i, 8e-9, 12e-9)["spacing_deg"] == pytest.approx(280.8, abs=0.05)


def test_inverted_q_reads_half_a_period_later():
    time, i, q = pair(500e-12, 125e-12)
    assert timing(time, i, -q, 8e-9, 12e-9)["spacing_deg"] == pytest.approx(270.0, abs=0.1)


def test_duty_cycles_each_side():
    time, i, q = pair(500e-12, 125e-12, duty_i=0.46, duty_q=0.53)
    found = timing(time, i, q, 8e-9, 12e-9)
    assert found["duty_i_pct"] == pytest.approx(46.0, abs=0.05)
    assert found["duty_q_pct"] == pytest.approx(53.0, abs=0.05)


def test_flat_q_fails():
    time, i, _ = pair(500e-12, 125e-12)
    with pytest.raises(WaveformError):
        timing(time, i, np.full_like(time, 0.1), 8e-9, 12e-9)


def test_window_outside_the_run_fails():
    time, i, q = pair(500e-12, 125e-12, stop=10e-9)
    with pytest.raises(WaveformError):
        timing(time, i, q, 8e-9, 12e-9)


def test_window_with_too_few_edges_fails():
    time, i, q = pair(500e-12, 125e-12)
    with pytest.raises(WaveformError):
        timing(time, i, q, 8e-9, 8.9e-9)


def test_garbled_waveform_fails():
    time, i, q = pair(500e-12, 125e-12)
    q[5000] = np.nan
    with pytest.raises(WaveformError):
        timing(time, i, q, 8e-9, 12e-9)
    with pytest.raises(WaveformError):
        timing(time[::-1], i, q, 8e-9, 12e-9)
    with pytest.raises(WaveformError):
        timing(time, i, q[:-1], 8e-9, 12e-9)


# figures from the log

LOG = """freq4_ghz = nothing here
vbc_div4_qm_dp      =  2.614002e-01 at=  4.290700e-09
vbc_div2_qs_ch      =  -1.2e-01 at=  1.0e-09
swing_i4 = 2.5905400000e-01
"""


def test_deck_figures_reads_meas_and_print_lines():
    found = deck_figures(LOG, ["vbc_div4_qm_dp", "swing_i4"])
    assert found["vbc_div4_qm_dp"] == pytest.approx(0.2614002)
    assert found["vbc_div2_qs_ch"] == pytest.approx(-0.12)
    assert found["swing_i4"] == pytest.approx(0.259054)


def test_deck_figures_missing_or_garbled_fails():
    with pytest.raises(WaveformError):
        deck_figures(LOG, ["swing_q4"])
    with pytest.raises(WaveformError):
        deck_figures(LOG, ["freq4_ghz"])
    with pytest.raises(WaveformError):
        deck_figures("", ["swing_i4"])


@pytest.mark.parametrize("first, second", [(0.21, 0.28), (0.28, 0.21)])
def test_worst_vbc_in_both_orders(first, second):
    figures = {"vbc_div4_qm_dp": first, "swing_i4": 0.5, "vbc_ls_q_n": second}
    device, value = worst_vbc(figures)
    assert value == 0.28
    assert device == ("ls_q_n" if second > first else "div4_qm_dp")


def test_worst_vbc_needs_a_figure():
    with pytest.raises(WaveformError):
        worst_vbc({"swing_i4": 0.25})
    with pytest.raises(WaveformError):
        worst_vbc({"vbc_div4_qm_dp": float("nan")})


# the whole measurement from a log and a wrdata file

def write_waves(path, time, columns):
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")


def full_log():
    values = dict.fromkeys(DECK_FIGURES, 1.0)
    values.update(swing_i2=0.26, power_div2_mw=5.4)
    lines = [f"{name} = {value:.6e}" for name, value in values.items()]
    return "\n".join(lines + ["vbc_div2_qm_dp = 2.0e-01 at= 1e-9", "vbc_div2_qm_dn = 1.0e-01 at= 1e-9"]) + "\n"


def test_measure_reads_both_rates(tmp_path):
    time, i4, q4 = pair(250e-12, 62.5e-12)
    _, i2, q2 = pair(500e-12, 119e-12)
    write_waves(tmp_path / "div_wave.txt", time, {"i4": i4, "q4": q4, "i2": i2, "q2": q2})
    figures, device = measure(full_log(), tmp_path / "div_wave.txt")
    assert figures["iq4_spacing_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures["iq2_spacing_deg"] == pytest.approx(85.68, abs=0.05)
    assert figures["freq2_ghz"] == pytest.approx(2.0, abs=1e-4)
    assert figures["swing_i2_mv"] == pytest.approx(260.0)
    assert figures["power_div2_mw"] == pytest.approx(5.4)
    assert (device, figures["vbc_worst_v"]) == ("div2_qm_dp", 0.2)


def test_measure_without_waves_fails(tmp_path):
    with pytest.raises(WaveformError):
        measure(full_log(), tmp_path / "div_wave.txt")


def test_measure_with_a_missing_column_fails(tmp_path):
    time, i4, q4 = pair(250e-12, 62.5e-12)
    write_waves(tmp_path / "div_wave.txt", time, {"i4": i4, "q4": q4, "i2": i4})
    with pytest.raises(WaveformError):
        measure(full_log(), tmp_path / "div_wave.txt")


# 4G and 2G runs

def mode_figures(shift, vbc):
    return {"freq4_ghz": 4.0, "iq4_spacing_deg": 89.0 + shift, "duty_i4_pct": 50.0, "swing_i4_mv": 250.0,
            "freq2_ghz": 2.0, "iq2_spacing_deg": 91.0 + shift, "duty_q2_pct": 49.0 + shift, "cm_q2_v": 1.5,
            "power_div4_mw": 9.0 + shift, "power_div2_mw": 5.0 + shift, "vbc_worst_v": vbc, "cpu_s": 20.0 + shift}


@pytest.mark.parametrize("vbc_four, vbc_two", [(0.21, 0.27), (0.27, 0.21)])
def test_by_mode_takes_each_rate_from_its_own_mode(vbc_four, vbc_two):
    figures = by_mode(mode_figures(0.0, vbc_four), mode_figures(0.5, vbc_two))
    assert figures["iq4_spacing_deg"] == 89.0
    assert figures["iq2_spacing_deg"] == 91.5
    assert figures["duty_q2_pct"] == 49.5
    assert figures["power_div2_mw"] == 5.0
    assert figures["vbc_worst_v"] == 0.27
    assert figures["cpu_s"] == 40.5


def test_by_mode_needs_both_spacings():
    two = mode_figures(0.0, 0.2)
    del two["iq2_spacing_deg"]
    with pytest.raises(WaveformError):
        by_mode(mode_figures(0.0, 0.2), two)


# crossing aims and headers

def test_judge_bounds_and_missing_figures():
    crossing = crossings.CROSSINGS["slow_cold"]
    rows = {row[0]: row for row in crossings.judge("div", {"iq4_spacing_deg": 86.9, "iq2_spacing_deg": 93.0,
                                                          "duty_i4_pct": float("nan"), "vbc_worst_v": 0.31,
                                                          "freq4_ghz": 4.0}, crossing)}
    assert rows["iq4_spacing_deg"][3] is False
    assert rows["iq2_spacing_deg"][3] is True
    assert rows["duty_i4_pct"][3] is False
    assert rows["duty_q4_pct"][3] is False
    assert rows["vbc_worst_v"][3] is False
    assert rows["freq4_ghz"][3] is True
    assert rows["iq4_spacing_deg"][2] == "87 to 93"


def test_judge_bounds_that_follow_vdd():
    low = {row[0]: row for row in crossings.judge("ls", {"out_max": 1.05, "out_min": 0.11}, crossings.CROSSINGS["fast_hot"])}
    high = {row[0]: row for row in crossings.judge("ls", {"out_max": 1.05, "out_min": 0.11}, crossings.CROSSINGS["ff_wcs"])}
    assert low["out_max"][3] and low["out_min"][3]
    assert not high["out_max"][3] and high["out_min"][3]


def test_header_of_a_crossing():
    text = crossings.header("ss_bcs")
    assert "cornerMOSlv.lib mos_ss" in text and "cornerHBT.lib hbt_wcs" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert ".temp 25" in text and ".param vdd=1.2" in text and ".param vcc=2.5" in text
    cold = crossings.header("slow_cold")
    assert ".temp -40" in cold and ".param vcc=2.375" in cold and "res_wcs" in cold


def test_with_bias_sets_the_current_once():
    deck = "title\n.param ib={vcc < 2.45 ? 67u : 100u}\n.param ibx=3u\n"
    assert ".param ib=103.50u\n.param ibx=3u" in crossings.with_bias(deck, "ib", 103.5e-6)
    with pytest.raises(ValueError):
        crossings.with_bias(deck, "ibias_dc", 1e-4)


def test_figures_of_needs_every_named_number():
    assert crossings.figures_of("a = 1.5\nb = 2e-3 at= 1\n", ["a", "b"]) == {"a": 1.5, "b": 0.002}
    with pytest.raises(WaveformError):
        crossings.figures_of("a = 1.5\n", ["a", "b"])
    with pytest.raises(WaveformError):
        crossings.figures_of("a = garbled\n", ["a"])
