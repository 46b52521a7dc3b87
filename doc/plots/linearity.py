#!/usr/bin/env python3
# =============================================================================
# linearity.py   model DNL and INL against code at each corner
# =============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="DNL and INL of the model's static transfer at each corner")
    parser.add_argument("--run", type=Path, default=records.RUN, help="sign-off run folder")
    parser.add_argument("--corners", nargs="+", default=list(records.CORNERS))
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    arguments = parser.parse_args()

    try:
        parameters = records.load_corners(arguments.run, arguments.corners)
        results = {corner: records.ramp(values) for corner, values in parameters.items()}
    except records.RecordError as error:
        raise SystemExit(f"doc/plots/linearity.py: {error}")

    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    for corner, linearity in results.items():
        dnl_axes.plot(linearity.codes, linearity.dnl, linewidth=0.6, label=corner)
        inl_axes.plot(linearity.codes, linearity.inl, linewidth=0.6, label=corner)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("Code")
    inl_axes.set_xlim(0, 1023)
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.4, alpha=0.6)
    dnl_axes.legend(loc="upper right", fontsize=7, ncol=len(results))
    dnl_axes.set_title(f"Model static transfer, noise off, endpoint method ({arguments.run})", fontsize=9)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=100)
    for corner, linearity in results.items():
        print(f"{arguments.out}: {corner} largest DNL {records.largest(linearity.dnl, linearity.codes)}, "
              f"largest INL {records.largest(linearity.inl, linearity.codes)} LSB")


if __name__ == "__main__":
    main()
