#!/usr/bin/env python3
# =============================================================================
# records.py   model ramp and frequency sweep at each corner
# =============================================================================

import argparse
import dataclasses
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import converter  # noqa: E402
import search  # noqa: E402
import spectrum  # noqa: E402

ROOT           = Path(__file__).resolve().parents[1]
CONFIG         = ROOT / "signoff" / "descentsar.toml"
RUN            = Path("build/signoff/descentsar")
CORNERS        = ("tt", "ss_cold", "ff_hot")

LSB            = converter.FULL_SCALE / 512
CODES          = 1024
POINTS_PER_LSB = 1024
CYCLE_COUNTS   = (1, 21, 205, 511, 1023, 1535, 2007, 2047)

# Parameter fields and their lengths
SIDE_ARRAYS = {
    "steps_p":   len(search.JUMPS),
    "steps_n":   len(search.JUMPS),
    "cross_p":   len(search.JUMPS),
    "cross_n":   len(search.JUMPS),
    "sampler_p": len(blocks.SAMPLER_TERMS),
    "sampler_n": len(blocks.SAMPLER_TERMS),
}
GRIDS    = {"offset_cm": "offset", "noise_cm": "noise_rms"}
SCALARS  = ("held_p", "held_n", "ctop_p", "ctop_n", "temp_k", "vref", "unit_f", "kick_at_balance", "kick_per_unit")
POSITIVE = ("ctop_p", "ctop_n", "temp_k", "vref")


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------
def parameter_file(run, corner):
    return Path(run) / "spec" / "model" / corner / "model_parameters.json"


def reject_constant(name):
    raise ValueError(f"non-finite value {name}")


def numbers_of(path, key, value, length=None):
    if not isinstance(value, list) or not value:
        raise RecordError(f"{path}: {key} is not a list of numbers")
    if not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value):
        raise RecordError(f"{path}: {key} holds an entry that is not a number")
    if length is not None and len(value) != length:
        raise RecordError(f"{path}: {key} has {len(value)} entries, {length} expected")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise RecordError(f"{path}: {key} holds a value that is not finite")
    return array


def load_parameters(path):
    """blocks.Parameters from a model_parameters.json that model/bench.py saved."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        record = json.loads(path.read_text(), parse_constant=reject_constant)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not valid JSON ({error.msg}, line {error.lineno}), truncated or garbled") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise RecordError(f"{path}: not a JSON object of parameters")

    names = [field.name for field in dataclasses.fields(blocks.Parameters)]
    missing = [name for name in names if name not in record]
    unknown = sorted(set(record) - set(names))
    if missing:
        raise RecordError(f"{path}: missing key {', '.join(missing)}")
    if unknown:
        raise RecordError(f"{path}: unknown key {', '.join(unknown)}")

    # arrays of fixed length
    for key, length in SIDE_ARRAYS.items():
        record[key] = numbers_of(path, key, record[key], length)
    record["sampler_rms"] = tuple(numbers_of(path, "sampler_rms", record["sampler_rms"], 2))

    # common-mode grids and their values
    for grid, values in GRIDS.items():
        record[grid] = numbers_of(path, grid, record[grid])
        record[values] = numbers_of(path, values, record[values], len(record[grid]))
        if np.any(np.diff(record[grid]) <= 0):
            raise RecordError(f"{path}: {grid} does not rise strictly")

    # scalars
    for key in SCALARS:
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{path}: {key} is not a finite number")
    for key in POSITIVE:
        if record[key] <= 0:
            raise RecordError(f"{path}: {key} is {record[key]}, it must be positive")
    if np.any(record["steps_p"] <= 0) or np.any(record["steps_n"] <= 0):
        raise RecordError(f"{path}: a DAC step is not positive")
    if not isinstance(record["notes"], list):
        raise RecordError(f"{path}: notes is not a list")

    return blocks.Parameters(**record)


def load_corners(run, corners):
    run = Path(run)
    if not run.is_dir():
        raise RecordError(f"run folder {run} is missing")
    return {corner: load_parameters(parameter_file(run, corner)) for corner in corners}


def sndr_limit():
    """The minimum of the sign-off row sndr_model_nominal, in dB."""
    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{CONFIG}: {error}") from None
    for row in config.get("spec", []):
        if row.get("name") == "sndr_model_nominal" and isinstance(row.get("min"), (int, float)):
            return float(row["min"])
    raise RecordError(f"{CONFIG}: no row sndr_model_nominal with a minimum")


# -----------------------------------------------------------------------------
# Static ramp
# -----------------------------------------------------------------------------
@dataclasses.dataclass
class Linearity:
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing: np.ndarray
    folds: int
    drop: int
    fold_v: float
    width_v: float
    span_v: float


def folds_of(codes, step):
    """Non-monotonic steps of a ramp's codes, the largest drop (codes) at one
    of them, and the widest input (V) over which the code stays below the
    highest code before it."""
    codes = np.asarray(codes)
    falls = np.diff(codes)
    below = codes < np.maximum.accumulate(codes)
    widest = 0
    if below.any():
        # lengths of the runs of points below the running maximum
        edges = np.flatnonzero(np.diff(np.concatenate(([0], below.astype(np.int8), [0]))))
        widest = int((edges[1::2] - edges[0::2]).max())
    return int(np.count_nonzero(falls < 0)), int(max(0, -falls.min(initial=0))), widest * step


def ramp(parameters, points_per_lsb=POINTS_PER_LSB):
    """DNL and INL (LSB) of the static transfer, noise off, endpoint method
    over codes 1 to 1022.

    Where the transfer folds back, the width of a code counts every part of
    the ramp that gives it, as the histogram of a slow ramp does. A code is
    missing when no point of the ramp gives it.
    """
    alpha = max(1.0, parameters.alpha(parameters.steps_p), parameters.alpha(parameters.steps_n))
    span = round(1.05 * converter.FULL_SCALE * alpha, 3)
    step = LSB / points_per_lsb
    vdiff = np.arange(-round(span / step), round(span / step) + 1) * step
    codes = converter.convert(converter.COMMON_MODE + vdiff / 2, converter.COMMON_MODE - vdiff / 2,
                              parameters, noise=False)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise RecordError(f"the ramp over +-{span:.3f} V gives codes {codes[0]} to {codes[-1]}, not 0 to {CODES - 1}")

    # transition k: where the ramp has spent its points on codes below k
    counts = np.bincount(codes, minlength=CODES)
    transitions = vdiff[0] - step / 2 + step * np.cumsum(counts)[:-1]
    width = (transitions[-1] - transitions[0]) / (CODES - 2)
    inner = np.arange(1, CODES - 1)
    dnl = counts[inner] * step / width - 1
    inl = (transitions[inner - 1] - transitions[0]) / width - (inner - 1)
    folds, drop, fold_v = folds_of(codes, step)
    return Linearity(codes=inner, dnl=dnl, inl=inl, missing=np.flatnonzero(counts == 0),
                     folds=folds, drop=drop, fold_v=fold_v, width_v=width, span_v=span)


def largest(values, codes):
    index = int(np.argmax(np.abs(values)))
    return f"{values[index]:+.3f} at {codes[index]}"


def ramp_rows(results):
    rows = []
    for corner, linearity in results.items():
        result = "pass" if linearity.missing.size == 0 else f"FAIL, {linearity.missing.size} missing"
        rows.append((corner, str(linearity.missing.size), largest(linearity.dnl, linearity.codes),
                     largest(linearity.inl, linearity.codes), f"{1e3 * linearity.width_v:.4f}",
                     str(linearity.folds), str(linearity.drop), f"{linearity.fold_v / LSB:.3f}", result))
    return rows


def ramp_fragment(run, results):
    span = max(linearity.span_v for linearity in results.values())
    return [
        *paragraph(f"The static transfer of the model (noise off) was swept at {POINTS_PER_LSB} points an "
                   f"LSB over +-{span:.3f} V differential at 0.4 V common mode, from these parameter files:"),
        "",
        *[f"- {parameter_file(run, corner)}" for corner in results],
        "",
        *paragraph("DNL and INL are in LSB by the endpoint method over codes 1 to 1022. The INL of a code "
                   "is the distance of its lower transition from the line through transitions 1 and 1023. "
                   "Where the transfer folds back, the width of a code counts every part of the ramp that "
                   "gives it, and each fold is counted as a non-monotonic step. At each fold the code "
                   "drops by some codes, and stays below the highest code before it over some width of "
                   "the input: the table gives the largest drop and the widest such input, in LSB. The "
                   "results at each corner are given in the table below."),
        "",
        *table(("Corner", "Missing codes", "Largest DNL (LSB)", "Largest INL (LSB)", "Code width (mV)",
                "Non-monotonic steps", "Largest drop (codes)", "Widest fold (LSB)", "Result"),
               ramp_rows(results)),
        "",
        "The missing codes are listed below.",
        "",
        *[line for corner, linearity in results.items()
          for line in textwrap.wrap(f"- {corner}: {', '.join(str(code) for code in linearity.missing) or 'none'}",
                                    width=78, subsequent_indent="  ")],
    ]


# -----------------------------------------------------------------------------
# Frequency sweep
# -----------------------------------------------------------------------------
def input_frequency(cycles):
    return cycles / spectrum.RECORD * converter.SAMPLE_RATE


def sine_codes(parameters, cycles, noise=True, seed=converter.NOISE_SEED):
    """Codes of a -1 dBFS coherent sine of `cycles` periods in 4096 samples,
    as converter.sine_test makes them for its own 2007 cycles."""
    if cycles % 2 == 0 or not 0 < cycles < spectrum.RECORD // 2:
        raise RecordError(f"{cycles} cycles: an odd count from 1 to {spectrum.RECORD // 2 - 1} is needed")
    amplitude = converter.FULL_SCALE * 10 ** (converter.LEVEL_DBFS / 20)
    vdiff = spectrum.coherent_sine(amplitude, cycles, spectrum.RECORD, phase=0.3)
    # slope of the differential input at each sampling edge, in V/us
    slope = (spectrum.coherent_sine(amplitude, cycles, spectrum.RECORD, phase=0.3 + np.pi / 2)
             * 2 * np.pi * input_frequency(cycles) * 1e-6)
    return converter.convert(converter.COMMON_MODE + vdiff / 2, converter.COMMON_MODE - vdiff / 2,
                             parameters, noise, seed, slope / 2, -slope / 2)


def sweep(parameters, cycle_counts=CYCLE_COUNTS):
    figures = {}
    for cycles in cycle_counts:
        try:
            figures[cycles] = spectrum.sndr_sfdr(sine_codes(parameters, cycles), cycles)
        except spectrum.SpectrumError as error:
            raise RecordError(f"{cycles} cycles: {error}") from None
    return figures


def sweep_fragment(run, results, limit):
    corners = list(results)
    cycle_counts = list(next(iter(results.values())))
    sndr_rows, sfdr_rows = [], []
    for cycles in cycle_counts:
        label = [str(cycles), f"{input_frequency(cycles) / 1e3:.3f}"]
        sndr = [results[corner][cycles][0] for corner in corners]
        sfdr = [results[corner][cycles][1] for corner in corners]
        low = [corner for corner, value in zip(corners, sndr) if not value >= limit]
        sndr_rows.append(label + [f"{value:.2f}" for value in sndr] + [", ".join(low) or "none"])
        sfdr_rows.append(label + [f"{value:.2f}" for value in sfdr])
    header = ["Cycles", "Input (kHz)", *corners]
    return [
        *paragraph(f"The model converted a -1 dBFS sine in {spectrum.RECORD} coherent samples at "
                   f"{converter.SAMPLE_RATE / 1e6:g} MS/s, with its kT/C and comparator noise drawn from "
                   f"the fixed seed {converter.NOISE_SEED}, from these parameter files:"),
        "",
        *[f"- {parameter_file(run, corner)}" for corner in corners],
        "",
        *paragraph(f"The SNDR at each input frequency is given in the table below, in dB. The sign-off "
                   f"row sndr_model_nominal asks for at least {limit:g} dB."),
        "",
        *table(header + [f"Below {limit:g} dB"], sndr_rows),
        "",
        "The SFDR is given in the table below, in dB.",
        "",
        *table(header, sfdr_rows),
    ]


# -----------------------------------------------------------------------------
# Tables and the document
# -----------------------------------------------------------------------------
def spoken(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def paragraph(text):
    return textwrap.wrap(text, width=78, break_on_hyphens=False)


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def generated_note(command, run):
    return [f".. Generated by model/records.py {command} from {run} (make model-records).", ""]


def write(path, lines):
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    print(text, end="")


def fragment_body(path, command, run):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != generated_note(command, run)[0]:
        raise RecordError(f"{path} was not written by model/records.py {command} from {run}")
    return lines[2:]


def document(run, corners, ramp_path, sweep_path):
    title = "descentsar: long records of the model"
    return [
        *generated_note("document", run),
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1. Runs",
        "=======",
        "",
        *paragraph(f"These records were made by model/records.py (`make model-records`) from the model "
                   f"parameters of run folder {run}, at the corners {spoken(corners)} without mismatch "
                   "samples. They read the folders of a full sign-off run, so they are made outside CI."),
        "",
        "2. Static transfer",
        "==================",
        "",
        *fragment_body(ramp_path, "ramp", run),
        "",
        "DNL and INL against code are plotted below (doc/plots/linearity.py).",
        "",
        ".. image:: model_linearity.png",
        "",
        "3. SNDR and SFDR against input frequency",
        "========================================",
        "",
        *fragment_body(sweep_path, "sweep", run),
        "",
        *paragraph("The output spectrum of the run folder with the lowest SNDR of the model bench, mismatch "
                   "samples included, is plotted below (doc/plots/spectrum.py)."),
        "",
        ".. image:: model_spectrum.png",
        "",
        "4. Agreement with the transistors",
        "=================================",
        "",
        *paragraph("The codes of the transistor DC set at tt are compared with the model's codes below "
                   "(doc/plots/agreement.py, from the model_agree bench of the same run)."),
        "",
        ".. image:: model_agreement.png",
    ]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="The model's ramp and frequency sweep at each corner of a run")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("ramp", "DNL and INL of the static transfer"),
                        ("sweep", "SNDR and SFDR against input frequency"),
                        ("document", "doc/model_records.rst from the ramp and sweep tables")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--run", type=Path, default=RUN, help=f"sign-off run folder (default {RUN})")
        command.add_argument("--corners", nargs="+", default=list(CORNERS))
        command.add_argument("--out", type=Path, required=True, help="reStructuredText file to write")
        if name == "sweep":
            command.add_argument("--cycles", nargs="+", type=int, default=list(CYCLE_COUNTS))
        if name == "document":
            command.add_argument("--ramp", type=Path, required=True, help="table written by the ramp command")
            command.add_argument("--sweep", type=Path, required=True, help="table written by the sweep command")
    arguments = parser.parse_args()

    try:
        if arguments.command == "document":
            lines = document(arguments.run, arguments.corners, arguments.ramp, arguments.sweep)
        else:
            parameters = load_corners(arguments.run, arguments.corners)
            limit = sndr_limit() if arguments.command == "sweep" else None
            results = {}
            for corner, values in parameters.items():
                try:
                    results[corner] = ramp(values) if limit is None else sweep(values, arguments.cycles)
                except RecordError as error:
                    raise RecordError(f"{corner}: {error}") from None
            if limit is None:
                lines = generated_note("ramp", arguments.run) + ramp_fragment(arguments.run, results)
            else:
                lines = generated_note("sweep", arguments.run) + sweep_fragment(arguments.run, results, limit)
        write(arguments.out, lines)
    except RecordError as error:
        print(f"Error: records.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
