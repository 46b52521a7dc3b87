# ----------------------------------------------------------------------------
# test_logic_bench.py   stimulus and log reader of the logic bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402
import search  # noqa: E402
import stimulus  # noqa: E402

LSB_V = 0.8 / 512

GOOD_LOG = """\
FAIL at 2171.875 ns: input 0.799219 V: DOUT 1, model 1023
UNKNOWN at 1164109.376 ns: PD 1, outputs 000000000000000000000000000000000
frames = 2593
sweep_frames = 2308
reset_points = 139
failures = 1
reset_unknown = 1
/tmp/bench/sar_ctrl_tb.sv:330: $finish called at 1358921875 (1ps)
"""


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------
def test_ideal_thresholds_lie_on_every_lsb():
    steps = search.ideal_steps()
    levels = stimulus.thresholds(steps, steps)
    assert len(levels) == 1023
    assert np.allclose(levels / LSB_V, np.arange(-511, 512), atol=1e-9)


def test_thresholds_scale_with_the_steps():
    steps = search.ideal_steps(alpha=0.5)
    levels = stimulus.thresholds(steps, steps)
    assert len(levels) == 1023
    assert np.allclose(levels / LSB_V, np.arange(-511, 512) / 2, atol=1e-9)


def test_side_points_straddle_each_threshold(tmp_path):
    frames, threshold_count = stimulus.write(tmp_path)
    rows = np.loadtxt(tmp_path / stimulus.STIMULUS_NAME, skiprows=1)
    assert len(rows) == frames == 6 + 2 * threshold_count + stimulus.RANDOM_FRAMES
    below = rows[6:6 + 2 * threshold_count:2, 1]
    above = rows[7:7 + 2 * threshold_count:2, 1]
    assert (above > below).all()
    assert rows[:3, 1].tolist() == [0, 0, 0]
    assert rows[3:6, 1].tolist() == [1023, 1023, 1023]


# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------
def test_log_figures():
    figures = run.parse_log(GOOD_LOG)
    assert figures["failures"] == 1
    assert figures["reset_unknown"] == 1
    assert figures["sweep_frames"] == 2308


@pytest.mark.parametrize("name", run.FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in GOOD_LOG.splitlines()
                     if not line.startswith(name + " ="))
    with pytest.raises(run.BenchError):
        run.parse_log(text)


@pytest.mark.parametrize("line", ["failures = many", "ERROR: sar_ctrl_tb.sv:12: syntax",
                                  "failures = 0", "failures = -1"])
def test_garbled_line_fails(line):
    with pytest.raises(run.BenchError):
        run.parse_log(GOOD_LOG + line + "\n")


def test_empty_log_fails():
    with pytest.raises(run.BenchError):
        run.parse_log("")


def test_short_sweep_fails():
    with pytest.raises(run.BenchError):
        run.check_counts(run.parse_log(GOOD_LOG), 2309)


def test_build_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "SOURCES", ("rtl/no_such_file.sv",))
    with pytest.raises(run.BenchError):
        run.run(tmp_path)
