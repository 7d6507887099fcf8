"""The logic bench's settle interval check on a copy of dac_cal that writes the trial word on the strobe edge."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/dac_cal.sv", "model/dac_analog.sv", "model/dac_model.sv", "benches/logic_tb.sv", "benches/logic.py"]
PATCH = ROOT / "tests" / "cases" / "dac_cal_word_on_strobe.patch"


def logic_bench(tree, patch=None):
    """Failures figure and '#' lines of benches/logic.py run on a copy of its sources."""
    for source in SOURCES:
        (tree / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tree / source)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree, check=True, timeout=30)
    out = tree / "out"
    result = subprocess.run([sys.executable, str(tree / "benches" / "logic.py")], cwd=tree, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "SIGNOFF_DIR": str(out)})
    assert result.returncode == 0, result.stdout + result.stderr
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(failures) == 1, result.stdout
    return int(failures[0]), [line for line in result.stdout.splitlines() if line.startswith("# ")]


def test_settle_interval_met(tmp_path):
    failures, lines = logic_bench(tmp_path)
    assert failures == 0
    assert any(re.match(r"# settle interval: \d+ strobes, shortest 3\.0 clocks", line) for line in lines)


def test_word_on_strobe_edge_fails(tmp_path):
    failures, lines = logic_bench(tmp_path, PATCH)
    assert failures > 0
    interval = [line for line in lines if line.startswith("# FAIL ") and "clocks after" in line]
    assert any(" only 0.0 clocks after trim_a changed" in line for line in interval)
    assert any(" only 0.0 clocks after trim_b changed" in line for line in interval)
    # every other check of the bench passes this bug
    assert len(interval) == failures

