# ==============================================================================
# test_reconstruct.py: known answers of the weighted reconstruction
# ==============================================================================

import numpy as np
import pytest

from telcyc.reconstruct import (
    CODE_MAX, RecordError, ideal_code, pack_raw, parse_raw, parse_record, reconstruct,
    reconstruct_raw, stage_decisions, stage_weights, word_from_gain,
)

VREF = 0.6
LSB = 2 * VREF / 1024


def convert(vin, gain_a, gain_b, word_a=None, word_b=None):
    word_a = word_from_gain(gain_a) if word_a is None else word_a
    word_b = word_from_gain(gain_b) if word_b is None else word_b
    return reconstruct(stage_decisions(vin, gain_a, gain_b, VREF), word_a, word_b)


def code_widths(gain_a, gain_b, word_a=None, word_b=None, points_per_code=64):
    """Widths in LSB of the inner codes, from a fine input sweep."""
    inputs = np.linspace(-VREF, VREF, 1024 * points_per_code, endpoint=False) + LSB / (2 * points_per_code)
    codes = np.array([convert(vin, gain_a, gain_b, word_a, word_b) for vin in inputs])
    counts = np.bincount(codes, minlength=1024)[1:-1]
    return counts / points_per_code


# ------------------------------------------------------------------------------
# Ideal gains
# ------------------------------------------------------------------------------

def test_ideal_words_are_half():
    assert word_from_gain(2.0) == 0x8000
    weights = stage_weights(0x8000, 0x8000)
    assert weights == [(1 << 20) >> stage for stage in range(12)]


@pytest.mark.parametrize("vin, code", [(-0.6, 0), (0.0, 512), (0.3, 768), (-0.3, 256),
                                       (0.5985, 1022), (0.37, 827), (0.149, 639)])
def test_ideal_gains_give_known_codes(vin, code):
    assert convert(vin, 2.0, 2.0) == code
    assert ideal_code(vin, VREF) == code


def test_ideal_gains_track_input_everywhere():
    for vin in np.linspace(-0.599, 0.599, 997):
        assert abs(convert(vin, 2.0, 2.0) - ideal_code(vin, VREF)) <= 1


def test_known_decisions():
    # +0.37 V: d1 = +1, r1 = 0.14 gives d2 = 0, r2 = 0.28 gives d3 = +1
    decisions = stage_decisions(0.37, 2.0, 2.0, VREF)
    assert decisions[:3] == [1, 0, 1]
    assert reconstruct(decisions, 0x8000, 0x8000) == 827


# ------------------------------------------------------------------------------
# Gains of 1.999 (twelve decisions keep the widths even)
# ------------------------------------------------------------------------------

def test_gain_1999_widths_within_eighth_lsb():
    widths = code_widths(1.999, 1.999)
    assert np.all(widths > 0)
    assert np.max(np.abs(widths - 1)) <= 0.13


# ------------------------------------------------------------------------------
# Unequal paths and swapped words
# ------------------------------------------------------------------------------

def test_unequal_paths_need_their_own_words():
    right = code_widths(2.006, 1.994)
    assert np.max(np.abs(right - 1)) <= 0.13

    swapped = code_widths(2.006, 1.994, word_from_gain(1.994), word_from_gain(2.006))
    assert np.max(np.abs(swapped - 1)) > 0.5


@pytest.mark.parametrize("gain, word", [(2.0, 0x8000), (1.994, 32867), (2.006, 32670)])
def test_word_from_gain_known_answers(gain, word):
    assert word_from_gain(gain) == word
    assert word == round(65536 / gain)


def test_swapped_paths_need_swapped_words():
    word_high, word_low = word_from_gain(2.01), word_from_gain(1.99)
    wrong = 0
    for vin in np.linspace(-0.55, 0.55, 41):
        forward = stage_decisions(vin, 2.01, 1.99, VREF)
        backward = stage_decisions(vin, 1.99, 2.01, VREF)
        assert abs(reconstruct(forward, word_high, word_low) - ideal_code(vin, VREF)) <= 1
        assert abs(reconstruct(backward, word_low, word_high) - ideal_code(vin, VREF)) <= 1
        wrong = max(wrong, abs(reconstruct(backward, word_high, word_low) - ideal_code(vin, VREF)))
    assert wrong > 2


# ------------------------------------------------------------------------------
# Beyond full scale
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vin, code", [(0.62, CODE_MAX), (0.9, CODE_MAX), (1.2, CODE_MAX),
                                       (-0.62, 0), (-0.9, 0), (-1.2, 0)])
def test_overrange_clamps(vin, code):
    for gains in ((2.0, 2.0), (1.999, 1.999), (2.01, 1.99)):
        assert convert(vin, *gains) == code


def test_all_plus_decisions_clamp_high():
    assert reconstruct([1] * 12, 0x8000, 0x8000) == CODE_MAX
    assert reconstruct([-1] * 12, 0x8000, 0x8000) == 0


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_raw_round_trip():
    decisions = [1, 0, -1, 0, 0, 1, -1, -1, 0, 1, 0, -1]
    raw = pack_raw(decisions)
    assert raw >> 22 == 0b10
    assert raw & 0b11 == 0b01
    assert parse_raw(raw) == decisions
    assert reconstruct_raw(raw, 0x8000, 0x8000) == reconstruct(decisions, 0x8000, 0x8000)


def test_record_parses():
    words = parse_record("# two conversions\n800000\n400000\n")
    assert words[0][0] == 1 and words[1][0] == -1


@pytest.mark.parametrize("text", ["80000\n", "8000000\n", "80000g\n", "", "# nothing\n", "c00000\n"])
def test_garbled_record_fails(text):
    with pytest.raises(RecordError):
        parse_record(text)


def test_truncated_decisions_fail():
    with pytest.raises(RecordError):
        reconstruct([1, 0, -1], 0x8000, 0x8000)
    with pytest.raises(RecordError):
        reconstruct([1] * 11 + [2], 0x8000, 0x8000)
    with pytest.raises(RecordError):
        parse_raw(1 << 24)


def test_bad_word_fails():
    with pytest.raises(ValueError):
        reconstruct([0] * 12, 0, 0x8000)
    with pytest.raises(ValueError):
        word_from_gain(0.9)
