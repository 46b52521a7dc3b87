#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_range_post.py   end codes of adc_range
# ----------------------------------------------------------------------------
"""Reads the record that benches/adc_range.sp writes and prints over_range_codes."""

import os
import sys
from pathlib import Path

from adc_dc_post import RecordError, frame_codes, read_record

RECORD_NAME = "adc_range_record.txt"
FULL_SCALE_V = 0.8
LOWEST_CODE = 0
HIGHEST_CODE = 1023
FRAMES = 3

# A level counts as an end of the range within this margin (V).
END_MARGIN_V = 1e-3


def input_at(columns, time):
    """Differential source level at the first record point at or after time."""
    for index, now in enumerate(columns["time"]):
        if now >= time:
            return columns["inp_source"][index] - columns["inn_source"][index]
    raise RecordError(f"the record ends before {time * 1e9:.1f} ns")


def end_frames(columns):
    """(level, code, wanted code) of each frame whose input sits at an end of the range.

    VALID comes in the last cycle of its frame, before the next level is
    applied, so the source level at VALID is the one that the frame sampled.
    """
    for name in ("inp_source", "inn_source"):
        if name not in columns:
            raise RecordError(f"no column for {name}")
    frames = frame_codes(columns)
    if len(frames) != FRAMES:
        raise RecordError(f"{len(frames)} VALID pulses for {FRAMES} frames")

    ends = []
    for time, code in frames[1:]:
        level = input_at(columns, time)
        if level <= -FULL_SCALE_V + END_MARGIN_V:
            ends.append((level, code, LOWEST_CODE))
        elif level >= FULL_SCALE_V - END_MARGIN_V:
            ends.append((level, code, HIGHEST_CODE))
        else:
            raise RecordError(f"frame at {time * 1e9:.1f} ns sampled {level:+.4f} V, not an end of the range")
    if sorted(wanted for _, _, wanted in ends) != [LOWEST_CODE, HIGHEST_CODE]:
        raise RecordError("the record does not hold one frame at each end of the range")
    return ends


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ends = end_frames(read_record(folder / RECORD_NAME))
    except RecordError as error:
        print(f"Error: adc_range_post: {error}", file=sys.stderr)
        return 1
    for level, code, wanted in ends:
        print(f"* {level:+.4f} V  code {code:4d}  (wanted {wanted})")
    print(f"over_range_codes = {sum(code != wanted for _, code, wanted in ends)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
