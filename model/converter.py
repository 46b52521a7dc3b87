# =============================================================================
# converter.py   the converter model: sampler, comparator, search
# =============================================================================

import numpy as np

from search import convert_sides
from spectrum import CYCLES, RECORD, coherent_sine, sndr_sfdr

SAMPLE_RATE = 2e6
COMMON_MODE = 0.4
FULL_SCALE = 0.8
LEVEL_DBFS = -1.0
NOISE_SEED = 20070409


def sample(vinp, vinn, parameters, rng=None):
    """Held top plates: the measured pedestal of each side plus kT/C noise."""
    topp = np.asarray(vinp, dtype=float) + parameters.held_p - COMMON_MODE
    topn = np.asarray(vinn, dtype=float) + parameters.held_n - COMMON_MODE
    if rng is not None:
        topp = topp + rng.normal(0, parameters.ktc_rms(parameters.ctop_p), topp.shape)
        topn = topn + rng.normal(0, parameters.ktc_rms(parameters.ctop_n), topn.shape)
    return topp, topn


def comparator(parameters, rng=None):
    """Decision of a comparator whose offset and noise follow the common mode."""

    def compare(k, v, cm):
        threshold = np.interp(cm, parameters.offset_cm, parameters.offset)
        if rng is not None:
            threshold = threshold + rng.normal(0, 1, v.shape) * np.interp(cm, parameters.noise_cm, parameters.noise_rms)
        return v > threshold

    return compare


def convert(vinp, vinn, parameters, noise=True, seed=NOISE_SEED):
    """Codes for sampled inputs; noise=False leaves kT/C and comparator noise out."""
    sampler_rng = np.random.default_rng([seed, 1]) if noise else None
    comparator_rng = np.random.default_rng([seed, 2]) if noise else None
    topp, topn = sample(vinp, vinn, parameters, sampler_rng)
    compare = comparator(parameters, comparator_rng)
    _, codes = convert_sides(topp, topn, parameters.steps_p, parameters.steps_n, compare, parameters.cross_p, parameters.cross_n)
    return codes


def sine_test(parameters, noise=True, seed=NOISE_SEED):
    """SNDR and SFDR (dB) of a -1 dBFS coherent sine, 2007 cycles in 4096 samples."""
    amplitude = FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    vdiff = coherent_sine(amplitude, CYCLES, RECORD, phase=0.3)
    codes = convert(COMMON_MODE + vdiff / 2, COMMON_MODE - vdiff / 2, parameters, noise, seed)
    sndr, sfdr = sndr_sfdr(codes, CYCLES)
    return sndr, sfdr, codes


def input_frequency():
    return CYCLES / RECORD * SAMPLE_RATE
