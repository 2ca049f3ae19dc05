"""The logic bench's reset test, on suclor_ctrl and on a planted bad copy of it."""

import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic_run

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "suclor_ctrl.sv"

# Applied only to a copy in a temporary folder. The lines before the diff are ignored by patch.
PLANTED = """\
Deliberate test bug, for tests/test_reset.py only: the reset value of lock is removed, so lock
is unknown under rst_n until the first clk_log edge after release. The reset test must list it.

--- suclor_ctrl.sv
+++ suclor_ctrl.sv
@@ -1,3 +1,5 @@
+// Deliberate test bug: lock has no reset value, so it is unknown under rst_n until the
+// first clk_log edge after release. Only the reset test's planted-bug case uses this copy.
 // The Suclor supervisor runs from the oscillator, so it keeps working when the reference fails.
 // At start-up it holds the pump off with Vctrl preset, picks the oscillator band by a binary
 // search that counts clk_fb against ref4, then closes the loop and raises lock after 64
@@ -459,7 +461,6 @@
             bank           <= SEARCH_START;
             pump_en        <= 1'b0;
             preset_request <= 1'b1;
-            lock           <= 1'b0;
             gate           <= 1'b0;
             ref_lost       <= 1'b0;
             cal_fail       <= 1'b0;
"""


def test_no_output_unknown_after_reset(tmp_path):
    assert logic_run.reset_test(tmp_path) == (0, [])


def test_planted_unknown_output_is_caught(tmp_path, monkeypatch):
    if not shutil.which("patch"):
        pytest.fail("patch is not installed")
    copy = tmp_path / "suclor_ctrl.sv"
    shutil.copy(RTL, copy)
    patch_file = tmp_path / "unknown_lock.patch"
    patch_file.write_text(PLANTED)
    applied = subprocess.run(["patch", "--batch", "--forward", str(copy), str(patch_file)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, "the planted bug no longer applies: " + applied.stdout + applied.stderr
    assert copy.read_text().startswith("// Deliberate test bug")

    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.setattr(logic_run, "RTL", copy)
    assert logic_run.reset_test(work) == (1, ["lock[0]"])
