# ==============================================================================
# residue.py: path gains from residue records
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from telcyc.reconstruct import CODE_BITS, DECISIONS, check_decisions

# The residue fit may leave this much unexplained before the record is refused
FIT_LIMIT = 2e-3


class ResidueError(ValueError):
    """A residue record that gives no trustworthy path gain."""


@dataclass
class PathFit:
    gain: float
    levels: dict
    rms: float
    carried: float = 0.0

    @property
    def offset(self):
        """Residue offset at the middle decision, or the mean of the levels present."""
        return self.levels.get(0, float(np.mean(list(self.levels.values()))))

    @property
    def reference(self):
        """Reference as the half span of the +1 and -1 levels over G - 1, if both occur."""
        if 1 not in self.levels or -1 not in self.levels:
            return float("nan")
        return (self.levels[-1] - self.levels[1]) / 2 / (self.gain - 1)


def fit_path(pairs):
    """Fit r_k = G r_k-1 + V(d_k) + c d_k-1 over (r_k-1, d_k, r_k, d_k-1) of one path.

    Each decision value gets its own level V(d), because the three reference
    connections of a stage inject unequal charge. G is the capacitor ratio that
    the weight word carries; the levels are not corrected by the words. c is the
    charge that the other path's plates carry over from its own decision d_k-1,
    when they move from their references to the OTA output to sample r_k; a
    record whose d_k-1 never varies fits without it.
    """
    if len(pairs) < 4:
        raise ResidueError(f"{len(pairs)} residues are too few for a fit")
    if any(len(pair) != 4 for pair in pairs):
        raise ResidueError("each residue needs its previous residue, both decisions and itself")
    previous, decision, residue, carried = (np.array(column, dtype=float) for column in zip(*pairs))
    if not (np.all(np.isfinite(previous)) and np.all(np.isfinite(residue))):
        raise ResidueError("a residue is not a number")

    values = sorted(set(int(value) for value in decision))
    columns = [previous] + [(decision == value).astype(float) for value in values]
    if np.ptp(carried) > 0:
        columns.append(carried)
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise ResidueError("residues do not span enough levels for a fit; add inputs")
    solution, *_ = np.linalg.lstsq(matrix, residue, rcond=None)
    error = residue - matrix @ solution
    rms = float(np.sqrt(np.mean(error ** 2)))
    if rms > FIT_LIMIT:
        raise ResidueError(f"residue fit leaves {rms * 1e3:.2f} mV rms; the record is not a clean stage")

    levels = {value: float(level) for value, level in zip(values, solution[1:1 + len(values)])}
    coupling = float(solution[-1]) if len(columns) > 1 + len(values) else 0.0
    return PathFit(float(solution[0]), levels, rms, coupling)


def path_pairs(frames):
    """Split (residues r0..r11, decisions d1..d12) frames into path A and path B records of
    (r_k-1, d_k, r_k, d_k-1).

    r1 is left out: path B forms it from its own input sample, while r0 is path A's
    copy of the input, and the two differ by the paths' sampling offsets.
    """
    path_a = []
    path_b = []
    for residues, decisions in frames:
        if len(residues) != DECISIONS:
            raise ResidueError(f"a frame holds {len(residues)} residues, expected {DECISIONS}")
        check_decisions(decisions)
        for stage in range(2, DECISIONS):
            record = (residues[stage - 1], decisions[stage - 1], residues[stage], decisions[stage - 2])
            (path_b if stage % 2 else path_a).append(record)
    return path_a, path_b


def fit_paths(frames):
    path_a, path_b = path_pairs(frames)
    return fit_path(path_a), fit_path(path_b)


# ------------------------------------------------------------------------------
# Levels against the reconstruction
# ------------------------------------------------------------------------------

def level_errors(fit, vref):
    """Each fitted level's distance from the d (1 - G) Vref that the reconstruction assumes."""
    return {value: level + value * (fit.gain - 1) * vref for value, level in fit.levels.items()}


def input_referred_lsb(error, gains_before, vref, bits=CODE_BITS):
    """A residue error as seen at the input, in LSB, behind the gains of earlier residues."""
    return error / float(np.prod(gains_before)) / (2 * vref / (1 << bits))


def first_residue_errors(frames, fit_b):
    """r1 against path B's fit applied to r0, path A's held copy of the input.

    r1 comes from path B's own sample, so this is the difference between the two paths'
    input samples, times G. A frame whose d1 took a value that path B never took later has
    no level to compare with and is left out.
    """
    errors = []
    for residues, decisions in frames:
        if decisions[0] in fit_b.levels:
            errors.append(residues[1] - fit_b.gain * residues[0] - fit_b.levels[decisions[0]])
    errors = np.array(errors, dtype=float)
    if not np.all(np.isfinite(errors)):
        raise ResidueError("a first residue is not a number")
    return errors
