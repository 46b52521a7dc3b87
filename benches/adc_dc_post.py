#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_dc_post.py   codes, end-point line and power of adc_dc
# ----------------------------------------------------------------------------
"""Reads the record that benches/adc_dc.sp writes and prints its figures."""

import os
import sys
from pathlib import Path

LSB_V = 0.8 / 512
MID_CODE = 511.5
BITS = 10
CODES = 2**BITS
HERE = Path(__file__).resolve().parent
LEVELS_FILE = HERE / "adc_dc_levels.txt"
RECORD_NAME = "adc_dc_record.txt"


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_levels(path=LEVELS_FILE):
    """Warm-up level first, then the DC set, in frame order (volts, differential)."""
    levels = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            levels.append(float(text))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a level: {line!r}") from None
    if len(levels) < 3:
        raise RecordError(f"{path}: needs a warm-up level and at least two DC levels")
    return levels


def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record; the deck did not write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: empty record")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    wanted = ["valid"] + [f"dout{bit}" for bit in range(BITS)]
    if missing := [name for name in wanted if name not in names]:
        raise RecordError(f"{path}: no column for {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    columns["time"] = columns[names[0]]
    return columns


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def frame_codes(columns):
    """(time VALID rose, code) for each VALID pulse, read at the middle of the pulse."""
    valid = columns["valid"]
    high = max(valid)
    if high < 0.5:
        raise RecordError("VALID never rises above 0.5 V")
    threshold = high / 2
    codes, start = [], None
    for index, value in enumerate(valid):
        if value > threshold and start is None:
            start = index
        elif value <= threshold and start is not None:
            middle = (start + index - 1) // 2
            code = 0
            for bit in range(BITS):
                level = columns[f"dout{bit}"][middle]
                code |= (level > threshold) << bit
            codes.append((columns["time"][start], code))
            start = None
    return codes


def end_line(levels, codes):
    """Offset, gain error, input range and largest deviation from the line through the end codes.

    The input range is the differential span (peak to peak) that the line
    maps onto all 1024 codes.
    """
    if len(levels) != len(codes):
        raise RecordError(f"{len(codes)} codes for {len(levels)} levels")
    first = min(range(len(levels)), key=lambda index: levels[index])
    last = max(range(len(levels)), key=lambda index: levels[index])
    slope = (codes[last] - codes[first]) / (levels[last] - levels[first])
    if slope <= 0:
        raise RecordError(f"end codes {codes[first]} and {codes[last]} do not rise with the input")
    intercept = codes[first] - slope * levels[first]
    deviations = [code - (intercept + slope * level) for level, code in zip(levels, codes)]
    worst = max(range(len(levels)), key=lambda index: abs(deviations[index]))
    return {
        "max_dev_lsb": abs(deviations[worst]),
        "worst_level_v": levels[worst],
        "offset_lsb": intercept - MID_CODE,
        "gain_error_pct": (slope * LSB_V - 1) * 100,
        "input_range_vpp": CODES / slope,
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def figures(record_path, levels_path=LEVELS_FILE):
    levels = read_levels(levels_path)
    codes = [code for _, code in frame_codes(read_record(record_path))]
    if len(codes) != len(levels):
        raise RecordError(f"{len(codes)} VALID pulses for {len(levels)} frames")
    result = end_line(levels[1:], codes[1:])
    return result, list(zip(levels, codes))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result, pairs = figures(folder / RECORD_NAME)
    except RecordError as error:
        print(f"Error: adc_dc_post: {error}", file=sys.stderr)
        return 1
    for index, (level, code) in enumerate(pairs):
        label = "warm-up" if index == 0 else f"frame {index}"
        print(f"* {label:8s} {level:+.5f} V  code {code:4d}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
