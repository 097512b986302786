# ==============================================================================
# test_model_curve.py: the model's OTA gain curve against its equations
# ==============================================================================

import bisect
import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from telcyc.model import DcInputs, run_model
from telcyc.model_params import ModelParameters
from telcyc.reconstruct import DECISIONS, parse_raw

# testbench common mode and references
VCM = 0.8
VREFP = 1.1
VREFN = 0.5


class CurvedStage:
    """The model's frame with a gain curve, in the model's own order of operations.

    Every sum and product is taken as the model takes it, so the decisions must agree
    exactly. There is no noise, and the time constants leave no unsettled part.
    """

    def __init__(self, p):
        self.p = p
        self.knots = list(p.ota_vout_v)
        self.gains = [10.0 ** (value / 20.0) for value in p.ota_gain_db]
        self.slopes = [(self.gains[i + 1] - self.gains[i]) / (self.knots[i + 1] - self.knots[i])
                       for i in range(len(self.knots) - 1)] + [0.0]
        self.integrals = [0.0]
        for i in range(len(self.knots) - 1):
            self.integrals.append(self.integrals[i] + self.segment(i, self.knots[i + 1] - self.knots[i]))
        self.zero = self.input_integral(0.0)
        self.offset = p.ota_offset_uv * 1.0e-6

        femto = 1.0e-15
        self.cs, self.cf, self.total, self.feedback, self.levels = {}, {}, {}, {}, {}
        self.cross_s, self.cross_f = {}, {}
        vref = VREFP - VREFN
        for path in "ab":
            cs, cf, cp, xs, xf = (getattr(p, name) * femto for name in (
                f"cs_{path}_ff", f"cf_{path}_ff", f"cp_{path}_ff", f"cross_{path}_s_ff", f"cross_{path}_f_ff"))
            self.cs[path], self.cf[path], self.cross_s[path], self.cross_f[path] = cs, cf, xs, xf
            self.total[path] = cs + cf + cp + xs + xf + p.ota_input_ff * femto
            self.feedback[path] = cf + xs + xf
            self.levels[path] = {decision: getattr(p, f"ref_{path}_{name}_v") * vref / p.reference_v
                                 for name, decision in (("plus", 1), ("zero", 0), ("minus", -1))}
        self.high = p.cmp_hi_mv * 1.0e-3 * vref / p.reference_v
        self.low = p.cmp_lo_mv * 1.0e-3 * vref / p.reference_v

    def segment(self, i, dx):
        if self.slopes[i] == 0.0:
            return dx / self.gains[i]
        return math.log((self.gains[i] + self.slopes[i] * dx) / self.gains[i]) / self.slopes[i]

    def input_integral(self, vout):
        if vout <= self.knots[0]:
            return (vout - self.knots[0]) / self.gains[0]
        if vout >= self.knots[-1]:
            return self.integrals[-1] + (vout - self.knots[-1]) / self.gains[-1]
        low = bisect.bisect_left(self.knots, vout) - 1
        return self.integrals[low] + self.segment(low, vout - self.knots[low])

    def summing_node(self, vout):
        return self.offset - (self.input_integral(vout) - self.zero)

    def clip(self, vout):
        return min(max(vout, self.p.ota_swing_neg_v), self.p.ota_swing_pos_v)

    def hold(self, vx):
        size = self.cs["a"] + self.cf["a"]
        vout = vx
        for _ in range(2):
            vout = (size * vx + self.total["a"] * self.summing_node(vout)) / size
        return self.clip(vout)

    def amplify(self, path, vx, vdac, other_s, other_f):
        charge = ((self.cs[path] + self.cf[path]) * vx - self.cs[path] * vdac
                  + self.cross_s[path] * other_s + self.cross_f[path] * other_f)
        vout = charge / self.feedback[path]
        for _ in range(2):
            vout = (charge + self.total[path] * self.summing_node(vout)) / self.feedback[path]
        return self.clip(vout)

    def compare(self, vout):
        if vout > self.high:
            return 1
        if vout < self.low:
            return -1
        return 0

    def decisions(self, value):
        """d1..d12 of one input as the testbench applies it."""
        given = float(f"{value:.9g}")
        vin = (VCM + given / 2.0) - (VCM - given / 2.0)
        sample = {"a": vin, "b": vin}
        other = {"a": (vin, vin), "b": (vin, vin)}
        plates = {"a": (vin, vin), "b": (vin, vin)}

        vout = self.hold(sample["a"])
        plates["a"] = (vout, vout)
        decisions = [self.compare(vout)]
        for stage in range(1, DECISIONS):
            path, sampling = ("b", "a") if stage % 2 else ("a", "b")
            vdac = self.levels[path][decisions[-1]]
            vout = self.amplify(path, sample[path], vdac, *other[path])
            plates[path] = (vdac, vout)
            plates[sampling] = (vout, vout)
            sample[sampling] = vout
            other[sampling] = plates[path]
            decisions.append(self.compare(vout))
        return decisions


def curved(knots, gains_db):
    """Parameters with a low, curved OTA gain and some coupling, offset and parasitics."""
    p = ModelParameters.ideal(gain_a=2.01, gain_b=1.99, cp_a_ff=95.0, cp_b_ff=92.0, ota_input_ff=170.0,
                              cross_a_s_ff=0.3, cross_a_f_ff=0.5, cross_b_s_ff=0.4, cross_b_f_ff=0.2,
                              ota_offset_uv=150.0, ota_vout_v=list(knots), ota_gain_db=list(gains_db))
    folder = Path(tempfile.mkdtemp(prefix="model_curve_"))
    return ModelParameters.read(p.write(folder / "params.txt")), folder


def shaped(knots):
    """A parabola in vout through 36 dB at the low end, 46 dB at 0 V and 44 dB at the high end."""
    edge = max(abs(knot) for knot in knots)
    return [46.0 - 6.0 * (knot / edge) ** 2 + 4.0 * (knot / edge) for knot in knots]


INPUTS = tuple(float(value) for value in np.random.default_rng(17).uniform(-0.62, 0.62, 400))

# Uneven knots with the model's largest table, the two-point table padded to the
# largest, and the block runs' thirteen points narrower than the residues.
SPACED = np.cumsum(np.linspace(1.0, 3.0, 64))
CURVES = {
    "64_uneven": list(-0.65 + 1.3 * (SPACED - SPACED[0]) / (SPACED[-1] - SPACED[0])),
    "2_points": [-0.6, 0.6],
    "13_points": [round(-0.6 + 0.1 * k, 1) for k in range(13)],
}

# a zigzag of 6 dB on the uneven knots, so that a segment off by one moves decisions
GAINS_DB = {
    "64_uneven": [gain - 6.0 * (k % 2) for k, gain in enumerate(shaped(CURVES["64_uneven"]))],
    "2_points": [34.0, 46.0],
    "13_points": shaped(CURVES["13_points"]),
}


@pytest.mark.parametrize("name", sorted(CURVES))
def test_gain_curve_follows_its_equations(name):
    knots, gains_db = CURVES[name], GAINS_DB[name]
    p, folder = curved(knots, gains_db)
    record = run_model(folder / "params.txt", DcInputs(list(INPUTS)), folder / "run", seed=1)
    found = [parse_raw(raw) for raw in record.raw]
    assert found == [CurvedStage(p).decisions(vin) for vin in INPUTS]

    # the curve matters: its flat mean, and the curve mirrored, each move most conversions
    flat, _ = curved([-0.6, 0.6], [sum(gains_db) / len(gains_db)] * 2)
    mirrored, _ = curved(knots, gains_db[::-1])
    for other in (flat, mirrored):
        moved = sum(decisions != CurvedStage(other).decisions(vin) for decisions, vin in zip(found, INPUTS))
        assert moved > len(INPUTS) // 2
