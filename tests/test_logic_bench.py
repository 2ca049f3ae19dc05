"""Parsing of the logic bench's reset test and closed-loop runs."""

import pytest

from benches.logic_run import BenchError, parse_loop, parse_reset

RESET_CLEAN = """reset asserted at 0
RESET_DONE unknowns=0
"""

RESET_TWO = """UNKNOWN bank[2]
UNKNOWN gate[0]
RESET_DONE unknowns=2
"""

LOOP_GOOD = """case tt cold_middle PASS lock_us:10.2 band:8
case tt beyond_low_40mhz FAIL cal_fail_us:None (no cal_fail within 36 us)
case tt loss_in_locked PASS relock_us:1.3
failures = 1
"""


def test_reset_clean():
    assert parse_reset(RESET_CLEAN) == (0, [])


def test_reset_unknown_bits_are_counted():
    assert parse_reset(RESET_TWO) == (2, ["bank[2]", "gate[0]"])


@pytest.mark.parametrize("text", [
    "UNKNOWN bank 2\nRESET_DONE unknowns=1\n",
    "UNKNOWN bank[2]\nRESET_DONE unknowns=two\n",
    "RESET_DONE unknowns=0\nRESET_DONE unknowns=0\n",
])
def test_reset_garbled_line_fails(text):
    with pytest.raises(BenchError, match="garbled"):
        parse_reset(text)


def test_reset_without_done_fails():
    with pytest.raises(BenchError, match="without RESET_DONE"):
        parse_reset("UNKNOWN bank[2]\n")
    with pytest.raises(BenchError, match="without RESET_DONE"):
        parse_reset("")


def test_reset_count_must_match_listed_bits():
    with pytest.raises(BenchError, match="says 0 unknowns but 1"):
        parse_reset("UNKNOWN lock[0]\nRESET_DONE unknowns=0\n")


def test_loop_good_output():
    failures, cases = parse_loop(LOOP_GOOD, "tt", cases_expected=3)
    assert failures == 1
    assert [(name, verdict) for name, verdict, _ in cases] == [
        ("cold_middle", "PASS"), ("beyond_low_40mhz", "FAIL"), ("loss_in_locked", "PASS")]


@pytest.mark.parametrize("text, message", [
    (LOOP_GOOD.replace("failures = 1", "failures = one"), "garbled failures"),
    (LOOP_GOOD.replace("case tt cold_middle PASS", "case tt cold_middle"), "garbled case"),
    (LOOP_GOOD.replace("case tt loss", "case slow loss"), "garbled case"),
    (LOOP_GOOD.replace("failures = 1\n", ""), "without failures"),
    (LOOP_GOOD.replace("failures = 1", "failures = 0"), "1 case lines fail"),
    ("failures = 0\n", "ran no case"),
])
def test_loop_bad_output_fails(text, message):
    with pytest.raises(BenchError, match=message):
        parse_loop(text, "tt")


def test_loop_missing_case_fails():
    with pytest.raises(BenchError, match="2 cases at tt, expected 3"):
        parse_loop(LOOP_GOOD.replace("case tt cold_middle PASS lock_us:10.2 band:8\n", ""), "tt",
                   cases_expected=3)


def test_cold_start_figure_missing_fails():
    from model.cold_start import figure

    with pytest.raises(RuntimeError, match="left no result"):
        figure([], "cold_middle", "lock_us")
    entry = {"case": "cold_middle", "verdict": "FAIL", "figures": {"lock_us": None},
             "detail": "no lock within 15.0 us"}
    with pytest.raises(RuntimeError, match="no lock within"):
        figure([entry], "cold_middle", "lock_us")


def test_cold_start_and_relock_at_tt(tmp_path):
    import json
    from pathlib import Path

    from model.cold_start import cold_start_and_relock

    corner = Path(__file__).resolve().parent / "cases" / "corner_tt.json"
    result = cold_start_and_relock(json.loads(corner.read_text()), work=tmp_path)

    # five search windows (6.45 us) and 64 in-window cycles (1.02 us) bound both from below
    assert 7.5 < result["coldstart_us"] < 15.0
    assert 1.02 < result["relock_us"] < 5.0
    assert result["cases"] == {"cold_middle": "PASS", "loss_in_locked": "PASS"}


def test_missing_signoff_netlist_fails(monkeypatch, tmp_path):
    from benches.logic_run import open_netlist

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(BenchError, match="does not exist"):
        open_netlist()
    (tmp_path / "cells.spice").write_text("* cells\n")
    open_netlist()


def test_case_without_result_counts_as_failure(tmp_path):
    import json
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))
    from run_bench import case_line, run_corner

    class OneResult:
        def test(self, **options):
            entry = {"case": "cold_middle", "corner": "tt", "verdict": "PASS",
                     "figures": {"lock_us": 10.2}, "detail": ""}
            (tmp_path / "tt" / "cases.jsonl").write_text(json.dumps(entry) + "\n")

    class Crashes:
        def test(self, **options):
            raise RuntimeError("simulator crashed")

    results = run_corner(OneResult(), tmp_path, {"corner": "tt"}, ("cold_middle", "loss_in_locked"))
    assert [entry["verdict"] for entry in results] == ["PASS", "FAIL"]
    assert case_line(results[1]) == "case tt loss_in_locked FAIL (the case ended without a result)"

    results = run_corner(Crashes(), tmp_path, {"corner": "tt"}, ("cold_middle",))
    assert [entry["verdict"] for entry in results] == ["FAIL"]


LOOP_WITH_MISS = LOOP_GOOD + "case tt temperature_cold_to_hot MISS reach_short:1 (Vctrl left the window; listed miss)\n"


def test_listed_miss_is_printed_but_not_counted():
    failures, cases = parse_loop(LOOP_WITH_MISS, "tt", cases_expected=4)
    assert failures == 1
    assert cases[-1][:2] == ("temperature_cold_to_hot", "MISS")
    with pytest.raises(BenchError, match="failures = 2 at tt but 1 case lines fail"):
        parse_loop(LOOP_WITH_MISS.replace("failures = 1", "failures = 2"), "tt")


def run_bench_module():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))
    import run_bench

    return run_bench


@pytest.mark.parametrize("verdict, reach_short, expected", [
    ("FAIL", 1, "MISS"), ("FAIL", 0, "FAIL"), ("FAIL", None, "FAIL"), ("PASS", 1, "FAIL")])
def test_listed_miss_needs_its_shortfall(verdict, reach_short, expected, monkeypatch):
    run_bench = run_bench_module()
    monkeypatch.setitem(run_bench.LISTED_MISSES, ("slow", "temperature_cold_to_hot"),
                        ("the oscillator's reach is short", "reach_short"))
    figures = {} if reach_short is None else {"reach_short": reach_short}
    entry = {"case": "temperature_cold_to_hot", "corner": "slow", "verdict": verdict, "figures": figures,
             "detail": "Vctrl reached 1.073 V" if verdict == "FAIL" else ""}
    judged = run_bench.listed(entry)
    assert judged["verdict"] == expected
    if expected == "MISS":
        assert "listed miss" in judged["detail"] and "reach is short" in judged["detail"]


def test_unlisted_case_stands(monkeypatch):
    run_bench = run_bench_module()
    monkeypatch.setitem(run_bench.LISTED_MISSES, ("slow", "temperature_cold_to_hot"),
                        ("the oscillator's reach is short", "reach_short"))
    entry = {"case": "temperature_cold_to_hot", "corner": "tt", "verdict": "FAIL",
             "figures": {"reach_short": 1}, "detail": "Vctrl reached 0.95 V"}
    assert run_bench.listed(entry) == entry
    entry = dict(entry, case="missing_edge_in_locked", corner="slow")
    assert run_bench.listed(entry) == entry
