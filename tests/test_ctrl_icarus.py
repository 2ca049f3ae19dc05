"""Sequencer and band search checks of suclor_ctrl in Icarus, from tests/cases/ctrl_tb.sv."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "suclor_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_tb.sv"
CHECK = re.compile(r"^CHECK (\S+) (PASS|FAIL)\b(.*)$", re.M)
TIMING = re.compile(r"^TIMING (\S+) (\S+)((?: \d+)+)$", re.M)

# clk_log period at lock, 62.5 MHz
CLK_LOG_US = 0.016

# Steps of the cold start that the logic does not time: oscillator start with reset release,
# and the loop's acquisition from the 0.60 V preset
OSCILLATOR_START_US = 0.3
ACQUISITION_US = 1.0
COLD_START_LIMIT_US = 15.0


# Applied only to a copy in a temporary folder. The lines before the diff are ignored by patch.
GAP_OWN_CYCLE = """\
Deliberate test bug, for tests/test_ctrl_icarus.py only: a ref4 gap closes the gate only in an
out-of-window cycle of its own, so a missing edge whose gap lands in the cycle after the flag
keeps the gate open. The missing-edge checks must fail.

--- suclor_ctrl.sv
+++ suclor_ctrl.sv
@@ -1,3 +1,5 @@
+// Deliberate test bug: a ref4 gap closes the gate only in an out-of-window cycle of its own,
+// so a gap that lands in the cycle after the flag is missed. Only tests/test_ctrl_icarus.py uses it.
 // The Suclor supervisor runs from the oscillator, so it keeps working when the reference fails.
 // At start-up it holds the pump off with Vctrl preset, picks the oscillator band by a binary
 // search that counts clk_fb against ref4, then closes the loop and raises lock after 64
@@ -481,7 +483,7 @@
 
                 if (ref_missing) begin
                     next = HOLD;
-                end else if (gap_out || (ref4_gap && window_miss)) begin
+                end else if (gap_out) begin
                     next        = ACQUIRE;
                     relock_next = 1'b1;
                 end else if (in_window) begin
"""


def simulate(folder, rtl=RTL):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = folder / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCH)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "DONE failures=" in done.stdout, "the testbench stopped before its last check"
    return done.stdout


def verdicts(text):
    results = {}
    for name, verdict, detail in CHECK.findall(text):
        if results.get(name, ("PASS",))[0] == "PASS":
            results[name] = (verdict, detail.strip())
    return results


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ctrl"))


@pytest.fixture(scope="module")
def checks(run):
    return verdicts(run)


@pytest.fixture(scope="module")
def timing(run):
    figures = {}
    for case, name, values in TIMING.findall(run):
        figures[case, name] = [int(value) for value in values.split()]
    return figures


def expect(checks, *names):
    failed = []
    for name in names:
        verdict, detail = checks.get(name, ("MISSING", "check never ran"))
        if verdict != "PASS":
            failed.append(f"{name}: {verdict} {detail}")
    assert not failed, "; ".join(failed)


def test_reset(checks):
    expect(checks, "reset_without_clock", "async_reset_assert", "no_unknown_output")


def test_override_and_preset_order(checks):
    # bank_ovr_en takes RESET to ACQUIRE without SEARCH; pump_en rises before preset opens
    expect(checks, "override_enters_acquire", "override_bank", "pump_before_preset_release",
           "vctrl_never_floats")


def test_lock_after_64_in_window_cycles(checks):
    expect(checks, "inwin_count_steps_by_one", "lock_at_64_in_window", "gate_opens_with_lock")


def test_locked_cycle_counts_rising_edge_only(checks):
    # ref4 rises and falls in every locked cycle, and edge_history holds exactly one edge
    expect(checks, "locked_cycles_hold_one_rising_edge")


def test_locked_leaves_on_two_consecutive_misses(checks):
    # One stray out-of-window cycle keeps lock and the gate; two in a row drop both and relock
    # with the full pump
    expect(checks, "isolated_flag_keeps_lock", "spaced_flags_keep_lock", "double_edge_keeps_lock",
           "consecutive_flags_drop_lock", "consecutive_flags_full_pump", "slow_reference_drops_lock")


def test_missing_edge_closes_gate_and_keeps_clip(checks):
    # A flagged cycle with a ref4 gap closes lock and the gate; the clipped relock needs no search
    expect(checks, "missing_edge_closes_gate", "missing_edge_latency_range", "missing_edge_keeps_clip",
           "missing_edge_relocks")


def test_planted_gap_rule_is_caught(tmp_path):
    if not shutil.which("patch"):
        pytest.fail("patch is not installed")
    copy = tmp_path / "suclor_ctrl.sv"
    copy.write_text(RTL.read_text())
    patch_file = tmp_path / "gap_own_cycle.patch"
    patch_file.write_text(GAP_OWN_CYCLE)
    applied = subprocess.run(["patch", "--batch", "--forward", str(copy), str(patch_file)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, "the planted bug no longer applies: " + applied.stdout + applied.stderr
    assert copy.read_text().startswith("// Deliberate test bug")
    results = verdicts(simulate(tmp_path, copy))
    assert results["missing_edge_closes_gate"][0] == "FAIL"
    assert " open" in results["missing_edge_closes_gate"][1]
    assert results["isolated_flag_keeps_lock"][0] == "PASS"


def test_missing_edge_latency(timing):
    # 3 to 9 clk_fb cycles from the missing edge, plus clk_log's 150 ps behind clk_fb
    assert timing.get(("missing_edge", "gate_ps")) == [12150, 36150], timing


def test_three_missing_edges_drop_lock(checks):
    # A 7-cycle ref4 gap is short of a loss, and the flags that follow must still drop lock
    expect(checks, "missing_edges_drop_lock", "missing_edges_keep_clip", "relock_after_missing_edges")


def test_out_of_window_cycles_in_acquire(checks):
    expect(checks, "early_flag_clears_count", "double_edge_clears_count", "relock_after_flag",
           "no_lock_with_slow_reference", "lock_after_frequency_step")


def test_reference_loss_and_return(checks):
    # The gap closes the gate before the loss is confirmed; HOLD turns the pump and clip off, and
    # the return relocks with the full pump
    expect(checks, "loss_enters_hold", "loss_closes_gate_on_the_gap", "loss_within_32_periods",
           "loss_needs_8_missing_cycles", "hold_keeps_state", "return_to_acquire",
           "return_with_full_pump", "return_needs_4_cycles", "relock_after_loss")


SEARCH_PARTS = ["trials", "windows", "counts", "settle", "pump_off", "band"]


@pytest.mark.parametrize("case", ["search_trial", "search_neighbour", "search_flat"])
def test_band_search(checks, case):
    expect(checks, *(f"{case}_{part}" for part in SEARCH_PARTS), f"{case}_locks")


def test_search_timing(timing):
    # All bands at 8.0 GHz: every step is 16 settling cycles, the window, and two cycles to
    # open it, read the count and judge it. Band 15 ends the search after four windows.
    assert timing.get(("search_flat", "steps")) == [82, 82, 82, 146], timing
    assert timing.get(("search_flat", "release_to_search")) == [6], timing
    assert timing.get(("search_flat", "acquire_to_lock")) == [64], timing

    # A full search has a fifth window, the neighbour's, as long as the LSB trial
    release, search, lock = 6, 3 * 82 + 2 * 146, 64
    cold_start_us = (release + search + lock) * CLK_LOG_US + OSCILLATOR_START_US + ACQUISITION_US
    print(f"search {search} cycles, {search * CLK_LOG_US:.3f} us; cold start {cold_start_us:.2f} us")
    assert search * CLK_LOG_US == pytest.approx(8.608)
    assert cold_start_us < COLD_START_LIMIT_US - 3.0

    # The banded case's bands run off 8.0 GHz, so its time is only close to that figure
    measured = timing.get(("search_trial", "release_to_lock_ns"))
    assert measured and abs(measured[0] / 1000 - (release + search + lock) * CLK_LOG_US) < 0.1, timing


def test_retune_timing(timing):
    # leaving LOCKED (2), the time-out (256), a whole search (538) and the lock (64); the search
    # runs clk_log at the trial bands' frequencies, so the count is close, not exact
    measured = timing.get(("retune", "move_to_lock"))
    assert measured and abs(measured[0] - (2 + 256 + 538 + 64)) <= 6, timing


def test_time_out_searches_again_then_fails(checks):
    expect(checks, *(f"timeout_first_{part}" for part in SEARCH_PARTS), "timeout_searches_again",
           *(f"timeout_second_{part}" for part in SEARCH_PARTS), "timeout_twice_fails")


def test_proven_lock_clears_the_retry(checks):
    # Two moves of the target past the band's reach, 256 LOCKED cycles apart, each search
    # again and relock. A lock that ends sooner keeps the retry, so the next time-out fails.
    expect(checks, "retune_first_lock", "retune_times_out", "retune_relocks",
           "retry_cleared_after_256_locked_cycles", "second_retune_searches_again",
           "second_retune_relocks", "short_lock_keeps_retry")


@pytest.mark.parametrize("case, end", [("wrap_high", 15), ("wrap_low", 0)])
def test_end_band_does_not_wrap(checks, case, end):
    expect(checks, *(f"{case}_{part}" for part in SEARCH_PARTS), f"{case}_keeps_band_{end}")


def test_cal_fail_outputs(checks):
    # FAIL holds the pump off and the preset on with the gate closed until rst_n
    expect(checks, "fail_outputs", "fail_is_sticky", "reset_clears_fail")


def test_override_time_out(checks):
    expect(checks, "override_time_out_presets_again", "override_time_out_fails")


@pytest.mark.parametrize("case", ["end_high", "end_low", "end_high_by_two", "end_low_by_two"])
def test_end_band_short_fails(checks, case):
    names = [f"{case}_{part}" for part in SEARCH_PARTS]
    if case in ("end_high", "end_low"):
        names.append(f"{case}_fails")
    expect(checks, *names)


@pytest.mark.parametrize("case", ["end_near", "end_high_by_one", "end_low_by_one"])
def test_end_band_within_one_count_passes(checks, case):
    expect(checks, *(f"{case}_{part}" for part in SEARCH_PARTS), f"{case}_locks")


def test_loss_in_reset_restarts_search(checks):
    expect(checks, "reset_loss_raises_ref_lost", "reset_loss_holds_preset",
           *(f"reset_loss_search_{part}" for part in SEARCH_PARTS), "reset_loss_locks")


@pytest.mark.parametrize("step", range(6), ids=["window0", "window1", "window2", "window3",
                                                 "neighbour", "settling"])
def test_loss_in_search_restarts_search(checks, step):
    expect(checks, f"search_loss_{step}_holds",
           *(f"search_loss_{step}_restarts_{part}" for part in SEARCH_PARTS))


def test_loss_in_acquire_keeps_band(checks):
    expect(checks, "acquire_loss_holds", "acquire_loss_relocks")


def test_loss_at_reset_with_override(checks):
    expect(checks, "missing_reference_at_reset", "late_reference_with_override", "late_reference_locks")


def test_register_inputs(checks):
    expect(checks, "gate_needs_oe", "mode_sel_follows_mode")


def test_every_check_passed(checks):
    failed = [name for name, (verdict, _) in checks.items() if verdict != "PASS"]
    assert len(checks) >= 204, f"only {len(checks)} checks ran"
    assert not failed, f"failed checks: {failed}"
