# =============================================================================
# search.py   the search and weighted sum of sar_ctrl
# =============================================================================

"""The generalized non-binary search on a monotonically switched DAC.

Decision k compares the top plates. When TOPP is above TOPN, DP[k] rises and
weight k of the P side falls from VREF to ground, which lowers TOPP by that
weight's step. Otherwise DN[k] rises and TOPN falls by its own step. The
eleventh decision switches nothing. sar_ctrl adds 2 j_k for every DP[k] that
is high and 1 for the eleventh decision.
"""

import numpy as np

JUMPS = (209, 147, 76, 40, 20, 8, 6, 3, 1, 1)
WEIGHTS = tuple(2 * jump for jump in JUMPS)
UNITS = sum(JUMPS) + 1
DECISIONS = len(JUMPS) + 1


def ideal_steps(vref=0.8, alpha=1.0):
    """Top-plate step of each weight on one side, in volts."""
    return np.array([alpha * vref * jump / UNITS for jump in JUMPS])


def convert(vdiff, steps_p, steps_n, compare=None):
    """Decisions and code for held differential inputs (TOPP - TOPN, volts).

    vdiff may be an array. compare(k, v) returns the decisions of step k
    (0 to 10) for the top-plate differences v, with its offset and noise;
    by default it is the sign of v.
    """
    if compare is None:
        compare = lambda k, v: v > 0
    v = np.array(vdiff, dtype=float, ndmin=1)
    decisions = np.zeros((DECISIONS, v.size), dtype=bool)
    for k in range(len(JUMPS)):
        decisions[k] = compare(k, v)
        v = np.where(decisions[k], v - steps_p[k], v + steps_n[k])
    decisions[-1] = compare(len(JUMPS), v)
    return decisions, weighted_sum(decisions)


def convert_sides(topp, topn, steps_p, steps_n, compare=None, cross_p=None, cross_n=None, kick=(0.0, 0.0)):
    """convert() on both top plates (volts), for a comparator that sees their common mode.

    compare(k, v, cm) returns the decisions of step k for the differences v
    at the common modes cm; by default it is the sign of v. cross_p[k] is
    how far TOPN falls when weight k of the P side switches, and cross_n[k]
    the same for TOPP (zero by default).

    kick = (at_balance, per_unit) is the differential part of the
    comparator's kick on the top plates, TOPP less TOPN, which the comparator
    sees on top of the held difference: at_balance with the same units of
    both sides pulled to VSS, and per_unit more for each unit that the P side
    has pulled down beyond the N side. It is zero by default.
    """
    if compare is None:
        compare = lambda k, v, cm: v > 0
    if cross_p is None:
        cross_p = np.zeros(len(JUMPS))
    if cross_n is None:
        cross_n = np.zeros(len(JUMPS))
    at_balance, per_unit = kick
    p = np.array(topp, dtype=float, ndmin=1)
    n = np.array(topn, dtype=float, ndmin=1)
    # units pulled to VSS on the P side less those on the N side
    imbalance = np.zeros(p.size)
    decisions = np.zeros((DECISIONS, p.size), dtype=bool)
    # what the comparator sees at decision k: the held difference and the kick
    decide = lambda k: compare(k, p - n + at_balance + per_unit * imbalance, (p + n) / 2)
    for k in range(len(JUMPS)):
        decisions[k] = decide(k)
        p = np.where(decisions[k], p - steps_p[k], p - cross_n[k])
        n = np.where(decisions[k], n - cross_p[k], n - steps_n[k])
        imbalance = imbalance + np.where(decisions[k], JUMPS[k], -JUMPS[k])
    decisions[-1] = decide(len(JUMPS))
    return decisions, weighted_sum(decisions)


def weighted_sum(decisions):
    """The code of sar_ctrl from the eleven decisions (one column a frame)."""
    weights = np.array(WEIGHTS + (1,))
    return (weights[:, None] * decisions).sum(axis=0).astype(int)
