# ==============================================================================
# test_trim.py: weight words from synthetic code-density ramps
# ==============================================================================

from functools import cache

import numpy as np
import pytest

from synthetic_adc import LSB, VREF, SyntheticAdc, raw_words, record_text
from telcyc.linearity import code_density
from telcyc.reconstruct import (
    RecordError, gain_from_word, parse_record, reconstruct, stage_decisions, stage_weights, word_from_gain,
)
from telcyc.trim import WORD_HIGH, WORD_LOW, TrimError, stage_coefficients, trim, trim_decisions

NOISE     = 0.2e-3
TOLERANCE = 5e-4            # relative, on each path's gain


def realistic(gain_a, gain_b, hi_error=0.04, lo_error=0.03, offset=3 * LSB):
    return SyntheticAdc(gain_a, gain_b, VREF / 4 + hi_error, -VREF / 4 + lo_error, offset, NOISE)


def check_words(words, gain_a, gain_b):
    # the fit lands within 4 LSB of each word (0.012 %), well inside the gain tolerance
    for word, gain in zip(words, (gain_a, gain_b)):
        assert gain_from_word(word) == pytest.approx(gain, rel=TOLERANCE)
        assert abs(word - 65536 / gain) <= 4


@cache
def ramp(gain_a, gain_b, hi_error=0.04, lo_error=0.03, offset=3 * LSB):
    """Record text and trimmed words of a realistic converter, 16.5 hits a code."""
    text = realistic(gain_a, gain_b, hi_error, lo_error, offset).ramp_record(16.5, 1.03, seed=11)
    return text, trim(text)


def lines(text):
    return text.splitlines(keepends=True)


# ------------------------------------------------------------------------------
# Synthetic converter
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gains, offset", [((2.0, 2.0), 0.0), ((2.01, 1.99), 0.02), ((1.98, 2.02), -0.03)])
def test_synthetic_stage_matches_reconstruct(gains, offset):
    # a comparator offset in stage_decisions is a shift of both thresholds here
    adc = SyntheticAdc(*gains, VREF / 4 - offset, -VREF / 4 - offset)
    inputs = np.linspace(-0.59, 0.59, 97)
    expected = [stage_decisions(vin, *gains, VREF, offset=offset) for vin in inputs]
    assert adc.decisions(inputs).tolist() == expected


@pytest.mark.parametrize("word_a, word_b", [(0x8000, 0x8000), (32685, 32849), (33098, 32443)])
def test_stage_coefficients_match_reconstruct(word_a, word_b):
    weights = stage_weights(word_a, word_b)
    expected = [weights[stage - 1] - weights[stage] for stage in range(1, 12)] + [weights[-1] / 2]
    coefficients = stage_coefficients(word_a, word_b)[:, 0] * (1 << 20)
    assert np.allclose(coefficients, expected, rtol=0, atol=12)


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_a, gain_b", [(2.005, 1.995), (1.995, 2.005)])
def test_half_percent_path_error_is_trimmed(gain_a, gain_b):
    _, words = ramp(gain_a, gain_b)
    check_words(words, gain_a, gain_b)


@pytest.mark.parametrize("gain_a, gain_b, hi_error, lo_error, offset",
                         [(1.98, 2.02, 0.05, 0.05, -5 * LSB), (2.02, 1.98, -0.05, -0.05, 5 * LSB)])
def test_extreme_gains_and_thresholds_are_trimmed(gain_a, gain_b, hi_error, lo_error, offset):
    _, words = ramp(gain_a, gain_b, hi_error, lo_error, offset)
    check_words(words, gain_a, gain_b)


def test_swapped_gains_mirror_the_words():
    _, (forward_a, forward_b) = ramp(2.005, 1.995)
    _, (backward_a, backward_b) = ramp(1.995, 2.005)
    assert forward_a < forward_b
    assert abs(forward_a - backward_b) <= 2
    assert abs(forward_b - backward_a) <= 2


def test_record_order_does_not_matter():
    text, words = ramp(2.005, 1.995)
    shuffled = list(np.random.default_rng(5).permutation(lines(text)))
    assert trim("".join(shuffled)) == words


def test_trimmed_words_make_the_ramp_linear():
    # the noise of 16.5 hits a code leaves about 0.4 LSB of DNL even with the true words
    text, (word_a, word_b) = ramp(2.005, 1.995)
    decisions = parse_record(text)
    trimmed = code_density([reconstruct(word, word_a, word_b) for word in decisions])
    true = code_density([reconstruct(word, word_from_gain(2.005), word_from_gain(1.995)) for word in decisions])
    nominal = code_density([reconstruct(word, 0x8000, 0x8000) for word in decisions])
    assert trimmed.missing == []
    assert trimmed.dnl_max < min(true.dnl_max + 0.05, 0.5)
    assert trimmed.inl_max < min(true.inl_max + 0.05, 0.5)
    assert nominal.missing and nominal.inl_max > 1.5


def test_decisions_give_the_same_words_as_text():
    text, words = ramp(2.005, 1.995)
    assert trim_decisions(np.array(parse_record(text))) == words


def bowed_ramp(bow, hits_per_code=16.5, overrange=1.03):
    """Ramp record whose middle lies bow LSB above the straight line through its ends."""
    count = int(round(hits_per_code * 1024 * overrange))
    place = np.linspace(-1.0, 1.0, count)
    vin = overrange * VREF * place + bow * LSB * (1 - place ** 2)
    return record_text(realistic(2.005, 1.995).decisions(vin, seed=11))


@pytest.mark.parametrize("bow", [1, 5, 10, -10])
def test_bowed_ramp_keeps_the_words(bow):
    # a line in place of the cubic moves the words by 0.05% at a bow of 1 LSB
    straight = [gain_from_word(word) for word in ramp(2.005, 1.995)[1]]
    bowed = [gain_from_word(word) for word in trim(bowed_ramp(bow))]
    assert bowed == pytest.approx(straight, rel=1e-4)


# ------------------------------------------------------------------------------
# Refused ramps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_a, gain_b", [(2.06, 2.0), (2.0, 1.94)])
def test_gain_outside_the_search_fails(gain_a, gain_b):
    with pytest.raises(TrimError, match="edge"):
        trim(realistic(gain_a, gain_b).ramp_record(16.5, 1.03))


def test_few_lines_fail():
    text, _ = ramp(2.005, 1.995)
    with pytest.raises(TrimError, match="too short"):
        trim("".join(lines(text)[:5]))


@pytest.mark.parametrize("keep, end", [(slice(None, -1500), "top"), (slice(1500, None), "bottom")])
def test_ramp_cut_short_of_an_end_fails(keep, end):
    text = realistic(2.005, 1.995).ramp_record(20, 1.03)
    with pytest.raises(TrimError, match=f"{end} end"):
        trim("".join(lines(text)[keep]))


@pytest.mark.parametrize("end, word", [("top", 0b10), ("bottom", 0b01)])
def test_few_saturated_conversions_at_an_end_fail(end, word):
    text, _ = ramp(2.005, 1.995)
    saturated = f"{int(raw_words(np.full((1, 12), 1 if word == 0b10 else -1))[0]):06x}\n"
    kept = [line for line in lines(text) if line != saturated]
    assert len(lines(text)) - len(kept) > 200
    with pytest.raises(TrimError, match=f"{end} end: 5 saturated"):
        trim("".join(kept + [saturated] * 5))


def test_ramp_inside_the_range_fails():
    text = realistic(2.005, 1.995).ramp_record(20, 0.95)
    with pytest.raises(TrimError, match="bottom end"):
        trim(text)


def test_uneven_ramp_fails():
    # a fifth more conversions below the middle than above it
    count = int(round(16.5 * 512 * 1.03))
    vin = np.concatenate([np.linspace(-1.03 * VREF, 0, int(1.2 * count)), np.linspace(0, 1.03 * VREF, count)])
    text = record_text(realistic(2.005, 1.995).decisions(vin, seed=11))
    with pytest.raises(TrimError, match="not even"):
        trim(text)


def test_sine_record_fails():
    count = 20000
    vin = 1.03 * VREF * np.sin(2 * np.pi * 37 * np.arange(count) / count)
    with pytest.raises(TrimError, match="not even"):
        trim(record_text(realistic(2.005, 1.995).decisions(vin, seed=11)))


def test_sparse_ramp_fails():
    # long enough in lines, but 1.5 times full scale leaves 11 hits an inner code
    text = realistic(2.005, 1.995).ramp_record(11, 1.5)
    assert len(lines(text)) > 16 * 1024
    with pytest.raises(TrimError, match="inside the range"):
        trim(text)


@pytest.mark.parametrize("line", ["80000g\n", "c00000\n", "8000000\n", "80000\n"])
def test_garbled_record_fails(line):
    text, _ = ramp(2.005, 1.995)
    damaged = lines(text)
    damaged[99] = line
    with pytest.raises(TrimError, match="line 100") as failure:
        trim("".join(damaged))
    assert isinstance(failure.value, RecordError)


@pytest.mark.parametrize("record", [None, "", "# no words\n", b"800000\n"])
def test_missing_record_fails(record):
    with pytest.raises(TrimError):
        trim(record)


@pytest.mark.parametrize("damage", ["nan", "two", "columns", "empty", "none"])
def test_damaged_decisions_fail(damage):
    decisions = realistic(2.005, 1.995).decisions(np.linspace(-0.62, 0.62, 17000)).astype(float)
    if damage == "nan":
        decisions[500, 3] = np.nan
    elif damage == "two":
        decisions[500, 3] = 2
    elif damage == "columns":
        decisions = decisions[:, :11]
    elif damage == "empty":
        decisions = decisions[:0]
    else:
        decisions = None
    with pytest.raises(TrimError):
        trim_decisions(decisions)


def test_search_range_holds_the_gains():
    assert gain_from_word(WORD_LOW) == pytest.approx(2.04, abs=1e-4)
    assert gain_from_word(WORD_HIGH) == pytest.approx(1.96, abs=1e-4)
