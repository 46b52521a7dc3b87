#!/usr/bin/env python3
# =============================================================================
# bench.py   command benches of the model and the noise deck
# =============================================================================

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import converter  # noqa: E402
from search import JUMPS  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

LSB = 0.8 / 512


def describe(parameters):
    """Lines for the run log; none holds an equals sign, so none reads as a figure."""
    mv = lambda values: " ".join(f"{1e3 * value:8.3f}" for value in values)
    lines = [
        f"* model parameters at {parameters.temp_k - 273.15:g} C, from sar_core and the comparator in this run",
        f"* jumps (units)            {' '.join(f'{jump:8d}' for jump in JUMPS)}",
        f"* P steps (mV)             {mv(parameters.steps_p)}",
        f"* N steps (mV)             {mv(parameters.steps_n)}",
        f"* P steps pull TOPN (mV)   {mv(parameters.cross_p)}",
        f"* N steps pull TOPP (mV)   {mv(parameters.cross_n)}",
        f"* alpha P {parameters.alpha(parameters.steps_p):.5f}, alpha N {parameters.alpha(parameters.steps_n):.5f}",
        f"* held top plates at 0.4 V input (V)  P {parameters.held_p:.6f}  N {parameters.held_n:.6f}",
        f"* sampler held error on the sine, terms {', '.join(blocks.SAMPLER_TERMS)} (x in V from 0.4 V, s in V/us)",
        f"* P (mV)  {mv(parameters.sampler_p)}  fit residual {1e3 * parameters.sampler_rms[0]:.4f} mV rms",
        f"* N (mV)  {mv(parameters.sampler_n)}  fit residual {1e3 * parameters.sampler_rms[1]:.4f} mV rms",
        f"* comparator common mode (V)   {' '.join(f'{cm:8.3f}' for cm in parameters.offset_cm)}",
        f"* comparator offset (mV)       {mv(parameters.offset)}",
        f"* comparator noise from .noise, an estimate (mV rms)  {mv(parameters.noise_rms)} at 0 V and 0.4 V"
        if blocks.NOISE_NOT_RUN not in parameters.notes else
        "* comparator noise not run, because the agreement is taken without noise",
        f"* comparator's differential kick (mV)  {1e3 * parameters.kick_at_balance:.3f} with both sides alike,"
        f" {1e3 * parameters.kick_per_unit * blocks.KICK_UNITS:+.3f} more with the {blocks.KICK_UNITS} units"
        f" of P weights 1 to {blocks.KICK_WEIGHTS} pulled down",
        f"* unit capacitor {parameters.unit_f * 1e15:.4f} fF",
        f"* top plates (pF)  P {parameters.ctop_p * 1e12:.4f}  N {parameters.ctop_n * 1e12:.4f}"
        f"  kT/C (uV rms)  P {1e6 * parameters.ktc_rms(parameters.ctop_p):.1f}  N {1e6 * parameters.ktc_rms(parameters.ctop_n):.1f}",
    ]
    return lines


def save(folder, parameters, codes, name):
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in vars(parameters).items()}
    (folder / f"{name}_parameters.json").write_text(json.dumps(record, indent=1))
    np.savetxt(folder / f"{name}_codes.txt", codes, fmt="%d")


# -----------------------------------------------------------------------------
# Sine test
# -----------------------------------------------------------------------------
def bench_model(run):
    start = time.monotonic()
    parameters = blocks.measure(run)
    simulated = time.monotonic() - start
    sndr, sfdr, codes = converter.sine_test(parameters)
    save(run.folder, parameters, codes, "model")
    for line in describe(parameters):
        print(line)
    print(f"* sine of {converter.input_frequency() / 1e3:.2f} kHz at -1 dBFS, 4096 samples, fixed noise seed")
    print(f"* block runs took {simulated:.0f} s and the model {time.monotonic() - start - simulated:.1f} s")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")


# -----------------------------------------------------------------------------
# Agreement with the transistors on the DC set
# -----------------------------------------------------------------------------
def bench_model_agree(run):
    sys.path.insert(0, str(blocks.ROOT / "benches"))
    import adc_dc_post

    decks = {"dc_set": blocks.dc_set_deck(run), **blocks.block_decks(run, noise=False)}
    results = blocks.run_decks(run.folder, decks, jobs=2)
    parameters = blocks.parameters_from(run, results)
    try:
        _, pairs = adc_dc_post.figures(run.folder / adc_dc_post.RECORD_NAME)
    except adc_dc_post.RecordError as error:
        raise blocks.BlockError(f"DC set: {error}") from None

    levels = np.array([level for level, _ in pairs[1:]])
    transistors = np.array([code for _, code in pairs[1:]])
    model = converter.convert(converter.COMMON_MODE + levels / 2, converter.COMMON_MODE - levels / 2, parameters, noise=False)
    difference = model - transistors
    save(run.folder, parameters, model, "model_agree")
    for line in describe(parameters):
        print(line)
    print("* level (V)  transistors  model  difference (LSB), warm-up frame left out")
    for level, measured, modelled, diff in zip(levels, transistors, model, difference):
        print(f"* {level:+.6f}  {measured:5d}  {modelled:5d}  {diff:+d}")
    print(f"max_diff_lsb = {np.abs(difference).max():d}")
    print(f"dc_levels_misplaced = {level_placement(parameters, levels):d}")


# -----------------------------------------------------------------------------
# Placement of the DC set around the decision-4 thresholds
# -----------------------------------------------------------------------------
# benches/dc_levels.py places a pair of levels on either side of the
# thresholds of decision 4 that have no tolerance, from one alpha. Each pair
# must hold the model's own threshold of the corner between its two levels.
def level_placement(parameters, levels):
    sys.path.insert(0, str(blocks.ROOT / "benches"))
    import dc_levels

    thresholds = converter.decision_thresholds(parameters)
    for decision, values in thresholds.items():
        print(f"* decision {decision} changes at (LSB) {' '.join(f'{value / LSB:+9.2f}' for value in values)}")
    pairs = dc_levels.threshold_pairs()
    if not all(np.any(np.isclose(levels, level, atol=1e-6)) for pair in pairs for level in pair):
        raise blocks.BlockError("the DC set of this run does not hold the pairs of benches/dc_levels.py")
    misplaced = 0
    for low, high in pairs:
        centre = (low + high) / 2
        nearest = thresholds[4][np.argmin(np.abs(thresholds[4] - centre))]
        placed = low < nearest < high
        misplaced += not placed
        print(f"* pair {low / LSB:+8.2f} {high / LSB:+8.2f} LSB  decision-4 threshold {nearest / LSB:+8.2f}"
              f"  {'between' if placed else 'OUTSIDE'}")
    return misplaced


# -----------------------------------------------------------------------------
# Comparator noise
# -----------------------------------------------------------------------------
# benches/cmp_noise.sp names the devices whose noise it weighs, and an
# extracted comparator numbers them, so the deck is run with the names that
# this run's netlist gives them.
FIGURE = re.compile(r"^\w+ = \S+$")


def bench_cmp_noise(run):
    control, devices = blocks.noise_control(run)
    text = blocks.bench_deck(run, blocks.NOISE, "cmp_noise: comparator input noise, devices named by this run's netlist",
                             {}, control=control)
    blocks.run_deck_once(run.folder, "cmp_noise", text)
    for group, names in devices.items():
        print(f"* {group}: {' '.join(names)}")
    for line in (run.folder / "cmp_noise.log").read_text(errors="replace").splitlines():
        if FIGURE.match(line.strip()):
            print(line.strip())


BENCHES = {"model": bench_model, "model_agree": bench_model_agree, "cmp_noise": bench_cmp_noise}


def main():
    parser = argparse.ArgumentParser(description="The model's command benches, run through signoff")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    try:
        run = blocks.Run.from_environment()
        BENCHES[arguments.bench](run)
    except (blocks.BlockError, SpectrumError) as error:
        print(f"Error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
