# ==============================================================================
# synthetic_adc.py: behavioural Telcyc stage for ramp and sine records
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from telcyc.reconstruct import DECISIONS, RAW_BITS

VREF = 0.6
LSB  = 2 * VREF / 1024


@dataclass(frozen=True)
class SyntheticAdc:
    """Double-sampled 1.5-bit stage; thresholds are comparator levels, offset and noise input-referred."""

    gain_a:       float = 2.0
    gain_b:       float = 2.0
    threshold_hi: float = VREF / 4
    threshold_lo: float = -VREF / 4
    offset:       float = 0.0
    noise:        float = 0.0

    def decisions(self, vin, seed=1):
        rng = np.random.default_rng(seed)
        residue = np.asarray(vin, dtype=float) + self.offset + self.noise * rng.standard_normal(np.shape(vin))
        decisions = np.zeros((residue.size, DECISIONS), dtype=np.int8)
        for stage in range(1, DECISIONS + 1):
            decision = np.where(residue > self.threshold_hi, 1, np.where(residue < self.threshold_lo, -1, 0))
            decisions[:, stage - 1] = decision
            gain = self.gain_b if stage % 2 else self.gain_a
            residue = gain * residue - decision * (gain - 1) * VREF
        return decisions

    def ramp_record(self, hits_per_code=16.5, overrange=1.03, seed=1):
        """Record of a linear ramp from -overrange to +overrange times full scale."""
        count = int(round(hits_per_code * 1024 * overrange))
        vin = np.linspace(-overrange * VREF, overrange * VREF, count)
        return record_text(self.decisions(vin, seed))


# ------------------------------------------------------------------------------
# Record text
# ------------------------------------------------------------------------------

def raw_words(decisions):
    pairs = np.where(decisions == 1, 0b10, np.where(decisions == -1, 0b01, 0)).astype(np.int64)
    shifts = RAW_BITS - 2 - 2 * np.arange(DECISIONS)
    return (pairs << shifts).sum(axis=1)


def record_text(decisions):
    return "".join(f"{raw:06x}\n" for raw in raw_words(decisions))


# ------------------------------------------------------------------------------
# Ideal quantizer
# ------------------------------------------------------------------------------

def quantize(values):
    """Codes of an ideal 10-bit quantizer; values as fractions of full scale."""
    return np.clip(np.floor(512 * (np.asarray(values) + 1)), 0, 1023).astype(int)
