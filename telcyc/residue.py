# ==============================================================================
# residue.py: path gains from residue records
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from telcyc.reconstruct import DECISIONS, check_decisions

# The residue fit may leave this much unexplained before the record is refused
FIT_LIMIT = 2e-3


class ResidueError(ValueError):
    """A residue record that gives no trustworthy path gain."""


@dataclass
class PathFit:
    gain: float
    reference: float
    offset: float
    rms: float
    points: int


def fit_path(pairs):
    """Fit r_k = G r_k-1 - d_k K + c over (r_k-1, d_k, r_k) of one path."""
    if len(pairs) < 4:
        raise ResidueError(f"{len(pairs)} residues are too few for a fit")
    previous, decision, residue = (np.array(column, dtype=float) for column in zip(*pairs))

    # With a single decision value K folds into c, and G is still found
    varied = len(set(decision)) > 1
    columns = [previous, np.ones_like(previous)] + ([-decision] if varied else [])
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise ResidueError("residues do not span enough levels for a fit; add inputs")
    solution, *_ = np.linalg.lstsq(matrix, residue, rcond=None)
    error = residue - matrix @ solution
    rms = float(np.sqrt(np.mean(error ** 2)))
    if rms > FIT_LIMIT:
        raise ResidueError(f"residue fit leaves {rms * 1e3:.2f} mV rms; the record is not a clean stage")

    gain, offset = float(solution[0]), float(solution[1])
    reference = float(solution[2] / (gain - 1)) if varied else float("nan")
    return PathFit(gain, reference, offset, rms, len(pairs))


def path_pairs(frames):
    """Split (residues r0..r11, decisions d1..d12) frames into path A and path B triples."""
    path_a = []
    path_b = []
    for residues, decisions in frames:
        if len(residues) != DECISIONS:
            raise ResidueError(f"a frame holds {len(residues)} residues, expected {DECISIONS}")
        check_decisions(decisions)
        for stage in range(1, DECISIONS):
            triple = (residues[stage - 1], decisions[stage - 1], residues[stage])
            (path_b if stage % 2 else path_a).append(triple)
    return path_a, path_b


def fit_paths(frames):
    path_a, path_b = path_pairs(frames)
    return fit_path(path_a), fit_path(path_b)
