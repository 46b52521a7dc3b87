#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py   builds and runs the logic bench of sar_ctrl
# ----------------------------------------------------------------------------
"""python3 benches/logic/run.py [FOLDER]  (FOLDER defaults to $SIGNOFF_DIR)"""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import stimulus  # noqa: E402

SOURCES = ("rtl/sar_ctrl.sv", "benches/logic/sar_ctrl_tb.sv")
TOP = "sar_ctrl_tb"
FIGURES = ("frames", "sweep_frames", "reset_points", "failures", "reset_unknown")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
REPORTS = (re.compile(r"^FAIL at "), re.compile(r"^UNKNOWN at "),
           re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$"))


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------
def parse_log(text):
    """Figures of the bench's log; every other line must be a known report."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                raise BenchError(f"line {number}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif not any(report.match(line) for report in REPORTS):
            raise BenchError(f"line {number}: unparsed: {line!r}")
    if missing := [name for name in FIGURES if name not in figures]:
        raise BenchError("no figure for " + ", ".join(missing))
    return figures


def check_counts(figures, frames):
    if figures["sweep_frames"] != frames:
        raise BenchError(f"the sweep checked {figures['sweep_frames']} of {frames} frames")
    if figures["reset_points"] == 0:
        raise BenchError("no reset point was run")


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def run(folder):
    folder = Path(folder)
    frames, thresholds = stimulus.write(folder)
    program = folder / "sar_ctrl_tb.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program),
                            *(str(ROOT / source) for source in SOURCES)],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not program.is_file():
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)

    bench = subprocess.run(["vvp", "-n", str(program),
                            f"+steps={folder / stimulus.STEPS_NAME}",
                            f"+stimulus={folder / stimulus.STIMULUS_NAME}"],
                           capture_output=True, text=True)
    log = bench.stdout + bench.stderr
    (folder / "logic.log").write_text(log)
    if bench.returncode != 0:
        raise BenchError(f"vvp ended with status {bench.returncode}:\n" + log[-2000:])

    figures = parse_log(log)
    check_counts(figures, frames)
    figures["thresholds"] = thresholds
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("run.py: no folder given and SIGNOFF_DIR is not set")
    try:
        figures = run(folder)
    except (BenchError, OSError) as error:
        sys.exit(f"run.py: {error}")
    for line in Path(folder, "logic.log").read_text().splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print("*", line)
    for name in ("thresholds", "frames", "reset_points", "failures", "reset_unknown"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main(sys.argv)
