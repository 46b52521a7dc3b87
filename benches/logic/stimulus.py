#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stimulus.py   held inputs and expected codes for the logic bench
# ----------------------------------------------------------------------------
"""python3 benches/logic/stimulus.py FOLDER  (writes steps.txt and stimulus.txt)"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import search  # noqa: E402

VREF = 0.8
LSB_V = VREF / 512
SEED = 20240601
RANDOM_FRAMES = 256

# Side points lie this far from a threshold, far above the rounding of the
# bench's real arithmetic and well inside one LSB.
BESIDE_V = LSB_V / 64

# Sweep step for the threshold search, a fraction of the smallest step so
# that no two thresholds share one interval
SWEEP_V = LSB_V / 8
BISECTIONS = 60

STEPS_NAME = "steps.txt"
STIMULUS_NAME = "stimulus.txt"


# ----------------------------------------------------------------------------
# Thresholds of the ideal DAC
# ----------------------------------------------------------------------------
def thresholds(steps_p, steps_n, span=1.02 * VREF):
    """Every input (volts, differential) at which any decision changes."""
    grid = np.arange(-span, span, SWEEP_V) + SWEEP_V / 3
    decisions, _ = search.convert(grid, steps_p, steps_n)
    change = np.flatnonzero((decisions[:, 1:] != decisions[:, :-1]).any(axis=0))
    low = grid[change]
    high = grid[change + 1]
    low_decisions = decisions[:, change]
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        middle_decisions, _ = search.convert(middle, steps_p, steps_n)
        same = (middle_decisions == low_decisions).all(axis=0)
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------------
def frame_inputs(steps_p, steps_n):
    """Held inputs in frame order: ends, each side of every threshold, random."""
    ends = [-1.05 * VREF, -VREF, -VREF + LSB_V / 2, VREF - LSB_V / 2, VREF, 1.05 * VREF]
    levels = thresholds(steps_p, steps_n)
    beside = levels[:, None] + np.array([-BESIDE_V, BESIDE_V])
    generator = np.random.default_rng(SEED)
    random = generator.uniform(-VREF, VREF, RANDOM_FRAMES)
    return np.concatenate([ends, beside.ravel(), random]), len(levels)


def decision_word(decisions):
    """Decisions 1 to 10 as the DP word of sar_ctrl (bit k-1 for decision k)."""
    bits = 1 << np.arange(len(search.JUMPS))
    return (decisions[:-1].astype(int) * bits[:, None]).sum(axis=0)


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = search.ideal_steps(vref=VREF)
    inputs, threshold_count = frame_inputs(steps, steps)
    decisions, codes = search.convert(inputs, steps, steps)
    words = decision_word(decisions)

    with open(folder / STEPS_NAME, "w") as out:
        for step_p, step_n in zip(steps, steps):
            out.write(f"{step_p:.17e} {step_n:.17e}\n")
    with open(folder / STIMULUS_NAME, "w") as out:
        out.write(f"{len(inputs)}\n")
        for value, code, word in zip(inputs, codes, words):
            out.write(f"{value:.17e} {code:4d} {word:4d}\n")
    return len(inputs), threshold_count


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: stimulus.py FOLDER")
    frames, threshold_count = write(argv[1])
    print(f"thresholds = {threshold_count}")
    print(f"frames = {frames}")


if __name__ == "__main__":
    main(sys.argv)
