# ==============================================================================
# test_model.py: model parameters, block-run measurements and model runs
# ==============================================================================

import math
import re

import numpy as np
import pytest

from telcyc.bench import SimulationError
from telcyc.corners import ROOT
from telcyc.measure import MeasurementError
from telcyc.blocks import DOUBTFUL, expect, loop_run, parameters_from_runs, read_tagged
from telcyc.model import DcInputs, Ramp, read_record, run_model
from telcyc.model_params import (
    ModelError, ModelParameters, at_frequency, capacitance, check_levels, coupling, crossover, differential,
    divider_parasitic, gain_db, integrated_noise, middlebrook, reference_level, time_constant,
)
from telcyc.reconstruct import ideal_code, parse_raw, reconstruct_raw, stage_decisions

BOLTZMANN = 1.380649e-23


def set_value(text, name, value):
    """Replace the value of the first line of a parameter."""
    return re.sub(rf"(?m)^{name}\s+\S+$", f"{name} {value}", text, count=1)


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def test_capacitance_from_current_and_voltage():
    frequency = 1e6
    across = 0.8 - 0.1j
    current = 2j * math.pi * frequency * 500e-15 * across
    assert capacitance(current, across, frequency) == pytest.approx(500e-15, rel=1e-9)
    assert capacitance(current, across / 2, frequency) == pytest.approx(1000e-15, rel=1e-9)


def test_capacitance_refuses_a_swapped_sign_and_bad_inputs():
    with pytest.raises(MeasurementError):
        capacitance(-2j * math.pi * 1e6 * 500e-15, 1.0, 1e6)
    with pytest.raises(MeasurementError):
        capacitance(complex(math.nan, 1e-6), 1.0, 1e6)
    with pytest.raises(MeasurementError):
        capacitance(1e-6j, 0.0, 1e6)
    with pytest.raises(MeasurementError):
        capacitance(1e-6j, 1.0, math.nan)


def test_differential_capacitance_known_answer():
    matrix = {("tp", "p"): 500e-15, ("tp", "n"): 0.03e-15, ("tn", "p"): 0.01e-15, ("tn", "n"): 502e-15}
    assert differential(matrix, ("tp", "tn"), ("p", "n")) == pytest.approx(500.98e-15, rel=1e-12)
    assert differential(matrix, ("tp", "tn"), ("n", "p")) == pytest.approx(-500.98e-15, rel=1e-12)
    coupled = {("tp", "p"): 0.17e-15, ("tp", "n"): 0.07e-15, ("tn", "p"): 0.16e-15, ("tn", "n"): 0.17e-15}
    assert differential(coupled, ("tp", "tn"), ("p", "n")) == pytest.approx(0.055e-15, rel=1e-9)
    with pytest.raises(MeasurementError):
        differential({**coupled, ("tn", "n"): math.nan}, ("tp", "tn"), ("p", "n"))


def test_coupling_keeps_zero_and_refuses_a_swapped_sign():
    frequency = 1e6
    current = 2j * math.pi * frequency * 0.17e-15
    assert coupling(current, 1.0, frequency) == pytest.approx(0.17e-15, rel=1e-9)
    assert coupling(2 * current, 1.0, frequency) == pytest.approx(0.34e-15, rel=1e-9)
    assert coupling(0j, 1.0, frequency) == 0.0
    with pytest.raises(MeasurementError):
        coupling(-current, 1.0, frequency)
    with pytest.raises(MeasurementError):
        coupling(complex(math.nan, 0), 1.0, frequency)


def test_divider_parasitic():
    feedback, other, parasitic = 500e-15, 500e-15, 47e-15
    ratio = feedback / (feedback + other + parasitic)
    assert divider_parasitic(ratio, feedback, other) == pytest.approx(parasitic, rel=1e-9)
    assert divider_parasitic(ratio / 2, feedback, other) == pytest.approx(1047e-15 + parasitic, rel=1e-9)
    with pytest.raises(MeasurementError):
        divider_parasitic(-ratio, feedback, other)
    with pytest.raises(MeasurementError):
        divider_parasitic(math.nan, feedback, other)


# ------------------------------------------------------------------------------
# Reference levels
# ------------------------------------------------------------------------------

def test_reference_level_is_p_side_less_n_side():
    assert reference_level(1.0995, 0.5005) == pytest.approx(0.599)
    assert reference_level(0.5005, 1.0995) == pytest.approx(-0.599)
    with pytest.raises(MeasurementError):
        reference_level(math.nan, 0.5)


def test_levels_must_be_in_order_in_each_path():
    good = {"a_plus": 0.599, "a_zero": 0.0, "a_minus": -0.599,
            "b_plus": 0.599, "b_zero": 0.0, "b_minus": -0.599}
    assert check_levels(dict(good)) == good
    with pytest.raises(MeasurementError):
        check_levels(dict(good, b_plus=-0.599, b_minus=0.599))
    with pytest.raises(MeasurementError):
        check_levels(dict(good, a_zero=0.7))


# ------------------------------------------------------------------------------
# Gain curve
# ------------------------------------------------------------------------------

def test_gain_db_from_output_and_gate_difference():
    gate = -8e-5 + 4e-6j
    assert gain_db(1000 * gate, gate) == pytest.approx(60.0, abs=1e-9)
    assert gain_db(2000 * gate, gate) == pytest.approx(60.0 + 20 * math.log10(2), abs=1e-9)


def test_gain_db_refuses_an_inverted_sign_and_bad_inputs():
    with pytest.raises(MeasurementError):
        gain_db(-1000 * (1 + 0j), 1 + 0j)
    with pytest.raises(MeasurementError):
        gain_db(complex(math.nan, 0), 1e-4 + 0j)
    with pytest.raises(MeasurementError):
        gain_db(1.0 + 0j, 0j)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def single_pole(frequency, dc_gain=1000.0, pole=1e5):
    return dc_gain / (1 + 1j * frequency / pole)


def test_middlebrook_recovers_a_known_loop():
    frequency = np.logspace(5, 10, 201)
    loop = single_pole(frequency)
    ratio = 0.3 + 0.1j
    voltage_gain = loop * (1 + ratio) + ratio
    current_gain = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(middlebrook(voltage_gain, current_gain), loop, rtol=1e-9)
    with pytest.raises(MeasurementError):
        middlebrook([math.nan], [1.0])


def test_crossover_and_time_constant_of_a_single_pole():
    frequency = np.logspace(5, 10, 201)
    expected = 1e5 * math.sqrt(1000.0 ** 2 - 1)
    assert crossover(frequency, single_pole(frequency)) == pytest.approx(expected, rel=1e-3)
    assert crossover(frequency, single_pole(frequency, dc_gain=500.0)) == pytest.approx(expected / 2, rel=2e-3)
    assert time_constant(1e8) == pytest.approx(1.5915494e-9, rel=1e-6)
    assert time_constant(2e8) == pytest.approx(0.7957747e-9, rel=1e-6)


def test_crossover_refuses_a_loop_that_rises_or_never_falls():
    frequency = np.logspace(5, 10, 201)
    with pytest.raises(MeasurementError):
        crossover(frequency, 1 / single_pole(frequency))
    with pytest.raises(MeasurementError):
        crossover(frequency, np.full(frequency.size, 10.0))
    with pytest.raises(MeasurementError):
        crossover(frequency[::-1], single_pole(frequency[::-1]))
    with pytest.raises(MeasurementError):
        crossover(frequency, np.where(frequency > 1e7, math.nan, single_pole(frequency)))
    with pytest.raises(MeasurementError):
        time_constant(math.nan)


def test_at_frequency_interpolates_on_a_log_scale():
    frequency = np.array([1e5, 1e7])
    values = np.array([1 + 1j, 3 - 1j])
    assert at_frequency(frequency, values, 1e6) == pytest.approx(2 + 0j)
    with pytest.raises(MeasurementError):
        at_frequency(frequency, values, 1e8)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_integrated_noise_of_a_flat_density():
    frequency = np.logspace(0, 6, 121)
    frequency[0] = 0.0
    density = np.full(frequency.size, 10e-9)
    assert integrated_noise(frequency, density) == pytest.approx(10e-6, rel=1e-9)
    assert integrated_noise(frequency, 2 * density) == pytest.approx(20e-6, rel=1e-9)


def test_integrated_noise_of_an_rc_is_kt_over_c():
    resistance, capacitor, temperature = 1e3, 1e-12, 300.0
    pole = 1 / (2 * math.pi * resistance * capacitor)
    frequency = np.logspace(math.log10(pole) - 5, math.log10(pole) + 6, 2201)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance) / np.sqrt(1 + (frequency / pole) ** 2)
    expected = math.sqrt(BOLTZMANN * temperature / capacitor)
    assert integrated_noise(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_integrated_noise_refuses_bad_inputs():
    frequency = np.array([1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        integrated_noise(frequency, np.array([1e-9, math.nan, 1e-9]))
    with pytest.raises(MeasurementError):
        integrated_noise(frequency, np.array([1e-9, -1e-9, 1e-9]))
    with pytest.raises(MeasurementError):
        integrated_noise(frequency, np.array([1e-9, 1e-9]))
    with pytest.raises(MeasurementError):
        integrated_noise(frequency[::-1], np.array([1e-9, 1e-9, 1e-9]))
    with pytest.raises(MeasurementError):
        integrated_noise([], [])


# ------------------------------------------------------------------------------
# Run logs and files
# ------------------------------------------------------------------------------

def test_read_tagged_and_expect():
    log = "noise\nmodel: level a_plus 1.0995 0.5005 1e-6\nmodel: gain 0 -4.2 0.25 -8e-5 4e-6\n"
    found = read_tagged(log, "level")
    assert found == {"a_plus": [1.0995, 0.5005, 1e-6]}
    expect(found, ["a_plus"], "level", 3)
    with pytest.raises(SimulationError):
        expect(found, ["a_plus", "a_zero"], "level", 3)
    with pytest.raises(SimulationError):
        expect(found, ["a_plus"], "level", 2)
    with pytest.raises(SimulationError):
        read_tagged("model: level a_plus nan 0.5 0\n", "level")
    with pytest.raises(SimulationError):
        read_tagged("model: level a_plus 1 0.5 0\nmodel: level a_plus 1 0.5 0\n", "level")
    with pytest.raises(SimulationError):
        read_tagged("model: level a_plus 1 x 0\n", "level")


def test_doubtful_runs_are_caught():
    assert DOUBTFUL.search("Note: No compatibility mode selected!")
    assert DOUBTFUL.search("Warning: singular matrix")
    assert not DOUBTFUL.search("Note: Compatibility modes selected: hs a\nmodel: done blocks 1")


# Synthetic runs of a known stage. Each unit is 500 fF onto its own top plate, 0.02 fF onto
# the other side's, and the other path's plates couple 0.17 fF onto the top plate of the
# same side and 0.07 fF across, so Cs = Cf = 499.98 fF differential and each of the other
# path's pairs couples 0.10 fF. The summing node carries 47 fF, the OTA's gates 172 fF,
# and the loop has a single pole.
CS, CF, CROSS, CP, CIN = 499.98e-15, 499.98e-15, 0.10e-15, 47e-15, 172e-15


def array_capacitance(top, plate):
    if top[1] == plate[1] and top[2] == plate[2]:
        return 500e-15
    if top[2] == plate[2]:
        return 0.02e-15
    return 0.17e-15 if top[1] == plate[1] else 0.07e-15


def write_columns(path, frequency, vectors):
    columns = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=complex)
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def write_loop(folder, state, feedback=CF + 2 * CROSS, other=CS, parasitic=CP, dc_gain=1000.0, pole=1e5):
    frequency = np.logspace(5, 10, 201)
    omega = 2 * np.pi * frequency
    ratio = feedback / (feedback + other + parasitic)
    loop = single_pole(frequency, dc_gain, pole)

    # injection ratios of that loop with source and load impedances in a ratio of 0.3
    voltage_gain = loop * 1.3 + 0.3
    current_gain = loop * (1 + 1 / 0.3) + 1 / 0.3

    # voltage run: the output divided onto the summing node
    gate = np.full(frequency.size, 1e-3 + 0j)
    summing = -voltage_gain * gate
    output = summing / ratio
    write_columns(folder / f"loop_{state}_v.dat", frequency,
                  [summing / 2, -summing / 2, gate / 2, -gate / 2, output / 2, -output / 2])

    # current run: what does not go on into the summing node charges Cin
    onward = current_gain / (1 + current_gain)
    gate_i = (1 - onward) / (1j * omega * CIN)
    write_columns(folder / f"loop_{state}_i.dat", frequency,
                  [onward / 2, -onward / 2, gate_i / 2, -gate_i / 2])


def test_loop_run_reads_parasitic_ratio_and_gate_capacitance(tmp_path):
    write_loop(tmp_path, "amplify_a")
    run = loop_run(tmp_path, "amplify_a")
    assert divider_parasitic(run["ratio"], CF + 2 * CROSS, CS) == pytest.approx(CP, rel=1e-6)
    assert run["input"] == pytest.approx(CIN, rel=1e-6)
    with pytest.raises(SimulationError):
        loop_run(tmp_path, "hold_a")


def synthetic_logs():
    """Logs of both decks for the synthetic stage."""
    frequency = 1e6
    lines = []
    for plate in ("spa", "fpa", "sna", "fna", "spb", "fpb", "snb", "fnb"):
        readings = []
        for top in ("tpa", "tna", "tpb", "tnb"):
            current = 2j * math.pi * frequency * array_capacitance(top, plate) * (1 - 0.003j)
            readings += [f"{current.real:.12g}", f"{current.imag:.12g}", "1", "-0.003"]
        lines.append(f"model: array {plate} {frequency:g} {' '.join(readings)}")
    for path in "ab":
        lines += [f"model: level {path}_plus 1.0995 0.5005 2e-6",
                  f"model: level {path}_zero 0.8 0.8 2e-6",
                  f"model: level {path}_minus 0.5005 1.0995 2e-6"]
    for step in range(13):
        target = round(-0.6 + 0.1 * step, 1)
        gate = -(1 + target ** 2) * 1e-4
        lines.append(f"model: gain {target:g} {gate * -50000:.9g} 0 {-gate:.9g} 0")
    lines += ["model: swing 1.5 1.45", "model: swing -1.5 -1.44", "model: done blocks 1"]
    blocks = "\n".join(lines) + "\n"
    comparator = "model: comparator thresholds 0.156 -0.155\nmodel: comparator checks 0 1 1 1 1\n"
    return blocks, comparator


def write_noise(folder):
    # the gain from the source at the OTA's input to its output is 2 at the start of the
    # sweep and falls from 1 GHz, so that it is 0.02 at the top
    frequency = np.logspace(4, 11, 141)
    output = np.where(frequency < 1e8, 40e-9, 40e-9 * 1e8 / frequency)
    gain = 2.0 / np.sqrt(1 + (frequency / 1e9) ** 2)
    np.savetxt(folder / "noise_ota.dat", np.column_stack([frequency, output, frequency, output / gain]))
    np.savetxt(folder / "noise_sample.dat", np.column_stack([frequency, np.full(frequency.size, 1e-9)]))
    return (integrated_noise(frequency, output), integrated_noise(frequency, np.full(frequency.size, 1e-9)))


def test_parameters_from_synthetic_runs(tmp_path):
    for state in ("amplify_a", "amplify_b"):
        write_loop(tmp_path, state)
    write_loop(tmp_path, "hold_a", feedback=CS + CF, other=0.0, dc_gain=4000.0)
    output_noise, sample_noise = write_noise(tmp_path)
    blocks, comparator = synthetic_logs()
    params, figures = parameters_from_runs(tmp_path, blocks, comparator)

    assert params.cs_a_ff == pytest.approx(CS * 1e15, rel=1e-9)
    assert params.cf_b_ff == pytest.approx(CF * 1e15, rel=1e-9)
    assert figures["c_spa_ff"] == pytest.approx(500.0, rel=1e-9)
    for name in ("cross_a_s_ff", "cross_a_f_ff", "cross_b_s_ff", "cross_b_f_ff"):
        assert getattr(params, name) == pytest.approx(CROSS * 1e15, rel=1e-6)
    assert params.cp_a_ff == pytest.approx(CP * 1e15, rel=1e-5)
    assert params.cp_b_ff == pytest.approx(CP * 1e15, rel=1e-5)
    assert params.ota_input_ff == pytest.approx(CIN * 1e15, rel=1e-5)
    assert figures["parasitic_hold_a_ff"] == pytest.approx(CP * 1e15, rel=1e-5)
    assert params.tau_amplify_a_ns == pytest.approx(1e9 / (2 * math.pi * 1e5 * math.sqrt(1e6 - 1)), rel=1e-3)
    assert params.tau_hold_ns == pytest.approx(params.tau_amplify_a_ns / 4, rel=2e-3)
    assert params.ref_a_plus_v == pytest.approx(0.599)
    assert params.ref_b_minus_v == pytest.approx(-0.599)
    assert params.ref_a_zero_v == 0.0
    assert params.ota_offset_uv == pytest.approx(2.0)
    assert params.ota_gain_db[6] == pytest.approx(20 * math.log10(50000))
    assert params.ota_gain_db[0] == pytest.approx(20 * math.log10(50000))
    assert params.ota_vout_v[0] == -0.6 and params.ota_vout_v[-1] == 0.6
    assert (params.ota_swing_pos_v, params.ota_swing_neg_v) == (1.45, -1.44)
    assert (params.cmp_hi_mv, params.cmp_lo_mv) == (pytest.approx(156.0), pytest.approx(-155.0))
    assert params.noise_ota_uv == pytest.approx(output_noise / 2.0 * 1e6, rel=1e-9)
    assert params.noise_sample_uv == pytest.approx(sample_noise * 1e6, rel=1e-9)


def test_parameters_from_runs_fail_on_a_missing_line_or_file(tmp_path):
    for state in ("amplify_a", "amplify_b", "hold_a"):
        write_loop(tmp_path, state)
    write_noise(tmp_path)
    blocks, comparator = synthetic_logs()
    with pytest.raises(SimulationError):
        parameters_from_runs(tmp_path, blocks.replace("model: swing 1.5 1.45\n", ""), comparator)
    with pytest.raises(MeasurementError):
        parameters_from_runs(tmp_path, blocks, comparator.replace("checks 0 1 1 1 1", "checks 1 1 1 1 1"))
    with pytest.raises(MeasurementError):
        parameters_from_runs(tmp_path, blocks, comparator.replace("checks 0 1 1 1 1", "checks 0 1 1 0 1"))
    with pytest.raises(SimulationError):
        parameters_from_runs(tmp_path, blocks.replace("model: done blocks 1\n", ""), comparator)
    (tmp_path / "noise_sample.dat").unlink()
    with pytest.raises(SimulationError):
        parameters_from_runs(tmp_path, blocks, comparator)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    params = ModelParameters.ideal(gain_a=1.98, noise_ota_uv=150.0,
                                   ota_vout_v=[-0.6, 0.0, 0.6], ota_gain_db=[92.0, 94.5, 92.1])
    path = params.write(tmp_path / "params.txt")
    again = ModelParameters.read(path)
    for name, value in vars(params).items():
        assert getattr(again, name) == pytest.approx(value, rel=1e-8)
    assert params.cs_a_ff == pytest.approx(490.0)
    with pytest.raises(ModelError):
        ModelParameters.ideal(gain_c=2.0)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("cmp_hi_mv", "cmp_high_mv"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tau_hold_ns")),
    lambda text: set_value(text, "tau_hold_ns", "0.01 ns"),
    lambda text: set_value(text, "tau_hold_ns", "fast"),
    lambda text: set_value(text, "tau_hold_ns", "nan"),
    lambda text: text + "cmp_hi_mv 150\n",
    lambda text: re.sub(r"(?m)^ota_gain_db.*\n", "", text, count=1),
])
def test_parameter_file_refuses_bad_content(tmp_path, change):
    path = ModelParameters.ideal().write(tmp_path / "params.txt")
    path.write_text(change(path.read_text()))
    with pytest.raises(ModelError):
        ModelParameters.read(path)


def test_model_reads_the_same_names():
    source = (ROOT / "model" / "telcyc_model.sv").read_text()
    listed = re.search(r"names = '\{(.*?)\};", source, re.S).group(1)
    assert re.findall(r'"(\w+)"', listed) == ModelParameters.scalar_names()
    assert re.search(rf"localparam int SCALARS = {len(ModelParameters.scalar_names())};", source)
    for table in ("ota_vout_v", "ota_gain_db"):
        assert f'name == "{table}"' in source


def test_parameter_file_must_exist(tmp_path):
    with pytest.raises(ModelError):
        ModelParameters.read(tmp_path / "none.txt")


def test_read_record_checks_length_and_codes():
    text = "# weight_a 8000 weight_b 8000\n800000 # 0.3 768\n400000 # -0.3 256\n"
    record = read_record(text, 2)
    assert record.raw == [0x800000, 0x400000] and record.codes == [768, 256]
    assert record.inputs == [0.3, -0.3]
    with pytest.raises(ModelError):
        read_record(text, 3)
    with pytest.raises(ModelError):
        read_record(text.replace("400000", "4z0000"), 2)
    with pytest.raises(ModelError):
        read_record(text.replace("# -0.3 256", "# -0.3"), 2)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def mid_code_input(code, vref=0.6):
    return ((code + 0.5) / 512 - 1) * vref


def test_ideal_model_converts_dc_inputs_to_ideal_codes(tmp_path):
    params = ModelParameters.ideal().write(tmp_path / "ideal.txt")
    codes = [0, 5, 100, 255, 256, 300, 511, 512, 700, 767, 768, 1000, 1023]
    inputs = [mid_code_input(code) for code in codes]
    record = run_model(params, DcInputs(inputs), tmp_path / "run", seed=1, words=(0x8000, 0x8000))
    assert record.inputs == pytest.approx(inputs, abs=1e-9)
    assert [reconstruct_raw(raw, 0x8000, 0x8000) for raw in record.raw] == codes
    assert [ideal_code(vin) for vin in inputs] == codes
    assert record.codes == codes


def test_path_gain_error_moves_decisions_as_predicted(tmp_path):
    gain_a, gain_b = 1.98, 2.02
    params = ModelParameters.ideal(gain_a=gain_a, gain_b=gain_b).write(tmp_path / "gains.txt")
    inputs = list(np.random.default_rng(5).uniform(-0.59, 0.59, 40))
    record = run_model(params, DcInputs(inputs), tmp_path / "run", seed=1)
    decisions = [parse_raw(raw) for raw in record.raw]
    assert decisions == [stage_decisions(vin, gain_a, gain_b) for vin in inputs]

    # the same inputs at equal gains decide otherwise, so the check above has teeth
    moved = sum(stage_decisions(vin, gain_a, gain_b) != stage_decisions(vin, 2.0, 2.0) for vin in inputs)
    assert moved > 10
    swapped = sum(found != stage_decisions(vin, gain_b, gain_a) for found, vin in zip(decisions, inputs))
    assert swapped > 10


def test_ramp_record_has_every_conversion(tmp_path):
    params = ModelParameters.ideal().write(tmp_path / "ideal.txt")
    record = run_model(params, Ramp(-0.6, 0.6, 64), tmp_path / "run", seed=3)
    assert len(record.raw) == 64
    assert record.inputs[0] == pytest.approx(-0.6) and record.inputs[-1] == pytest.approx(0.6)
    codes = [reconstruct_raw(raw, 0x8000, 0x8000) for raw in record.raw]
    assert codes == sorted(codes)


def test_noise_follows_the_seed(tmp_path):
    params = ModelParameters.ideal(noise_sample_uv=2000.0).write(tmp_path / "noisy.txt")
    stimulus = DcInputs([mid_code_input(400) + 0.0003 * k for k in range(8)])
    first = run_model(params, stimulus, tmp_path / "one", seed=11)
    again = run_model(params, stimulus, tmp_path / "two", seed=11)
    other = run_model(params, stimulus, tmp_path / "three", seed=12)
    assert first.raw == again.raw
    assert first.raw != other.raw


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        run_model(tmp_path / "none.txt", DcInputs([0.0]), tmp_path / "run", seed=1)


@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cf_b_ff")) + "\n",
    lambda text: text + "cmp_middle_mv 0\n",
    lambda text: set_value(text, "cmp_hi_mv", "1x50"),
])
def test_model_refuses_a_bad_parameter_file(tmp_path, change):
    path = ModelParameters.ideal().write(tmp_path / "params.txt")
    path.write_text(change(path.read_text()))
    with pytest.raises(SimulationError):
        run_model(path, DcInputs([0.0]), tmp_path / "run", seed=1)
