# ----------------------------------------------------------------------------
# test_adc_range_post.py   known answers for the adc_range post script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_range_post as post  # noqa: E402
from records import write_record  # noqa: E402

LEVELS = [0.0, -0.8, 0.8]


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "adc_range_post.py")], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def figure(done):
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return int(printed["over_range_codes"])


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------
def test_clipped_ends_count_nothing(tmp_path):
    write_record(tmp_path / post.RECORD_NAME, [512, 0, 1023], levels=LEVELS)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done) == 0


@pytest.mark.parametrize("codes, misses", [([512, 7, 1023], 1), ([512, 0, 1016], 1), ([512, 7, 1016], 2)])
def test_codes_inside_the_range_count(tmp_path, codes, misses):
    write_record(tmp_path / post.RECORD_NAME, codes, levels=LEVELS)
    assert figure(run_script(tmp_path)) == misses


def test_ends_are_told_by_level_not_by_order(tmp_path):
    write_record(tmp_path / post.RECORD_NAME, [512, 1023, 0], levels=[0.0, 0.8, -0.8])
    assert figure(run_script(tmp_path)) == 0


def test_swapped_end_codes_count_twice(tmp_path):
    write_record(tmp_path / post.RECORD_NAME, [512, 1023, 0], levels=LEVELS)
    assert figure(run_script(tmp_path)) == 2


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------
def test_missing_record_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no record" in done.stderr


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / post.RECORD_NAME, [512, 0, 1023], levels=LEVELS, garble=25)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "over_range_codes" not in done.stdout


def test_record_without_inputs_fails(tmp_path):
    write_record(tmp_path / post.RECORD_NAME, [512, 0, 1023], levels=LEVELS, drop_column="v(inn_source)")
    with pytest.raises(post.RecordError, match="inn_source"):
        post.end_frames(post.read_record(tmp_path / post.RECORD_NAME))


def test_missing_frame_fails(tmp_path):
    write_record(tmp_path / post.RECORD_NAME, [512, 0], levels=LEVELS[:2])
    with pytest.raises(post.RecordError, match="2 VALID pulses"):
        post.end_frames(post.read_record(tmp_path / post.RECORD_NAME))


def test_level_inside_the_range_fails(tmp_path):
    write_record(tmp_path / post.RECORD_NAME, [512, 0, 1016], levels=[0.0, -0.8, 0.75])
    with pytest.raises(post.RecordError, match="not an end"):
        post.end_frames(post.read_record(tmp_path / post.RECORD_NAME))


def test_one_end_twice_fails(tmp_path):
    write_record(tmp_path / post.RECORD_NAME, [512, 0, 0], levels=[0.0, -0.8, -0.8])
    with pytest.raises(post.RecordError, match="one frame at each end"):
        post.end_frames(post.read_record(tmp_path / post.RECORD_NAME))
