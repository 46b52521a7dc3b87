# =============================================================================
# redundancy.py   checks a redundant jump vector
# =============================================================================

"""The conditions on the jumps of the generalized non-binary search.

With jumps j_1 .. j_N in units, largest first, the DAC spans 512 units when
1 + sum(j) = 512. Decision k tolerates an error of
r_k = 1 + sum(j_i for i > k) - j_k units, which must not be negative. The
decision weights are 2 j_k, and the last decision adds 1. A vector given
smallest first is read in that order throughout.
"""

UNITS = 512


def tolerances(jumps):
    return [1 + sum(jumps[k + 1:]) - jump for k, jump in enumerate(jumps)]


def weights(jumps):
    return [2 * jump for jump in jumps] + [1]


def problems(jumps, expected_tolerances=None, expected_weights=None):
    """Every broken condition, as sentences; an empty list accepts the vector."""
    jumps = list(jumps)
    expected_tolerances = None if expected_tolerances is None else list(expected_tolerances)
    expected_weights = None if expected_weights is None else list(expected_weights)

    # smallest first: turn every vector round
    if jumps[0] < jumps[-1]:
        jumps = jumps[::-1]
        if expected_tolerances is not None:
            expected_tolerances = expected_tolerances[::-1]
        if expected_weights is not None:
            expected_weights = expected_weights[::-1]

    found = []
    if 1 + sum(jumps) != UNITS:
        found.append(f"1 + sum of jumps is {1 + sum(jumps)}, not {UNITS}")
    for k, tolerance in enumerate(tolerances(jumps), start=1):
        if tolerance < 0:
            found.append(f"jump {k} ({jumps[k - 1]}) exceeds one plus the jumps after it by {-tolerance}")
    if expected_tolerances is not None and expected_tolerances != tolerances(jumps):
        found.append(f"tolerances are {tolerances(jumps)}, not {expected_tolerances}")
    if expected_weights is not None and expected_weights != weights(jumps):
        found.append(f"weights are {weights(jumps)}, not {expected_weights}")
    return found
