# ==============================================================================
# trim.py: path weight words from a code-density ramp
# ==============================================================================

import numpy as np

from telcyc.reconstruct import CODE_BITS, DECISIONS, WORD_BITS, RecordError, parse_record

MIN_HITS      = 16          # conversions a code, over the inner codes
INNER_CODES   = 1022
MIN_END       = 16          # saturated conversions at each end
GAIN_LOW      = 1.96
GAIN_HIGH     = 2.04
WORD_LOW      = round((1 << WORD_BITS) / GAIN_HIGH)
WORD_HIGH     = round((1 << WORD_BITS) / GAIN_LOW)
GRID_POINTS   = 21
REFINE_STEPS  = 9
TREND_DEGREE  = 3
SEGMENTS      = 16          # stretches of the range whose densities are compared
DENSITY_LIMIT = 0.05        # largest departure of a stretch from the mean density


class TrimError(RecordError):
    """A ramp record that can't give the two weight words."""


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

def trim(text):
    """Weight words (weight_a, weight_b) from the text of a ramp record."""
    if not isinstance(text, str):
        raise TrimError(f"a ramp record must be text, got {type(text).__name__}")
    try:
        decisions = parse_record(text)
    except RecordError as error:
        raise TrimError(f"ramp record: {error}") from None
    return trim_decisions(decisions)


def trim_decisions(decisions):
    """Weight words from the decisions d1..d12 of every conversion of a ramp.

    A conversion whose twelve decisions are all +1 (all -1) lies beyond the top
    (bottom) of the range and gives code 1023 (0) under any words. The ramp must
    hold at least MIN_END of each, and at least MIN_HITS conversions a code over
    the 1022 inner codes between them. Order doesn't matter.

    The inputs must be evenly spread, as a ramp linear in time gives them (noise
    and a smooth bow are tolerated). Random inputs at 16 a code wander too much in
    density over wide stretches and can move the words by several tenths of a percent.
    """
    inner = inner_conversions(decision_array(decisions))
    words = search(inner)
    check_density(inner, *words)
    return words


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------

def decision_array(decisions):
    try:
        values = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("decisions are not a table of numbers") from None
    if values.ndim != 2 or values.shape[1] != DECISIONS:
        raise TrimError(f"decisions must be a table of {DECISIONS} columns, got shape {values.shape}")
    if not np.all(np.isin(values, (-1.0, 0.0, 1.0))):
        raise TrimError("a decision is not -1, 0 or +1 (or is not a number)")
    return values.astype(np.int8)


def inner_conversions(decisions):
    needed = MIN_HITS * INNER_CODES
    if decisions.shape[0] < needed + 2 * MIN_END:
        raise TrimError(f"ramp record is too short: {decisions.shape[0]} conversions, "
                        f"at least {needed + 2 * MIN_END} needed for {MIN_HITS} a code")

    top = np.all(decisions == 1, axis=1)
    bottom = np.all(decisions == -1, axis=1)
    for name, count in (("bottom", bottom.sum()), ("top", top.sum())):
        if count < MIN_END:
            raise TrimError(f"ramp doesn't reach the {name} end: {count} saturated conversions, "
                            f"at least {MIN_END} needed")

    inner = decisions[~(top | bottom)]
    if inner.shape[0] < needed:
        raise TrimError(f"ramp record is too short: {inner.shape[0]} conversions inside the range, "
                        f"at least {needed} needed for {MIN_HITS} a code")
    return np.ascontiguousarray(inner.T, dtype=float)


def check_density(inner, word_a, word_b):
    """Refuse a record whose inputs are not spread evenly over the range under the words found.

    The solver straightens the sorted reconstruction, which holds only for a ramp. A ramp
    bowed by 10 LSB moves the density of a stretch by 3.7%, the model's trim ramps by
    under 1%, and a step of 10% in density moves the words by 0.035%.
    """
    values = np.einsum("k,kn->n", stage_coefficients(word_a, word_b)[:, 0], inner)

    # the inner codes 1 to 1022
    edge = 1 - 2.0 ** (1 - CODE_BITS)
    counts, _ = np.histogram(values, bins=SEGMENTS, range=(-edge, edge))
    departure = counts / counts.mean() - 1
    worst = int(np.argmax(np.abs(departure)))
    if abs(departure[worst]) > DENSITY_LIMIT:
        raise TrimError(f"code density is not even over the range: stretch {worst + 1} of {SEGMENTS} holds "
                        f"{departure[worst] * 100:+.1f}% against the mean, more than "
                        f"{DENSITY_LIMIT * 100:.0f}%, so the record is not a ramp")


# ------------------------------------------------------------------------------
# Straightness of the sorted reconstruction
# ------------------------------------------------------------------------------

def stage_coefficients(words_a, words_b):
    """Weights of d1..d12 (rows) for each pair of words (columns), as fractions."""
    fraction_a = np.atleast_1d(np.asarray(words_a, dtype=float)) / (1 << WORD_BITS)
    fraction_b = np.atleast_1d(np.asarray(words_b, dtype=float)) / (1 << WORD_BITS)
    products = [np.ones(np.broadcast(fraction_a, fraction_b).shape)]
    for stage in range(1, DECISIONS):
        products.append(products[-1] * (fraction_b if stage % 2 else fraction_a))
    rows = [products[stage - 1] - products[stage] for stage in range(1, DECISIONS)]
    rows.append(products[-1] / 2)
    return np.array(rows)


def trend_basis(count):
    """Orthonormal Legendre rows up to TREND_DEGREE over the ranks."""
    ranks = np.linspace(-1.0, 1.0, count)
    basis, _ = np.linalg.qr(np.polynomial.legendre.legvander(ranks, TREND_DEGREE))
    return np.ascontiguousarray(basis.T)


def roughness(inner, basis, words_a, words_b):
    """Squared departure of the sorted D from a smooth curve in rank, per pair of words.

    Right words spread the D values of a uniform ramp evenly, so sorted D against
    rank is straight. Wrong words open gaps and overlaps at every decision
    boundary, which a cubic can't follow. A cubic rather than a line is removed,
    so a smooth bow of the ramp itself doesn't pull the words.
    """
    # Products go through einsum, not matmul, because BLAS would spread over
    # every core without gaining time at this size.
    values = np.einsum("km,kn->mn", stage_coefficients(words_a, words_b), inner)
    values.sort(axis=1)
    values -= np.einsum("mk,kn->mn", np.einsum("kn,mn->mk", basis, values), basis)
    return np.einsum("mn,mn->m", values, values) / values.shape[1]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(inner):
    basis = trend_basis(inner.shape[1])

    # coarse grid over gains 1.96 to 2.04
    grid = np.linspace(WORD_LOW, WORD_HIGH, GRID_POINTS)
    table = np.array([roughness(inner, basis, np.full(GRID_POINTS, word_a), grid) for word_a in grid])
    index_a, index_b = np.unravel_index(np.argmin(table), table.shape)
    check_inside("A", index_a, 0, GRID_POINTS - 1)
    check_inside("B", index_b, 0, GRID_POINTS - 1)

    # shrinking 5 x 5 pattern
    word_a, word_b = grid[index_a], grid[index_b]
    step = grid[1] - grid[0]
    offsets = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    for _ in range(REFINE_STEPS):
        words_a, words_b = np.meshgrid(word_a + step * offsets, word_b + step * offsets, indexing="ij")
        best = np.argmin(roughness(inner, basis, words_a.ravel(), words_b.ravel()))
        word_a, word_b = words_a.ravel()[best], words_b.ravel()[best]
        step /= 2

    # best integer neighbour
    near = np.arange(-1, 2)
    words_a, words_b = np.meshgrid(round(word_a) + near, round(word_b) + near, indexing="ij")
    best = np.argmin(roughness(inner, basis, words_a.ravel(), words_b.ravel()))
    word_a, word_b = int(words_a.ravel()[best]), int(words_b.ravel()[best])
    check_inside("A", word_a, WORD_LOW, WORD_HIGH)
    check_inside("B", word_b, WORD_LOW, WORD_HIGH)
    return word_a, word_b


def check_inside(path, value, low, high):
    if not low < value < high:
        raise TrimError(f"path {path} word lands on the edge of the search "
                        f"(gains {GAIN_LOW} to {GAIN_HIGH}), so its gain is out of range "
                        f"or the record is not a clean ramp")
