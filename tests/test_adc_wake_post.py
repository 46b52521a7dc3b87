# ----------------------------------------------------------------------------
# test_adc_wake_post.py   known answers for the adc_wake post script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_wake_post as wake  # noqa: E402
from records import write_record  # noqa: E402


def columns(tmp_path, codes, release_frame=1, **options):
    write_record(tmp_path / "record.txt", codes, release_frame=release_frame, **options)
    return wake.read_record(tmp_path / "record.txt")



def test_wake_time_counts_from_release(tmp_path):
    # PD falls at sample 5 of frame 1 (25 ns); VALID rises at sample 10 of each frame
    wake_ns, settled, _ = wake.wake_time(columns(tmp_path, [0, 0, 900, 508, 512, 512]))
    assert settled == 512
    assert wake_ns == pytest.approx((4 * 20 + 10 - 25), abs=0.01)


@pytest.mark.parametrize("early, expected_frame", [(515, 2), (516, 3), (509, 2), (508, 3)])
def test_three_lsb_edge_both_sides(tmp_path, early, expected_frame):
    wake_ns, _, _ = wake.wake_time(columns(tmp_path, [0, 0, early, 512, 512, 512]))
    assert wake_ns == pytest.approx(expected_frame * 20 + 10 - 25, abs=0.01)


def test_frames_before_release_do_not_count(tmp_path):
    wake_ns, _, frames = wake.wake_time(columns(tmp_path, [512, 512, 100, 512, 512], release_frame=2))
    assert len(frames) == 3
    assert wake_ns == pytest.approx(3 * 20 + 10 - 45, abs=0.01)


def test_too_few_frames_fail(tmp_path):
    with pytest.raises(wake.RecordError, match="frames after the release"):
        wake.wake_time(columns(tmp_path, [0, 0, 512]))


def test_pd_never_released_fails(tmp_path):
    with pytest.raises(wake.RecordError, match="never released"):
        wake.wake_time(columns(tmp_path, [0, 0, 512], release_frame=9))


def test_record_without_pd_fails(tmp_path):
    with pytest.raises(wake.RecordError, match="pd_pin"):
        wake.wake_time(columns(tmp_path, [0, 0, 512, 512], drop_column="v(pd_pin)"))


def test_script_exits_nonzero_on_garbled_record(tmp_path):
    write_record(tmp_path / wake.RECORD_NAME, [0, 0, 512, 512], release_frame=1, garble=30)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "adc_wake_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "not a number" in done.stderr
