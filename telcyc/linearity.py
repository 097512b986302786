# ==============================================================================
# linearity.py: code-density DNL and INL, and sine SNDR
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from telcyc.reconstruct import CODE_MAX

MIN_HITS     = 16           # average conversions an inner code
MIN_SINE     = 256          # codes in a sine record
MAX_LEAKAGE  = 1e-3         # bins next to the signal, relative to it (-30 dBc)


class LinearityError(ValueError):
    """A record of codes that can't give the figure asked of it."""


@dataclass(frozen=True)
class CodeDensity:
    """DNL and INL in LSB of the inner codes 1..1022; INL at each code's upper transition."""

    codes:         np.ndarray
    dnl:           np.ndarray
    inl:           np.ndarray
    hits_per_code: float
    dnl_max:       float
    inl_max:       float
    missing:       list


def check_codes(codes, minimum):
    """Codes as an integer array: at least minimum of them, each a whole number in 0..1023."""
    if codes is None:
        raise LinearityError("no codes given")
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError("codes are not numbers") from None
    if values.ndim != 1:
        raise LinearityError(f"codes must be a flat list, got shape {values.shape}")
    if values.size < minimum:
        raise LinearityError(f"record is too short: {values.size} codes, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise LinearityError("a code is not a number")
    if np.any(values != np.round(values)) or np.any((values < 0) | (values > CODE_MAX)):
        raise LinearityError(f"a code is not a whole number in 0..{CODE_MAX}")
    return values.astype(np.int64)


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def code_density(codes, min_hits=MIN_HITS):
    """DNL and INL of a ramp over more than full scale.

    The average code width comes from the inner codes 1..1022 alone, so the end
    codes, which hold the over-range conversions, don't enter it. Each end code
    must hold at least an average code's hits, which shows that the ramp ran past
    that end. The INL is the running sum of the DNL, so it is end-point INL: zero
    at the transitions 0-1 and 1022-1023.
    """
    codes = check_codes(codes, 1)
    hits = np.bincount(codes, minlength=CODE_MAX + 1)
    inner = hits[1:CODE_MAX].astype(float)
    average = inner.mean()
    if average < min_hits:
        raise LinearityError(f"record is too short: {average:.2f} hits an inner code, at least {min_hits} needed")
    for name, code in (("bottom", 0), ("top", CODE_MAX)):
        if hits[code] < average:
            raise LinearityError(f"ramp doesn't run past the {name} end: code {code} holds {hits[code]} hits, "
                                 f"fewer than the {average:.2f} of an average code")

    dnl = inner / average - 1
    inl = np.cumsum(dnl)
    codes_inner = np.arange(1, CODE_MAX)
    return CodeDensity(
        codes=codes_inner,
        dnl=dnl,
        inl=inl,
        hits_per_code=float(average),
        dnl_max=float(np.max(np.abs(dnl))),
        inl_max=float(np.max(np.abs(inl))),
        missing=[int(code) for code in codes_inner[inner == 0]],
    )


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------

def one_sided_power(codes):
    """Power of bins 1..N/2 of a record of codes, each bin with its mirror folded in."""
    count = codes.size
    power = np.abs(np.fft.rfft(codes.astype(float))) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power[1:]


def spectrum(codes):
    """Bin frequencies as fractions of the sample rate and levels in dBFS, DC left out.

    0 dBFS is a sine of 512 codes amplitude. No window is applied, so the record
    must be coherent for the levels to hold.
    """
    codes = check_codes(codes, MIN_SINE)
    count = codes.size
    full_scale = 2 * (512 * count / 2) ** 2
    power = one_sided_power(codes)
    frequencies = np.arange(1, power.size + 1) / count
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(power / full_scale)
    return frequencies, levels


def sndr(codes, cycles):
    """SNDR in dB of a coherently sampled sine that makes exactly cycles periods.

    No window is applied. DC is left out, and every other bin up to Nyquist
    counts as noise and distortion.
    """
    codes = check_codes(codes, MIN_SINE)
    count = codes.size
    if not isinstance(cycles, int) or isinstance(cycles, bool) or not 0 < cycles < count / 2:
        raise LinearityError(f"cycles must be a whole number between 0 and {count / 2}, got {cycles!r}")
    if math.gcd(cycles, count) != 1:
        raise LinearityError(f"sine is not coherent: {cycles} cycles and {count} codes share a factor")
    power = one_sided_power(codes)

    peak = int(np.argmax(power)) + 1
    if peak != cycles:
        raise LinearityError(f"signal is at bin {peak}, not at the stated {cycles} cycles")
    signal = power[cycles - 1]
    leakage = max(power[other - 1] for other in (cycles - 1, cycles + 1) if 1 <= other <= power.size)
    if leakage > MAX_LEAKAGE * signal:
        raise LinearityError(f"sine is not coherent: a bin next to bin {cycles} holds "
                             f"{10 * np.log10(leakage / signal):.1f} dBc")

    rest = power.sum() - signal
    if rest <= 0:
        raise LinearityError("record holds no noise or distortion to compare with")
    return float(10 * np.log10(signal / rest))
