# ==============================================================================
# test_linearity.py: known answers of the code-density and sine measurements
# ==============================================================================

import numpy as np
import pytest

from synthetic_adc import quantize
from telcyc.linearity import LinearityError, code_density, sndr, spectrum

CODES   = 8192
CYCLES  = 1021
FULL    = 1 - 2.0 ** -12


def ramp_codes(widths, ends=40):
    """Codes of a ramp whose inner code c (1..1022) holds widths[c - 1] hits."""
    hits = np.concatenate([[ends], widths, [ends]]).astype(int)
    codes = np.repeat(np.arange(1024), hits)
    return np.random.default_rng(7).permutation(codes)


def sine(amplitude=FULL, cycles=CYCLES, harmonic=0.0, noise=0.0, seed=3, second=0.0, beside=0.0):
    """Quantized sine; harmonic, second and beside are the third and second harmonics and a
    tone one bin above the signal, relative to it."""
    count = np.arange(CODES)
    phase = 2 * np.pi * cycles * count / CODES + 0.3
    values = amplitude * (np.sin(phase) + harmonic * np.sin(3 * phase) + second * np.sin(2 * phase)
                          + beside * np.sin(2 * np.pi * (cycles + 1) * count / CODES))
    values = values + noise * np.random.default_rng(seed).standard_normal(CODES) / 512
    return quantize(values)


def expected_sndr(amplitude, harmonic=0.0, noise=0.0):
    """Signal over the ideal quantization noise (1/12 LSB^2) plus what was added."""
    signal = (512 * amplitude) ** 2 / 2
    return 10 * np.log10(signal / (1 / 12 + signal * harmonic ** 2 + noise ** 2))


# ------------------------------------------------------------------------------
# DNL and INL
# ------------------------------------------------------------------------------

def test_missing_and_double_codes_known_answer():
    widths = np.full(1022, 16)
    widths[300 - 1] = 0
    widths[600 - 1] = 32
    result = code_density(ramp_codes(widths))

    expected_dnl = np.zeros(1022)
    expected_dnl[300 - 1] = -1
    expected_dnl[600 - 1] = +1
    expected_inl = np.zeros(1022)
    expected_inl[300 - 1:600 - 1] = -1
    assert result.hits_per_code == 16
    assert np.array_equal(result.codes, np.arange(1, 1023))
    assert np.allclose(result.dnl, expected_dnl, rtol=0, atol=1e-9)
    assert np.allclose(result.inl, expected_inl, rtol=0, atol=1e-9)
    assert result.dnl_max == pytest.approx(1, abs=1e-9)
    assert result.inl_max == pytest.approx(1, abs=1e-9)
    assert result.missing == [300]


def test_wide_code_near_the_bottom_known_answer():
    # code 10 twice as wide and nothing given back: the average rises by 1/1022
    widths = np.full(1022, 16)
    widths[10 - 1] = 32
    result = code_density(ramp_codes(widths))

    average = 16 * 1023 / 1022
    assert result.hits_per_code == pytest.approx(average, abs=1e-9)
    assert result.dnl[10 - 1] == pytest.approx(32 / average - 1, abs=1e-9)
    assert result.dnl[11 - 1] == pytest.approx(16 / average - 1, abs=1e-9)
    assert result.inl[9 - 1] == pytest.approx(9 * (16 / average - 1), abs=1e-9)
    assert result.inl[10 - 1] == pytest.approx(9 * (16 / average - 1) + 32 / average - 1, abs=1e-9)
    assert result.inl[-1] == pytest.approx(0, abs=1e-9)
    assert result.inl[10 - 1] > 0.9
    assert result.missing == []


def test_end_codes_stay_out_of_the_average():
    widths = np.full(1022, 16)
    result = code_density(ramp_codes(widths, ends=5000))
    assert result.hits_per_code == 16
    assert result.dnl_max == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("bottom, top", [(40, 0), (0, 40), (40, 8), (3, 40)])
def test_ramp_short_of_an_end_fails(bottom, top):
    codes = ramp_codes(np.full(1022, 16), ends=40)
    hits = np.bincount(codes, minlength=1024)
    hits[0], hits[1023] = bottom, top
    with pytest.raises(LinearityError, match="end"):
        code_density(np.repeat(np.arange(1024), hits))


def test_sparse_ramp_fails():
    with pytest.raises(LinearityError, match="too short"):
        code_density(ramp_codes(np.full(1022, 8), ends=20))


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_ideal_quantizer_full_scale():
    assert sndr(sine(), CYCLES) == pytest.approx(61.96, abs=0.1)


def test_half_amplitude_loses_six_db():
    assert sndr(sine(FULL / 2), CYCLES) == pytest.approx(61.96 - 6.02, abs=0.15)


def test_third_harmonic_known_answer():
    measured = sndr(sine(harmonic=10 ** (-50 / 20)), CYCLES)
    assert measured == pytest.approx(expected_sndr(FULL, 10 ** (-50 / 20)), abs=0.1)
    assert measured == pytest.approx(49.73, abs=0.1)


def test_second_harmonic_known_answer():
    measured = sndr(sine(FULL * 0.98, second=10 ** (-50 / 20)), CYCLES)
    assert measured == pytest.approx(expected_sndr(FULL * 0.98, 10 ** (-50 / 20)), abs=0.1)
    assert measured == pytest.approx(49.73, abs=0.15)


def test_tone_beside_the_signal_counts_as_noise():
    # -40 dBc in the next bin passes the leakage check and must not join the signal
    measured = sndr(sine(FULL * 0.98, beside=10 ** (-40 / 20)), CYCLES)
    assert measured == pytest.approx(expected_sndr(FULL * 0.98, 10 ** (-40 / 20)), abs=0.05)
    assert measured == pytest.approx(39.96, abs=0.1)


def test_added_noise_known_answer():
    measured = sndr(sine(noise=1.0), CYCLES)
    assert measured == pytest.approx(expected_sndr(FULL, noise=1.0), abs=0.2)
    assert measured == pytest.approx(50.83, abs=0.2)


def test_odd_record_and_low_cycles():
    phase = 2 * np.pi * 3 * np.arange(1001) / 1001
    codes = quantize(FULL * np.sin(phase))
    assert sndr(codes, 3) == pytest.approx(61.96, abs=0.3)


def test_nyquist_tone_known_answer():
    # 8 LSB alternating: power 64 LSB^2 in the one Nyquist bin, no mirror
    codes = sine(FULL * 0.98) + 8 * (-1) ** np.arange(CODES)
    signal = (512 * FULL * 0.98) ** 2 / 2
    assert sndr(codes, CYCLES) == pytest.approx(10 * np.log10(signal / (1 / 12 + 64)), abs=0.05)


@pytest.mark.parametrize("cycles, message", [(1019, "bin"), (1024, "coherent"), (2 * 1021, "coherent")])
def test_wrong_cycles_fail(cycles, message):
    with pytest.raises(LinearityError, match=message):
        sndr(sine(), cycles)


def test_sine_between_bins_fails():
    with pytest.raises(LinearityError, match="coherent"):
        sndr(sine(cycles=CYCLES + 0.3), CYCLES)


@pytest.mark.parametrize("cycles", [0, -3, 4096, 5000, 1021.0, None])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(LinearityError):
        sndr(sine(), cycles)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_spectrum_levels_known_answer():
    harmonic = 10 ** (-50 / 20)
    frequencies, levels = spectrum(sine(FULL / 2, harmonic=harmonic))
    assert frequencies.size == CODES // 2
    assert frequencies[0] == 1 / CODES and frequencies[-1] == 0.5
    assert levels[CYCLES - 1] == pytest.approx(20 * np.log10(FULL / 2), abs=0.01)
    assert levels[3 * CYCLES - 1] == pytest.approx(20 * np.log10(FULL / 2 * harmonic), abs=0.3)
    assert np.argmax(levels) == CYCLES - 1


def test_spectrum_folds_the_mirror_but_not_nyquist():
    # 8 LSB at Nyquist against 8 LSB at a quarter of the rate, both exact in codes;
    # a sine's power is half its square, the alternating tone's is all of it
    count = np.arange(CODES)
    codes = 512 + 8 * (-1) ** count + np.round(8 * np.cos(np.pi * count / 2)).astype(int)
    _, levels = spectrum(codes)
    assert levels[-1] == pytest.approx(20 * np.log10(8 / 512) + 3.01, abs=0.01)
    assert levels[CODES // 4 - 1] == pytest.approx(20 * np.log10(8 / 512), abs=0.01)
    assert np.max(np.delete(levels, [CODES // 4 - 1, CODES // 2 - 1])) < -200


# ------------------------------------------------------------------------------
# Damaged records
# ------------------------------------------------------------------------------

def damaged(kind, codes):
    codes = list(codes)
    if kind == "none":
        return None
    if kind == "empty":
        return []
    if kind == "nan":
        return codes[:100] + [float("nan")] + codes[101:]
    if kind == "high":
        return codes[:100] + [1024] + codes[101:]
    if kind == "negative":
        return codes[:100] + [-1] + codes[101:]
    if kind == "fraction":
        return codes[:100] + [512.5] + codes[101:]
    if kind == "text":
        return codes[:100] + ["x"] + codes[101:]
    if kind == "short":
        return codes[:100]
    raise ValueError(kind)


KINDS = {"none": "no codes", "empty": "too short", "nan": "not a number", "high": "whole number",
         "negative": "whole number", "fraction": "whole number", "text": "not numbers", "short": "short"}


@pytest.mark.parametrize("kind", KINDS)
def test_damaged_ramp_fails(kind):
    with pytest.raises(LinearityError, match=KINDS[kind]):
        code_density(damaged(kind, ramp_codes(np.full(1022, 16))))


@pytest.mark.parametrize("kind", KINDS)
def test_damaged_sine_fails(kind):
    with pytest.raises(LinearityError, match=KINDS[kind]):
        sndr(damaged(kind, sine()), CYCLES)


@pytest.mark.parametrize("kind", KINDS)
def test_damaged_spectrum_fails(kind):
    with pytest.raises(LinearityError, match=KINDS[kind]):
        spectrum(damaged(kind, sine()))
