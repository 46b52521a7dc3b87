# ----------------------------------------------------------------------------
# test_lint.py   Verilator lint of the conversion logic
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

TOPS = {
    "sar_ctrl":       ["rtl/sar_ctrl.sv"],
    "sar_ctrl_cosim": ["rtl/sar_ctrl.sv", "rtl/sar_ctrl_cosim.sv"],
}


@pytest.mark.parametrize("top", sorted(TOPS))
def test_lint_clean(top):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top,
                          *TOPS[top]], cwd=ROOT, capture_output=True, text=True)
    log = run.stdout + run.stderr
    messages = [line for line in log.splitlines() if line.startswith(("%Warning", "%Error"))]
    assert run.returncode == 0 and not messages, "\n".join(messages or log.splitlines()[-20:])
