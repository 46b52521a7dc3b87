# ----------------------------------------------------------------------------
# test_adc_dc_post.py   known answers for the adc_dc post script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_dc_post as post  # noqa: E402
from records import write_record  # noqa: E402

LSB = post.LSB_V
LEVELS = [-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75]


def ideal(level, offset=0.0, gain_pct=0.0):
    return round(post.MID_CODE + offset + (1 + gain_pct / 100) * level / LSB)


# ----------------------------------------------------------------------------
# End-point line
# ----------------------------------------------------------------------------
def test_ideal_codes_have_no_error():
    result = post.end_line(LEVELS, [ideal(level) for level in LEVELS])
    assert result["max_dev_lsb"] <= 0.5
    assert abs(result["offset_lsb"]) <= 0.5
    assert abs(result["gain_error_pct"]) < 0.15


def test_offset_and_gain_signs_and_scale():
    codes = [ideal(level, offset=6.0, gain_pct=-2.0) for level in LEVELS]
    result = post.end_line(LEVELS, codes)
    assert result["offset_lsb"] == pytest.approx(6.0, abs=0.6)
    assert result["gain_error_pct"] == pytest.approx(-2.0, abs=0.15)


def test_end_codes_found_by_level_not_by_position():
    codes = [ideal(level, offset=-4.0, gain_pct=1.0) for level in LEVELS]
    forward = post.end_line(LEVELS, codes)
    backward = post.end_line(LEVELS[::-1], codes[::-1])
    for name in ("max_dev_lsb", "offset_lsb", "gain_error_pct"):
        assert forward[name] == pytest.approx(backward[name])
    assert forward["offset_lsb"] == pytest.approx(-4.0, abs=0.6)


@pytest.mark.parametrize("first, second", [(5, -3), (-3, 5), (-5, 3), (3, -5)])
def test_worst_deviation_in_both_orders(first, second):
    codes = [ideal(level) for level in LEVELS]
    codes[2] += first
    codes[4] += second
    result = post.end_line(LEVELS, codes)
    worst = 2 if abs(first) > abs(second) else 4
    assert result["max_dev_lsb"] == pytest.approx(5, abs=0.01)
    assert result["worst_level_v"] == LEVELS[worst]


def test_input_range_of_an_attenuated_dac():
    # 5 % gain error: codes 0 to 1023 span 1.6 V / 1.05
    codes = [ideal(level, gain_pct=5.0) for level in LEVELS]
    result = post.end_line(LEVELS, codes)
    assert result["input_range_vpp"] == pytest.approx(1.6 / 1.05, rel=2e-3)


def test_input_range_of_an_ideal_dac():
    result = post.end_line(LEVELS, [ideal(level) for level in LEVELS])
    assert result["input_range_vpp"] == pytest.approx(1.6, rel=2e-3)


def test_input_range_from_run_codes():
    # end codes 7 and 1016 for -0.75 and +0.75 V: 1024 codes over 1009 per 1.5 V
    result = post.end_line([-0.75, 0.0, 0.75], [7, 512, 1016])
    assert result["input_range_vpp"] == pytest.approx(1.52230, abs=1e-4)


def test_falling_end_codes_fail():
    with pytest.raises(post.RecordError):
        post.end_line(LEVELS, [ideal(-level) for level in LEVELS])


# ----------------------------------------------------------------------------
# Record of the deck
# ----------------------------------------------------------------------------
def test_record_codes_read_back(tmp_path):
    codes = [0, 1, 512, 1023, 341]
    write_record(tmp_path / "record.txt", codes)
    found = post.frame_codes(post.read_record(tmp_path / "record.txt"))
    assert [code for _, code in found] == codes
    assert [time for time, _ in found] == pytest.approx([(frame * 20 + 10) * 1e-9 for frame in range(len(codes))])


def test_missing_record_fails(tmp_path):
    with pytest.raises(post.RecordError, match="no record"):
        post.read_record(tmp_path / "absent.txt")


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "record.txt", [5, 6], garble=7)
    with pytest.raises(post.RecordError, match="not a number"):
        post.read_record(tmp_path / "record.txt")


def test_record_without_a_bit_fails(tmp_path):
    write_record(tmp_path / "record.txt", [5, 6], drop_column="v(dout3)")
    with pytest.raises(post.RecordError, match="dout3"):
        post.read_record(tmp_path / "record.txt")


def test_short_record_fails(tmp_path):
    (tmp_path / "record.txt").write_text("time v(valid)\n")
    with pytest.raises(post.RecordError):
        post.read_record(tmp_path / "record.txt")


def test_frame_count_must_match_levels(tmp_path):
    levels = tmp_path / "levels.txt"
    levels.write_text("0\n-0.5\n0.5\n")
    write_record(tmp_path / "record.txt", [512, 192])
    with pytest.raises(post.RecordError, match="2 VALID pulses for 3 frames"):
        post.figures(tmp_path / "record.txt", levels)


def test_garbled_levels_fail(tmp_path):
    levels = tmp_path / "levels.txt"
    levels.write_text("0\n-0.5\nhalf\n")
    with pytest.raises(post.RecordError, match="not a level"):
        post.read_levels(levels)


def test_script_exits_nonzero_on_garbled_record(tmp_path):
    levels = post.read_levels()
    write_record(tmp_path / post.RECORD_NAME, [512] * len(levels), garble=30)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "adc_dc_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "input_range_vpp" not in done.stdout


def test_script_exits_nonzero_without_record(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "adc_dc_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "no record" in done.stderr


def test_script_prints_figures(tmp_path):
    levels = post.read_levels()
    codes = [ideal(level, offset=2.0) for level in levels]
    write_record(tmp_path / post.RECORD_NAME, codes)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "adc_dc_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["offset_lsb"]) == pytest.approx(2.0, abs=0.6)
    assert float(printed["input_range_vpp"]) == pytest.approx(1.6, rel=2e-3)
    # rounding of the end codes tilts the line by up to one code
    assert float(printed["max_dev_lsb"]) <= 1.0
