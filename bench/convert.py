#!/usr/bin/env python3
# ==============================================================================
# convert.py: DC conversions of the whole macro
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import bench_parser, bench_setting, figure, run_bench  # noqa: E402
from telcyc.macro import MacroRun, cpu_minutes, cpu_minutes_per_us, run_all  # noqa: E402
from telcyc.measure import decision_delays, offset_and_gain_error  # noqa: E402
from telcyc.reconstruct import CODE_BITS, ideal_code, reconstruct, word_from_gain  # noqa: E402
from telcyc.residue import fit_paths  # noqa: E402

VREF = 0.6

# Eight differential inputs over full scale, none on a code edge or a threshold
INPUTS = [-0.5512, -0.4087, -0.2641, -0.1194, 0.0317, 0.1762, 0.3309, 0.5236]

# Residue run at the trim condition for corners away from 1.8 V and 27 C, the inputs of the
# path gain bench
TRIM_INPUTS = [0.16465, -0.15762]


def main(argv):
    parser = bench_parser("DC conversions of the macro with its controller at one corner.", "convert")
    parser.add_argument("--inputs", type=int, default=len(INPUTS), help="how many of the inputs")
    options = parser.parse_args(argv)

    setting = bench_setting(options)
    inputs = INPUTS[:options.inputs]

    # Conversions at the corner, two runs side by side, and the residue run for the words
    half = (len(inputs) + 1) // 2
    jobs = [(MacroRun(inputs[:half], setting.vdd, name="convert_1"), setting)]
    if inputs[half:]:
        jobs.append((MacroRun(inputs[half:], setting.vdd, name="convert_2"), setting))
    at_test = setting.vdd == 1.8 and setting.temp == 27
    if not at_test:
        trim_setting = setting.at_test_condition()
        jobs.append((MacroRun(TRIM_INPUTS, 1.8, name="residue"), trim_setting))
    results = run_all(jobs)
    conversions = results[:len(jobs) - (0 if at_test else 1)]
    decisions = [frame for result in conversions for frame in result.decisions()]

    # Weight words from residues at 1.8 V and 27 C of the same die
    frames = [frame for result in (conversions if at_test else results[-1:])
              for frame in result.residue_frames()]
    fit_a, fit_b = fit_paths(frames)
    word_a = word_from_gain(fit_a.gain)
    word_b = word_from_gain(fit_b.gain)
    print(f"path A gain {fit_a.gain:.5f}, word {word_a:#06x}; path B gain {fit_b.gain:.5f}, word {word_b:#06x}")

    # Codes
    codes = [reconstruct(frame, word_a, word_b) for frame in decisions]
    ideal = [ideal_code(vin, VREF) for vin in inputs]
    errors = [code - want for code, want in zip(codes, ideal)]
    for vin, code, want in zip(inputs, codes, ideal):
        print(f"input {vin:+.4f} V: code {code:4d}, ideal {want:4d}, error {code - want:+d}")

    offset, gain_error = offset_and_gain_error(inputs, codes, VREF, CODE_BITS)
    delays = []
    for result in conversions:
        waves = result.waves
        delays.append(decision_delays(waves["time"], waves["v(clk)"], [waves["v(dec_hi)"], waves["v(dec_lo)"]],
                                      setting.vdd / 2, result.run.sample_time(0)))
    low = min(pair[0] for pair in delays)
    high = max(pair[1] for pair in delays)
    power = sum(result.power() * len(result.run.inputs) for result in conversions) / len(inputs)

    figure("code_error_lsb", max(abs(error) for error in errors))
    figure("offset_lsb", offset)
    figure("gain_error_pct", gain_error)
    figure("power_mw", power * 1e3)
    figure("clk_to_dec_min_ns", low * 1e9)
    figure("clk_to_dec_max_ns", high * 1e9)
    figure("gain_a", fit_a.gain, 7)
    figure("gain_b", fit_b.gain, 7)
    figure("cpu_min_per_us", cpu_minutes_per_us(results), 3)
    figure("cpu_min", cpu_minutes(results), 3)
    return 0


if __name__ == "__main__":
    run_bench("convert", main)
