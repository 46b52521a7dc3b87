# ----------------------------------------------------------------------------
# test_stress.py   the converter stress set and its runner
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests/cases"))

import stress  # noqa: E402
import stress_levels  # noqa: E402


def test_committed_set_is_the_generated_one():
    runs = stress.read_runs()
    assert [(name, corner, levels) for name, corner, levels in runs] == stress_levels.stress_set()


def test_set_has_thirty_two_nine_frame_runs_a_corner_within_range():
    runs = stress.read_runs()
    assert len(runs) == 96
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert sum(run[1] == corner for run in runs) == 32
    levels = [level for run in runs for level in run[2]]
    assert all(len(run[2]) == 9 for run in runs)
    assert min(levels) >= -0.8 and max(levels) <= 0.8
    # spread over the whole range, both signs
    assert min(levels) < -0.7 and max(levels) > 0.7


def test_garbled_or_empty_set_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("tt_00 tt +0.1 +0.2x\n")
    with pytest.raises(stress.StressError):
        stress.read_runs(path)
    path.write_text("# nothing\n")
    with pytest.raises(stress.StressError):
        stress.read_runs(path)


def test_deck_carries_the_levels_in_frame_order():
    deck = stress.stress_deck([0.5, -0.25])
    assert ".param frames=2 " in deck
    assert ".include adc_dc_input.inc" not in deck
    assert f".include {ROOT}/benches/converter.inc" in deck
    vinp = next(line for line in deck.splitlines() if line.startswith("Vinp"))
    vinn = next(line for line in deck.splitlines() if line.startswith("Vinn"))
    # P at 0.4 V + level/2, N at 0.4 V - level/2: 0.65 then 0.275 on P
    assert "0.650000" in vinp.split()[4] and vinp.endswith("0.275000)")
    assert "0.150000" in vinn.split()[4] and vinn.endswith("0.525000)")


def test_outcome_of_a_run(tmp_path):
    log, record = tmp_path / "run.log", tmp_path / "record.txt"
    assert stress.outcome(log, record) == "failed"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 4.424e-06\n")
    record.write_text("x\n")
    assert stress.outcome(log, record) == "stopped"
    log.write_text("power_uw = 18.6\n")
    assert stress.outcome(log, record) == "ran"
    record.unlink()
    assert stress.outcome(log, record) == "failed"
