# ==============================================================================
# test_residue.py: known answers of the path gain fit
# ==============================================================================

import numpy as np
import pytest

from telcyc.reconstruct import word_from_gain
from telcyc.residue import (
    ResidueError, first_residue_errors, fit_paths, input_referred_lsb, level_errors,
)

VREF = 0.6


def stage_frame(vin, gain_a, gain_b, offset_a=0.0, offset_b=0.0, noise=0.0, seed=1, skew=None,
                hold_offset=0.0, carry=0.0):
    """Residues r0..r11 and decisions d1..d12 of a stage with known paths.

    r0 is path A's held copy of the input, off by hold_offset; path B amplifies its own.
    Each residue from r2 on also carries carry times the other path's decision before.
    """
    generator = np.random.default_rng(seed)
    residues = [vin + hold_offset]
    decisions = []
    for stage in range(1, 13):
        decision = 1 if residues[-1] > VREF / 4 else -1 if residues[-1] < -VREF / 4 else 0
        decisions.append(decision)
        if stage == 12:
            break
        level = residues[-1] if stage > 1 else vin
        gain, offset = (gain_b, offset_b) if stage % 2 else (gain_a, offset_a)
        residue = gain * level - decision * (gain - 1) * VREF + offset + noise * generator.normal()
        residue += (skew or {}).get(decision, 0.0)
        if stage > 1:
            residue += carry * decisions[-2]
        residues.append(residue)
    return residues, decisions


INPUTS = [-0.55, -0.31, -0.12, 0.07, 0.22, 0.43]


@pytest.mark.parametrize("gain_a, gain_b", [(2.006, 1.994), (1.994, 2.006), (1.97, 2.0)])
def test_fit_recovers_each_path(gain_a, gain_b):
    frames = [stage_frame(vin, gain_a, gain_b, 1e-3, -2e-3) for vin in INPUTS]
    fit_a, fit_b = fit_paths(frames)
    assert fit_a.gain == pytest.approx(gain_a, abs=1e-9)
    assert fit_b.gain == pytest.approx(gain_b, abs=1e-9)
    assert fit_a.offset == pytest.approx(1e-3, abs=1e-9)
    assert fit_b.offset == pytest.approx(-2e-3, abs=1e-9)
    assert fit_a.reference == pytest.approx(VREF, rel=1e-9)


def test_unequal_reference_levels_keep_the_gain():
    # charge injection that differs by decision: +1.5 mV at d = +1, -0.7 mV at d = 0
    skew = {1: 1.5e-3, 0: -0.7e-3}
    frames = [stage_frame(vin, 2.004, 1.996, skew=skew) for vin in INPUTS]
    fit_a, fit_b = fit_paths(frames)
    assert fit_a.gain == pytest.approx(2.004, abs=1e-9)
    assert fit_b.gain == pytest.approx(1.996, abs=1e-9)
    assert fit_a.levels[0] == pytest.approx(-0.7e-3, abs=1e-9)
    assert fit_a.rms < 1e-9


def test_path_b_first_residue_is_not_fitted_on_path_a_hold():
    frames = [stage_frame(vin, 2.002, 1.997, hold_offset=3e-3) for vin in INPUTS]
    fit_a, fit_b = fit_paths(frames)
    assert fit_b.gain == pytest.approx(1.997, abs=1e-9)
    assert fit_b.rms < 1e-9


def test_fit_with_noise_within_budget():
    frames = [stage_frame(vin, 2.004, 1.998, noise=1e-4, seed=index) for index, vin in enumerate(INPUTS)]
    fit_a, fit_b = fit_paths(frames)
    assert abs(fit_a.gain - 2.004) / 2.004 < 2e-4
    assert abs(fit_b.gain - 1.998) / 1.998 < 2e-4


def test_single_decision_value_still_gives_gain():
    # inputs this close to zero keep every decision at 0, so K can't be fitted
    frames = [stage_frame(vin, 2.003, 1.997, 1e-5, -1e-5) for vin in (-5e-5, 7e-5)]
    assert all(decision == 0 for _, decisions in frames for decision in decisions)
    fit_a, fit_b = fit_paths(frames)
    assert fit_a.gain == pytest.approx(2.003, abs=1e-9)
    assert fit_b.gain == pytest.approx(1.997, abs=1e-9)


def test_dirty_record_fails():
    frames = [stage_frame(vin, 2.0, 2.0, noise=2e-2, seed=index) for index, vin in enumerate(INPUTS)]
    with pytest.raises(ResidueError):
        fit_paths(frames)


def test_short_record_fails():
    residues, decisions = stage_frame(0.1, 2.0, 2.0)
    with pytest.raises(ResidueError):
        fit_paths([(residues[:6], decisions)])
    with pytest.raises(ValueError):
        fit_paths([(residues, decisions[:11])])


def test_nan_residue_fails():
    frames = [stage_frame(vin, 2.0, 2.0) for vin in INPUTS]
    frames[2][0][5] = float("nan")
    with pytest.raises(ResidueError):
        fit_paths(frames)


def test_swapped_paths_swap_the_words():
    forward = fit_paths([stage_frame(vin, 2.006, 1.994) for vin in INPUTS])
    backward = fit_paths([stage_frame(vin, 1.994, 2.006) for vin in INPUTS])
    words = [word_from_gain(fit.gain) for fit in forward]
    swapped = [word_from_gain(fit.gain) for fit in backward]
    assert words[0] != words[1]
    assert swapped == words[::-1]


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_level_errors_known_answer():
    # +0.12 mV on the +1 level of path A, -0.2 mV on the -1 level of both paths
    skew = {1: 0.12e-3, -1: -0.2e-3}
    frames = [stage_frame(vin, 2.004, 1.996, skew=skew) for vin in INPUTS]
    fit_a, fit_b = fit_paths(frames)
    errors_a = level_errors(fit_a, VREF)
    errors_b = level_errors(fit_b, VREF)
    assert errors_a[1] == pytest.approx(0.12e-3, abs=1e-9)
    assert errors_a[0] == pytest.approx(0.0, abs=1e-9)
    assert errors_a[-1] == pytest.approx(-0.2e-3, abs=1e-9)
    assert errors_b[-1] == pytest.approx(-0.2e-3, abs=1e-9)
    assert fit_a.levels[1] == pytest.approx(-(2.004 - 1) * VREF + 0.12e-3, abs=1e-9)


def test_level_error_referred_to_the_input():
    lsb = 2 * VREF / 1024
    assert input_referred_lsb(lsb, [2.0], VREF) == pytest.approx(0.5)
    assert input_referred_lsb(-lsb, [2.0, 2.0], VREF) == pytest.approx(-0.25)


def test_first_residue_error_is_the_sampling_offset():
    frames = [stage_frame(vin, 2.002, 1.997, hold_offset=3e-4) for vin in INPUTS]
    _, fit_b = fit_paths(frames)
    errors = first_residue_errors(frames, fit_b)
    # r0 reads 0.3 mV high, so path B's fit predicts r1 that much times G too high
    assert errors == pytest.approx(-1.997 * 3e-4, abs=1e-9)


def test_first_residue_skips_a_decision_path_b_never_took():
    frames = [stage_frame(vin, 2.002, 1.997, hold_offset=3e-4) for vin in INPUTS]
    _, fit_b = fit_paths(frames)
    fit_b.levels.pop(frames[0][1][0])
    errors = first_residue_errors(frames, fit_b)
    kept = [frame for frame in frames if frame[1][0] in fit_b.levels]
    assert len(errors) == len(kept) < len(frames)
    assert errors == pytest.approx(-1.997 * 3e-4, abs=1e-9)


def test_fit_takes_the_other_paths_decision_apart():
    frames = [stage_frame(vin, 2.001, 1.999, 1e-3, -1e-3, carry=65e-6) for vin in INPUTS]
    fit_a, fit_b = fit_paths(frames)
    assert fit_a.gain == pytest.approx(2.001, abs=1e-9)
    assert fit_b.gain == pytest.approx(1.999, abs=1e-9)
    assert fit_a.carried == pytest.approx(65e-6, abs=1e-12)
    assert fit_b.carried == pytest.approx(65e-6, abs=1e-12)
    assert fit_a.rms < 1e-9


def test_fit_without_a_carried_term_reads_none():
    frames = [stage_frame(vin, 2.001, 1.999) for vin in INPUTS]
    fit_a, _ = fit_paths(frames)
    assert fit_a.carried == pytest.approx(0.0, abs=1e-12)
    assert fit_a.gain == pytest.approx(2.001, abs=1e-9)
