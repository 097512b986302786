# ==============================================================================
# model_params.py: real-number model parameters and their equations
# ==============================================================================

import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from telcyc.measure import MeasurementError

TABLE_NAMES = ("ota_vout_v", "ota_gain_db")
DECISIONS = {"plus": 1, "zero": 0, "minus": -1}

# Two nets without a capacitor between them read zero; a reading below minus this is
# an error of sign, not a capacitor
COUPLING_FLOOR = 1e-17


class ModelError(ValueError):
    """A parameter file or a model record that can't be used."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class ModelParameters:
    """Every value that model/telcyc_model.sv reads, named as in its file."""
    reference_v: float
    cs_a_ff: float
    cf_a_ff: float
    cp_a_ff: float
    cs_b_ff: float
    cf_b_ff: float
    cp_b_ff: float
    cross_a_s_ff: float
    cross_a_f_ff: float
    cross_b_s_ff: float
    cross_b_f_ff: float
    ota_input_ff: float
    ota_offset_uv: float
    ota_swing_pos_v: float
    ota_swing_neg_v: float
    tau_amplify_a_ns: float
    tau_amplify_b_ns: float
    tau_hold_ns: float
    amplify_window_ns: float
    ref_a_plus_v: float
    ref_a_zero_v: float
    ref_a_minus_v: float
    ref_b_plus_v: float
    ref_b_zero_v: float
    ref_b_minus_v: float
    cmp_hi_mv: float
    cmp_lo_mv: float
    noise_sample_uv: float
    noise_ota_uv: float
    decision_delay_ns: float
    ota_vout_v: list = field(default_factory=list)
    ota_gain_db: list = field(default_factory=list)

    @classmethod
    def scalar_names(cls):
        return [item.name for item in fields(cls) if item.name not in TABLE_NAMES]

    @classmethod
    def ideal(cls, gain_a=2.0, gain_b=2.0, **changes):
        """A converter with exact references and thresholds, no noise and a near-infinite gain."""
        feedback = 500.0
        values = dict(
            reference_v=0.6,
            cs_a_ff=(gain_a - 1) * feedback, cf_a_ff=feedback, cp_a_ff=0.0,
            cs_b_ff=(gain_b - 1) * feedback, cf_b_ff=feedback, cp_b_ff=0.0,
            cross_a_s_ff=0.0, cross_a_f_ff=0.0, cross_b_s_ff=0.0, cross_b_f_ff=0.0,
            ota_input_ff=0.0, ota_offset_uv=0.0, ota_swing_pos_v=1.2, ota_swing_neg_v=-1.2,
            tau_amplify_a_ns=0.01, tau_amplify_b_ns=0.01, tau_hold_ns=0.01, amplify_window_ns=58.5,
            ref_a_plus_v=0.6, ref_a_zero_v=0.0, ref_a_minus_v=-0.6,
            ref_b_plus_v=0.6, ref_b_zero_v=0.0, ref_b_minus_v=-0.6,
            cmp_hi_mv=150.0, cmp_lo_mv=-150.0,
            noise_sample_uv=0.0, noise_ota_uv=0.0, decision_delay_ns=3.5,
            ota_vout_v=[-0.6, 0.6], ota_gain_db=[240.0, 240.0],
        )
        unknown = set(changes) - set(values)
        if unknown:
            raise ModelError(f"no model parameter {', '.join(sorted(unknown))}")
        values.update(changes)
        return cls(**values)

    def check(self):
        for name in self.scalar_names():
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} = {value!r} is not a finite number")
        if len(self.ota_vout_v) < 2 or len(self.ota_vout_v) != len(self.ota_gain_db):
            raise ModelError(f"the gain curve needs two or more points of ota_vout_v and ota_gain_db, "
                             f"has {len(self.ota_vout_v)} and {len(self.ota_gain_db)}")
        for value in list(self.ota_vout_v) + list(self.ota_gain_db):
            if not math.isfinite(value):
                raise ModelError("the gain curve holds a value that is not a number")
        if any(later <= earlier for earlier, later in zip(self.ota_vout_v, self.ota_vout_v[1:])):
            raise ModelError("ota_vout_v must rise from point to point")
        if min(self.cf_a_ff, self.cf_b_ff) <= 0:
            raise ModelError("Cf must be positive")
        for path in "ab":
            cf, cross_s, cross_f = (getattr(self, f"{name}_ff") for name in (f"cf_{path}", f"cross_{path}_s",
                                                                            f"cross_{path}_f"))
            if cf + cross_s + cross_f <= 0:
                raise ModelError(f"the coupling onto path {path.upper()} outweighs its Cf")
        return self

    def write(self, path):
        self.check()
        lines = []
        for name in self.scalar_names():
            lines.append(f"{name:<20} {getattr(self, name):.9g}")
        for vout, gain in zip(self.ota_vout_v, self.ota_gain_db):
            lines.append(f"{'ota_vout_v':<20} {vout:.9g}")
            lines.append(f"{'ota_gain_db':<20} {gain:.9g}")
        Path(path).write_text("\n".join(lines) + "\n")
        return Path(path)

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no parameter file {path}")
        scalars = {}
        tables = {name: [] for name in TABLE_NAMES}
        known = cls.scalar_names()
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise ModelError(f"{path} line {number} is not 'name value': {line!r}")
            name, text = words
            try:
                value = float(text)
            except ValueError:
                raise ModelError(f"{path} line {number}: {text!r} is not a number") from None
            if name in tables:
                tables[name].append(value)
            elif name not in known:
                raise ModelError(f"{path} line {number}: unknown parameter {name}")
            elif name in scalars:
                raise ModelError(f"{path} line {number}: {name} given twice")
            else:
                scalars[name] = value
        missing = [name for name in known if name not in scalars]
        if missing:
            raise ModelError(f"{path} has no {', '.join(missing)}")
        return cls(**scalars, **tables).check()


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def finite(name, *values):
    for value in values:
        array = np.asarray(value)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: missing or not a number")


def capacitance(current, voltage, frequency):
    """C from the AC current into the top plate and the voltage across: I = j w C V."""
    finite("capacitance", current, voltage, frequency)
    if voltage == 0 or frequency <= 0:
        raise MeasurementError("capacitance: no voltage across or no frequency")
    value = (current / voltage).imag / (2 * math.pi * frequency)
    if value <= 0:
        raise MeasurementError(f"capacitance: {value:.4e} F is not positive; current and voltage disagree")
    return value


def coupling(current, voltage, frequency):
    """Capacitance between two nets that may have none: zero is kept, a clearly negative value refused."""
    finite("coupling", current, voltage, frequency)
    if voltage == 0 or frequency <= 0:
        raise MeasurementError("coupling: no voltage across or no frequency")
    value = (current / voltage).imag / (2 * math.pi * frequency)
    if value < -COUPLING_FLOOR:
        raise MeasurementError(f"coupling: {value:.4e} F is negative; current and voltage disagree")
    return value


def differential(matrix, top, plates):
    """Capacitance from a pair of bottom plates onto a pair of top plates, both differential.

    matrix[(top plate, bottom plate)] is the capacitance between the two (F), top is
    (positive, negative) top plate and plates is (positive, negative) bottom plate.
    Half of each side's own term, less the terms across the sides, keeps the charge
    equations of the model in differential voltages.
    """
    (top_p, top_n), (plate_p, plate_n) = top, plates
    terms = [matrix[(top_p, plate_p)], matrix[(top_p, plate_n)], matrix[(top_n, plate_p)], matrix[(top_n, plate_n)]]
    finite("differential capacitance", *terms)
    own_p, across_p, across_n, own_n = terms
    return (own_p - across_p - across_n + own_n) / 2


def reference_level(plate_p, plate_n):
    """Differential level that the reference switches put on the Cs plates."""
    finite("reference level", plate_p, plate_n)
    return plate_p - plate_n


def check_levels(levels):
    """plus above zero above minus, in each path."""
    for path in ("a", "b"):
        plus, zero, minus = (levels[f"{path}_{label}"] for label in DECISIONS)
        if not plus > zero > minus:
            raise MeasurementError(f"path {path} levels {plus:.4f}, {zero:.4f}, {minus:.4f} V are out of order")
    return levels


def gain_db(output, input_difference):
    """DC gain from the AC output and the gate difference at a low frequency."""
    finite("gain", output, input_difference)
    if input_difference == 0:
        raise MeasurementError("gain: no input difference")
    ratio = output / input_difference
    if ratio.real <= 0:
        raise MeasurementError(f"gain: output and input have opposite signs ({ratio:.4g})")
    return 20 * math.log10(abs(ratio))


def middlebrook(voltage_gain, current_gain):
    """Loop gain from the voltage and current injection ratios."""
    voltage_gain = np.asarray(voltage_gain, dtype=complex)
    current_gain = np.asarray(current_gain, dtype=complex)
    finite("loop gain", voltage_gain, current_gain)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def crossover(frequency, loop):
    """First frequency at which |loop| falls through 1, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    finite("crossover", frequency, magnitude)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("crossover: frequencies must rise")
    above = magnitude > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or falls.size == 0:
        raise MeasurementError("crossover: the loop gain never falls through 1")
    k = falls[0]
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return math.exp(math.log(frequency[k]) + fraction * (math.log(frequency[k + 1]) - math.log(frequency[k])))


def time_constant(crossover_frequency):
    """Settling time constant of a loop that crosses over at one pole."""
    finite("time constant", crossover_frequency)
    if crossover_frequency <= 0:
        raise MeasurementError("time constant: crossover must be positive")
    return 1 / (2 * math.pi * crossover_frequency)


def at_frequency(frequency, values, target):
    """Complex value at a frequency, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    finite("interpolation", frequency, values)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep")
    where = np.log(target)
    return complex(np.interp(where, np.log(frequency), values.real),
                   np.interp(where, np.log(frequency), values.imag))


def divider_parasitic(ratio, feedback, other):
    """Parasitic to ground at a node fed by feedback from the output and other to AC ground.

    ratio is v(node) / v(output) = feedback / (feedback + other + parasitic).
    """
    finite("divider", ratio, feedback, other)
    if ratio <= 0 or ratio > 1 or feedback <= 0 or other < 0:
        raise MeasurementError(f"divider: ratio {ratio:.4g} with {feedback:.4g} and {other:.4g} F is not a divider")
    return feedback / ratio - feedback - other


def integrated_noise(frequency, density):
    """rms of a noise density (V/sqrt(Hz)) over the sweep, trapezoidal in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    finite("noise", frequency, density)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise: needs two or more rising frequencies, one density each")
    if np.any(density < 0):
        raise MeasurementError("noise: a density is negative")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))
