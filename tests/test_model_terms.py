# ==============================================================================
# test_model_terms.py: known answers of the model's non-ideal terms
# ==============================================================================

import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from model_reference import Stage
from telcyc.corners import ROOT
from telcyc.model import DcInputs, run_model
from telcyc.model_params import ModelParameters
from telcyc.reconstruct import ideal_code, parse_raw
from telcyc.trim import stage_coefficients

CASES = ROOT / "tests" / "cases"
VREF = 0.6
LSB = 2 * VREF / 1024
REPEATS = 800


def case(name):
    return CASES / f"model_{name}.txt"


def params(name):
    return ModelParameters.read(case(name))


RUNS = {}


def convert(name, inputs, seed=1):
    """Decisions d1..d12 and codes (words 0x8000) of each input, from the Icarus model.

    name is a case in tests/cases, or 'ideal' for ModelParameters.ideal().
    """
    key = (name, inputs, seed)
    if key not in RUNS:
        folder = Path(tempfile.mkdtemp(prefix=f"model_{name}_"))
        path = case(name) if name != "ideal" else ModelParameters.ideal().write(folder / "ideal.txt")
        record = run_model(path, DcInputs(list(inputs)), folder, seed)
        RUNS[key] = ([parse_raw(raw) for raw in record.raw], record.codes)
    return RUNS[key]


def mid_code_input(code):
    return ((code + 0.5) / 512 - 1) * VREF


def random_inputs(count, seed=5):
    return tuple(float(value) for value in np.random.default_rng(seed).uniform(-0.59, 0.59, count))


def share_deciding(decisions, stage, value):
    return sum(found[stage - 1] == value for found in decisions) / len(decisions)


def normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# One input 1.5 sigma above a threshold, repeated: d = +1 with probability 0.933, and the
# 800 repeats leave 0.009 of spread. Doubling sigma gives 0.77, doubling its power 0.86
# and no noise 1.
EXPECTED = normal_cdf(1.5)
SPREAD = 0.04


def test_sampling_noise_spreads_the_first_decision():
    sigma = params("sampling_noise").noise_sample_uv * 1e-6
    decisions, _ = convert("sampling_noise", (0.15 + 1.5 * sigma,) * REPEATS)
    assert share_deciding(decisions, 1, 1) == pytest.approx(EXPECTED, abs=SPREAD)


def test_ota_noise_spreads_hold_and_amplify_by_their_noise_gains():
    p = params("ota_noise")
    sigma = p.noise_ota_uv * 1e-6
    hold = sigma * (p.cs_a_ff + p.cf_a_ff + p.cp_a_ff) / (p.cs_a_ff + p.cf_a_ff)
    amplify = sigma * (p.cs_b_ff + p.cf_b_ff + p.cp_b_ff) / p.cf_b_ff

    # d1 decides on the hold output; d2 on the first residue of path B, 2 vin with d1 = 0
    near_hold = (0.15 + 1.5 * hold,) * REPEATS
    near_amplify = ((0.15 + 1.5 * amplify) / 2,) * REPEATS
    decisions, _ = convert("ota_noise", near_hold + near_amplify)
    assert share_deciding(decisions[:REPEATS], 1, 1) == pytest.approx(EXPECTED, abs=SPREAD)
    assert share_deciding(decisions[REPEATS:], 1, 0) == 1.0
    assert share_deciding(decisions[REPEATS:], 2, 1) == pytest.approx(EXPECTED, abs=SPREAD)


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

# The gain of each path is read where a decision flips. With d1 = 0, d2 decides on
# r1 = GB vin and flips at vin = 0.15 / GB; with d2 = 0 as well, d3 flips at
# vin = 0.15 / (GA GB). The inputs step by 2e-6 of the expected flip.
SWEEP = np.linspace(-2e-4, 2e-4, 201)


def flip_gain(name, threshold_over_gain, stage):
    """threshold / (the input at which d_stage turns +1), over a sweep around threshold_over_gain."""
    inputs = tuple(float(threshold_over_gain * (1 + step)) for step in SWEEP)
    decisions, _ = convert(name, inputs)
    for earlier in range(1, stage):
        assert share_deciding(decisions, earlier, 0) == 1.0
    above = [found[stage - 1] == 1 for found in decisions]
    assert above == sorted(above), f"d{stage} does not flip once over the sweep"
    assert 0 < sum(above) < len(above), f"d{stage} does not flip inside the sweep"
    first = above.index(True)
    return 0.15 / ((inputs[first - 1] + inputs[first]) / 2)


def path_gains(name, expected_a, expected_b):
    gain_b = flip_gain(name, 0.15 / expected_b, 2)
    gain_a = flip_gain(name, 0.15 / (expected_a * expected_b), 3) / gain_b
    return gain_a, gain_b


def finite_gain(p, path):
    """G / (1 + (Cs + Cf + Cp + Cin) / (Cf A)), with the flat gain of the case."""
    cs, cf, cp = (getattr(p, f"{name}_{path}_ff") for name in ("cs", "cf", "cp"))
    gain = 10 ** (p.ota_gain_db[0] / 20)
    return (cs + cf) / cf / (1 + (cs + cf + cp + p.ota_input_ff) / (cf * gain))


def test_ideal_gains_flip_where_expected():
    assert path_gains("ideal", 2.0, 2.0) == pytest.approx((2.0, 2.0), rel=5e-6)


def test_finite_gain_lowers_each_path_gain_as_predicted():
    # 60 dB takes 0.29% off path A and 0.27% off path B; leaving Cp out moves them by 0.06%
    p = params("gain_60db")
    expected = (finite_gain(p, "a"), finite_gain(p, "b"))
    assert expected[0] == pytest.approx(2.0 / 1.0029, rel=1e-9)
    assert path_gains("gain_60db", *expected) == pytest.approx(expected, rel=1e-5)


def test_coupling_of_the_other_path_moves_the_gains_as_predicted():
    # Both of path A's pairs stood at vin when path B's top plates opened and follow the
    # output as path A samples, so path B's first residue takes (Cs + Cf + Xs + Xf) /
    # (Cf + Xs + Xf). Path A's Cs pair then stood at the zero level and its Cf pair at r1:
    # (Cs + Cf + Xf) / (Cf + Xs + Xf).
    p = params("coupling")
    moving = {path: getattr(p, f"cross_{path}_s_ff") + getattr(p, f"cross_{path}_f_ff") for path in "ab"}
    expected_b = (p.cs_b_ff + p.cf_b_ff + moving["b"]) / (p.cf_b_ff + moving["b"])
    expected_a = (p.cs_a_ff + p.cf_a_ff + p.cross_a_f_ff) / (p.cf_a_ff + moving["a"])
    assert expected_a == pytest.approx(1.98908, abs=1e-5)
    assert path_gains("coupling", expected_a, expected_b) == pytest.approx((expected_a, expected_b), rel=1e-5)

    # every residue after that, with the other path's levels and residues in the charge
    inputs = random_inputs(300)
    decisions, _ = convert("coupling", inputs)
    assert decisions == [Stage(p).decisions(vin) for vin in inputs]
    uncoupled = Stage(ModelParameters.ideal())
    assert sum(found != uncoupled.decisions(vin) for found, vin in zip(decisions, inputs)) > 10


# ------------------------------------------------------------------------------
# Offset, settling and references
# ------------------------------------------------------------------------------

def test_offset_moves_the_code_by_its_input_referred_value():
    # The hold serves d1 alone, which the redundancy corrects. Each of the eleven amplify
    # phases adds the offset times the whole top-plate capacitance over Cf: 2.4 mV from
    # 1 mV, and the code moves by 2.05 LSB.
    p = params("offset")
    offset = p.ota_offset_uv * 1e-6
    total = p.cs_b_ff + p.cf_b_ff + p.cp_b_ff + p.ota_input_ff
    shift = offset * total / p.cf_b_ff * (1 - 2.0 ** -11)
    assert shift / LSB == pytest.approx(2.047, abs=0.001)

    codes = list(range(40, 1000, 37))
    inputs = tuple(mid_code_input(code) - shift for code in codes)
    _, found = convert("offset", inputs)
    assert found == codes
    assert sum(ideal_code(vin) != code for vin, code in zip(inputs, codes)) == len(codes)

    # the hold itself moves d1 by the offset times (Cs + Cf + Cp + Cin) / (Cs + Cf)
    held = offset * (p.cs_a_ff + p.cf_a_ff + p.cp_a_ff + p.ota_input_ff) / (p.cs_a_ff + p.cf_a_ff)
    decisions, _ = convert("offset", (0.15 - 0.9 * held, 0.15 - 1.1 * held))
    assert [found[0] for found in decisions] == [1, 0]


def test_short_hold_settling_lowers_the_first_decision_only():
    # the hold starts from the reset output and keeps 99% of the input, so inputs up to
    # 1% above the threshold decide d1 = 0, and the redundancy keeps every code
    p = params("settling_hold")
    left = math.exp(-p.amplify_window_ns / p.tau_hold_ns)
    assert left == pytest.approx(0.01, rel=1e-4)

    edge = 0.15 / (1 - left)
    inputs = (0.1502, 0.1508, edge * 0.9995, edge * 1.0005, 0.1530)
    decisions, found = convert("settling_hold", inputs)
    assert [decision[0] for decision in decisions] == [0, 0, 0, 1, 1]
    assert found == [ideal_code(vin) for vin in inputs]


def test_short_amplify_settling_follows_the_stage_equations():
    p = params("settling_amplify")
    inputs = random_inputs(300)
    decisions, _ = convert("settling_amplify", inputs)
    assert decisions == [Stage(p).decisions(vin) for vin in inputs]

    settled = Stage(ModelParameters.read(case("settling_amplify")))
    settled.tau = {"hold": 0.01, "a": 0.01, "b": 0.01}
    assert sum(found != settled.decisions(vin) for found, vin in zip(decisions, inputs)) > 10


def test_each_path_takes_its_own_reference_levels():
    p = params("references")
    inputs = random_inputs(300)
    decisions, _ = convert("references", inputs)
    assert decisions == [Stage(p).decisions(vin) for vin in inputs]

    borrowed = Stage(p)
    borrowed.levels["b"] = dict(borrowed.levels["a"])
    assert sum(found != borrowed.decisions(vin) for found, vin in zip(decisions, inputs)) > 10
