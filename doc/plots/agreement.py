#!/usr/bin/env python3
# =============================================================================
# agreement.py   transistor DC codes against the model's codes
# =============================================================================

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HEADER = "* level (V)  transistors  model"
ROW = re.compile(r"^\* ([+-]\d+\.\d+)\s+(\d+)\s+(\d+)\s+([+-]\d+)$")
LIMIT_LSB = 2


def fail(message):
    raise SystemExit(f"doc/plots/agreement.py: {message}")


def rows_of(log):
    """Level (V), transistor code, model code and difference of each DC level."""
    if not log.is_file():
        fail(f"{log} is missing")
    lines = log.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(HEADER)]
    if len(starts) != 1:
        fail(f"{log} holds {len(starts)} lines starting '{HEADER}', one expected")

    rows = []
    for line in lines[starts[0] + 1:]:
        if not re.match(r"^\* [+-]\d", line):
            break
        match = ROW.match(line)
        if not match:
            fail(f"{log}: unread row: {line}")
        level, transistors, model, difference = match.groups()
        if int(model) - int(transistors) != int(difference):
            fail(f"{log}: the difference does not match the codes: {line}")
        rows.append((float(level), int(transistors), int(model), int(difference)))
    if not rows:
        fail(f"{log} holds no rows after '{HEADER}'")
    return np.array(rows)


def main():
    parser = argparse.ArgumentParser(description="Transistor DC codes against the model's codes, from model_agree")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/descentsar"), help="sign-off run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    arguments = parser.parse_args()

    if not arguments.run.is_dir():
        fail(f"run folder {arguments.run} is missing")
    log = arguments.run / "spec" / "model_agree" / arguments.corner / "command.log"
    rows = rows_of(log)
    level, transistors, model, difference = rows.T

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axhspan(-LIMIT_LSB, LIMIT_LSB, color="tab:green", alpha=0.12, label=f"agreement limit, {LIMIT_LSB} LSB")
    axes.stem(level, difference, basefmt=" ", label="model - transistors")
    axes.set_xlim(-0.8, 0.8)
    span = max(LIMIT_LSB + 1, np.abs(difference).max() + 1)
    axes.set_ylim(-span, span)
    axes.set_xlabel("Differential input level (V)")
    axes.set_ylabel("Code difference (LSB)")
    axes.set_title(f"Model against transistors on the DC set, {arguments.corner} ({arguments.run})", fontsize=9)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=100)
    print(f"{arguments.out}: {log}, {len(rows)} levels, largest difference {int(np.abs(difference).max())} LSB")


if __name__ == "__main__":
    main()
