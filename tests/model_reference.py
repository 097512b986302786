# ==============================================================================
# model_reference.py: noise-free stage equations of the model, in Python
# ==============================================================================

import math

from telcyc.reconstruct import DECISIONS

FEMTO = 1e-15
PATHS = ("a", "b")


class Stage:
    """The charge equations of model/telcyc_model.sv, written out again for known answers.

    The OTA gain must be flat (one value over the curve), so that the summing node is
    offset - vout / A and every phase has a closed form. There is no noise and no clipping.
    """

    def __init__(self, params):
        if len(set(params.ota_gain_db)) != 1:
            raise ValueError("the reference stage takes a flat gain curve only")
        self.params = params
        self.gain = 10 ** (params.ota_gain_db[0] / 20)
        self.offset = params.ota_offset_uv * 1e-6
        self.cin = params.ota_input_ff * FEMTO
        self.cs, self.cf, self.cp, self.cross_s, self.cross_f, self.levels = {}, {}, {}, {}, {}, {}
        for path in PATHS:
            self.cs[path] = getattr(params, f"cs_{path}_ff") * FEMTO
            self.cf[path] = getattr(params, f"cf_{path}_ff") * FEMTO
            self.cp[path] = getattr(params, f"cp_{path}_ff") * FEMTO
            self.cross_s[path] = getattr(params, f"cross_{path}_s_ff") * FEMTO
            self.cross_f[path] = getattr(params, f"cross_{path}_f_ff") * FEMTO
            self.levels[path] = {1: getattr(params, f"ref_{path}_plus_v"), 0: getattr(params, f"ref_{path}_zero_v"),
                                 -1: getattr(params, f"ref_{path}_minus_v")}
        self.window = params.amplify_window_ns
        self.tau = {"hold": params.tau_hold_ns, "a": params.tau_amplify_a_ns, "b": params.tau_amplify_b_ns}

    def total(self, path):
        return (self.cs[path] + self.cf[path] + self.cp[path] + self.cin
                + self.cross_s[path] + self.cross_f[path])

    def settle(self, start, settled, phase):
        return settled + (start - settled) * math.exp(-self.window / self.tau[phase])

    def hold(self, vin):
        """Ct (offset - vout / A) = (Cs + Cf) (vout - vin)"""
        size = self.cs["a"] + self.cf["a"]
        total = self.total("a")
        return (size * vin + total * self.offset) / (size + total / self.gain)

    def amplify(self, path, vx, vdac, other_s, other_f):
        """Ct (offset - vout / A) = Cs (vdac - vx) + Cf (vout - vx) + Xs (vout - other_s) + Xf (vout - other_f)"""
        cs, cf, xs, xf = self.cs[path], self.cf[path], self.cross_s[path], self.cross_f[path]
        total = self.total(path)
        charge = (cs + cf) * vx - cs * vdac + xs * other_s + xf * other_f + total * self.offset
        return charge / (cf + xs + xf + total / self.gain)

    def compare(self, vout):
        if vout > self.params.cmp_hi_mv * 1e-3:
            return 1
        if vout < self.params.cmp_lo_mv * 1e-3:
            return -1
        return 0

    def decisions(self, vin):
        """d1..d12 of one conversion of a differential input at the reference of the parameters."""
        # tracking ends: both paths hold vin, and each saw the other's plates at vin
        sample = {"a": vin, "b": vin}
        other = {"a": (vin, vin), "b": (vin, vin)}
        plates = {"a": (vin, vin), "b": (vin, vin)}

        vout = self.settle(0.0, self.hold(sample["a"]), "hold")
        plates["a"] = (vout, vout)
        decisions = [self.compare(vout)]
        for stage in range(1, DECISIONS):
            path, sampling = ("b", "a") if stage % 2 else ("a", "b")
            vdac = self.levels[path][decisions[-1]]
            settled = self.amplify(path, sample[path], vdac, *other[path])
            vout = self.settle(vout, settled, path)
            plates[path] = (vdac, vout)
            plates[sampling] = (vout, vout)

            # the sampling path lets go of the output
            sample[sampling] = vout
            other[sampling] = plates[path]
            decisions.append(self.compare(vout))
        return decisions
