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


def sample(vinp, vinn, parameters, rng=None, slope_p=0.0, slope_n=0.0):
    """Held top plates: the fitted held error of each side against the source's
    level and slope (V/us) at the sampling edge, plus kT/C noise."""
    topp = parameters.held(vinp, np.broadcast_to(slope_p, np.shape(vinp)), "p")
    topn = parameters.held(vinn, np.broadcast_to(slope_n, np.shape(vinn)), "n")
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


def decide(vinp, vinn, parameters, noise=True, seed=NOISE_SEED, slope_p=0.0, slope_n=0.0):
    """Decisions and codes for sampled inputs with their slopes (V/us);
    noise=False leaves kT/C and comparator noise out."""
    sampler_rng = np.random.default_rng([seed, 1]) if noise else None
    comparator_rng = np.random.default_rng([seed, 2]) if noise else None
    topp, topn = sample(vinp, vinn, parameters, sampler_rng, slope_p, slope_n)
    compare = comparator(parameters, comparator_rng)
    kick = (parameters.kick_at_balance, parameters.kick_per_unit)
    return convert_sides(topp, topn, parameters.steps_p, parameters.steps_n, compare, parameters.cross_p, parameters.cross_n, kick)


def convert(vinp, vinn, parameters, noise=True, seed=NOISE_SEED, slope_p=0.0, slope_n=0.0):
    """Codes of decide()."""
    return decide(vinp, vinn, parameters, noise, seed, slope_p, slope_n)[1]


def sine_test(parameters, noise=True, seed=NOISE_SEED):
    """SNDR and SFDR (dB) of a -1 dBFS coherent sine, 2007 cycles in 4096 samples."""
    amplitude = FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    vdiff = coherent_sine(amplitude, CYCLES, RECORD, phase=0.3)
    # slope of the differential input at each sampling edge, in V/us
    slope = coherent_sine(amplitude, CYCLES, RECORD, phase=0.3 + np.pi / 2) * 2 * np.pi * input_frequency() * 1e-6
    codes = convert(COMMON_MODE + vdiff / 2, COMMON_MODE - vdiff / 2, parameters, noise, seed, slope / 2, -slope / 2)
    sndr, sfdr = sndr_sfdr(codes, CYCLES)
    return sndr, sfdr, codes


def input_frequency():
    return CYCLES / RECORD * SAMPLE_RATE


def decision_thresholds(parameters, decisions=(2, 3, 4), points=400001):
    """Differential input levels (V) at which each of the given decisions (1 to 11)
    changes, noise off, from a sweep over the whole input range."""
    vdiff = np.linspace(-FULL_SCALE, FULL_SCALE, points)
    made, _ = decide(COMMON_MODE + vdiff / 2, COMMON_MODE - vdiff / 2, parameters, noise=False)
    found = {}
    for decision in decisions:
        row = made[decision - 1]
        edges = np.flatnonzero(row[1:] != row[:-1])
        found[decision] = (vdiff[edges] + vdiff[edges + 1]) / 2
    return found
