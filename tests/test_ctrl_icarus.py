"""Sequencer checks of suclor_ctrl in Icarus, from tests/cases/ctrl_tb.sv."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "suclor_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_tb.sv"
CHECK = re.compile(r"^CHECK (\S+) (PASS|FAIL)\b(.*)$", re.M)


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path_factory.mktemp("ctrl") / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "DONE failures=" in done.stdout, "the testbench stopped before its last check"
    results = {}
    for name, verdict, detail in CHECK.findall(done.stdout):
        if results.get(name, ("PASS",))[0] == "PASS":
            results[name] = (verdict, detail.strip())
    return results


def passed(checks, name):
    verdict, detail = checks.get(name, ("MISSING", "check never ran"))
    return verdict == "PASS", f"{name}: {verdict} {detail}"


def test_reset(checks):
    ok, detail = passed(checks, "reset_without_clock")
    assert ok, "rst_n must set every output with the clocks stopped: " + detail
    ok, detail = passed(checks, "async_reset_assert")
    assert ok, "rst_n must act at once in mid-run: " + detail
    ok, detail = passed(checks, "no_unknown_output")
    assert ok, "no output may be unknown after the first reset: " + detail


def test_override_and_preset_order(checks):
    ok, detail = passed(checks, "override_enters_acquire")
    assert ok, "bank_ovr_en must take RESET to ACQUIRE without SEARCH: " + detail
    ok, detail = passed(checks, "override_bank")
    assert ok, "bank must equal bank_ovr: " + detail
    ok, detail = passed(checks, "pump_before_preset_release")
    assert ok, "pump_en must rise before preset falls, within one reference period: " + detail
    ok, detail = passed(checks, "vctrl_never_floats")
    assert ok, "pump off with preset open is allowed only in HOLD: " + detail


def test_lock_after_64_in_window_cycles(checks):
    ok, detail = passed(checks, "inwin_count_steps_by_one")
    assert ok, "inwin_count must add one per in-window clk_log cycle: " + detail
    ok, detail = passed(checks, "lock_at_64_in_window")
    assert ok, "lock must rise on the 64th in-window cycle, not before: " + detail
    ok, detail = passed(checks, "gate_opens_with_lock")
    assert ok, detail


def test_out_of_window_cycles(checks):
    ok, detail = passed(checks, "late_flag_drops_lock")
    assert ok, "a late flag in LOCKED must drop lock, close the gate and return to ACQUIRE: " + detail
    ok, detail = passed(checks, "early_flag_clears_count")
    assert ok, "an early flag must restart the count: " + detail
    ok, detail = passed(checks, "relock_after_flag")
    assert ok, detail
    ok, detail = passed(checks, "double_edge_drops_lock")
    assert ok, "two ref4 edges in one clk_log cycle are out of window: " + detail
    ok, detail = passed(checks, "no_lock_with_slow_reference")
    assert ok, "a 3 % frequency error must never reach lock: " + detail
    ok, detail = passed(checks, "lock_after_frequency_step")
    assert ok, detail


def test_reference_loss_and_return(checks):
    ok, detail = passed(checks, "loss_enters_hold")
    assert ok, "loss in LOCKED must give HOLD, ref_lost, pump off, gate closed, bank kept: " + detail
    ok, detail = passed(checks, "loss_within_32_periods")
    assert ok, detail
    ok, detail = passed(checks, "loss_needs_8_missing_cycles")
    assert ok, "loss is declared after 8 clk_fb cycles without a ref4 edge: " + detail
    ok, detail = passed(checks, "hold_keeps_state")
    assert ok, detail
    ok, detail = passed(checks, "return_to_acquire")
    assert ok, "HOLD must return to ACQUIRE without SEARCH and without the preset: " + detail
    ok, detail = passed(checks, "return_needs_4_cycles")
    assert ok, "the reference must be back for 4 cycles before ACQUIRE: " + detail
    ok, detail = passed(checks, "relock_after_loss")
    assert ok, detail


def test_loss_before_acquire_restarts_search(checks):
    ok, detail = passed(checks, "search_waits_with_pump_off")
    assert ok, "without override the sequencer waits in SEARCH, pump off, preset on: " + detail
    ok, detail = passed(checks, "search_loss_holds_preset")
    assert ok, "a loss in SEARCH gives HOLD with the preset still on: " + detail
    ok, detail = passed(checks, "search_loss_returns_to_search")
    assert ok, "a loss that began in SEARCH must return to SEARCH: " + detail
    ok, detail = passed(checks, "missing_reference_at_reset")
    assert ok, detail
    ok, detail = passed(checks, "late_reference_with_override")
    assert ok, detail
    ok, detail = passed(checks, "late_reference_locks")
    assert ok, detail


def test_register_inputs(checks):
    ok, detail = passed(checks, "gate_needs_oe")
    assert ok, "gate must stay closed while oe is low: " + detail
    ok, detail = passed(checks, "mode_sel_follows_mode")
    assert ok, "mode_sel must follow mode within 3 clk_log cycles: " + detail


def test_every_check_passed(checks):
    failed = [name for name, (verdict, _) in checks.items() if verdict != "PASS"]
    assert len(checks) >= 30, f"only {len(checks)} checks ran"
    assert not failed, f"failed checks: {failed}"
