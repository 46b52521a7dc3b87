#!/usr/bin/env python3
# =============================================================================
# spectrum.py   model output spectrum at the worst run folder
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import converter  # noqa: E402
import spectrum  # noqa: E402

SNDR = re.compile(r"^sndr_db = (\S+)$", re.MULTILINE)
FULL_SCALE_POWER = 512.0**2 / 2


def fail(message):
    raise SystemExit(f"doc/plots/spectrum.py: {message}")


def logged_sndr(folder):
    log = folder / "command.log"
    if not log.is_file():
        fail(f"{log} is missing")
    found = SNDR.findall(log.read_text())
    if len(found) != 1:
        fail(f"{log} holds {len(found)} lines 'sndr_db = ', one expected")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{log}: unread figure sndr_db = {found[0]}")


def codes_of(folder):
    path = folder / "model_codes.txt"
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        codes = np.loadtxt(path, dtype=int, ndmin=1)
    except ValueError as error:
        fail(f"{path}: {error}")
    if codes.size != spectrum.RECORD or codes.min() < 0 or codes.max() > 1023:
        fail(f"{path}: {codes.size} codes from {codes.min()} to {codes.max()}, "
             f"{spectrum.RECORD} codes from 0 to 1023 expected")
    return codes


def main():
    parser = argparse.ArgumentParser(description="Output spectrum of the model bench's folder of lowest SNDR")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/descentsar"), help="sign-off run folder")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    arguments = parser.parse_args()

    # worst folder of the model bench
    if not arguments.run.is_dir():
        fail(f"run folder {arguments.run} is missing")
    benches = arguments.run / "spec" / "model"
    if not benches.is_dir():
        fail(f"{benches} is missing, so the run holds no model bench")
    folders = sorted(path for path in benches.iterdir() if path.is_dir())
    if not folders:
        fail(f"{benches} holds no run folders")
    sndr_of = {folder: logged_sndr(folder) for folder in folders}
    worst = min(sndr_of, key=sndr_of.get)

    codes = codes_of(worst)
    try:
        sndr, sfdr = spectrum.sndr_sfdr(codes, spectrum.CYCLES)
        power = spectrum.power_spectrum(codes)
    except spectrum.SpectrumError as error:
        fail(f"{worst / 'model_codes.txt'}: {error}")
    if abs(sndr - sndr_of[worst]) > 0.01:
        fail(f"{worst}: the codes give an SNDR of {sndr:.3f} dB, the log {sndr_of[worst]:.3f} dB")

    # one-sided spectrum in dBFS, DC left out
    bins = np.arange(1, power.size)
    frequency = bins / spectrum.RECORD * converter.SAMPLE_RATE / 1e3
    dbfs = 10 * np.log10(np.maximum(power[1:], 1e-20) / FULL_SCALE_POWER)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency, dbfs, linewidth=0.6, color="tab:blue",
              label=f"SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dB")
    axes.set_xlim(0, frequency[-1])
    axes.set_ylim(max(dbfs.min() - 5, -160), 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Model output spectrum, {worst.name} (lowest SNDR of {len(folders)} folders)", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=100)
    print(f"{arguments.out}: {worst}, SNDR {sndr:.3f} dB, SFDR {sfdr:.3f} dB")


if __name__ == "__main__":
    main()
