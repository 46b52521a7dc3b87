#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_wake_post.py   wake-up time of adc_wake
# ----------------------------------------------------------------------------
"""Reads the record that benches/adc_wake.sp writes and prints wake_ns."""

import os
import sys
from pathlib import Path

from adc_dc_post import RecordError, frame_codes, read_record

RECORD_NAME = "adc_wake_record.txt"
WITHIN_LSB = 3
LEAST_FRAMES = 3


def release_time(columns):
    """Time at which the PD pin falls through half of its high level."""
    pd = columns.get("pd_pin")
    if pd is None:
        raise RecordError("no column for pd_pin")
    threshold = max(pd) / 2
    if threshold < 0.25:
        raise RecordError("PD never rises")
    high = False
    for time, level in zip(columns["time"], pd):
        if level > threshold:
            high = True
        elif high:
            return time
    raise RecordError("PD is never released")


def wake_time(columns):
    """Release to the first VALID whose code lies within 3 LSB of the last one."""
    release = release_time(columns)
    frames = [(time, code) for time, code in frame_codes(columns) if time > release]
    if len(frames) < LEAST_FRAMES:
        raise RecordError(f"{len(frames)} frames after the release, {LEAST_FRAMES} needed")
    settled = frames[-1][1]
    for time, code in frames:
        if abs(code - settled) <= WITHIN_LSB:
            return (time - release) * 1e9, settled, frames
    raise RecordError("no code settles")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wake_ns, settled, frames = wake_time(read_record(folder / RECORD_NAME))
    except RecordError as error:
        print(f"Error: adc_wake_post: {error}", file=sys.stderr)
        return 1
    for time, code in frames:
        print(f"* VALID at {time * 1e9:8.1f} ns  code {code:4d}")
    print(f"settled_code = {settled}")
    print(f"wake_ns = {wake_ns:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
