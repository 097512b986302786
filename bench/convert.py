#!/usr/bin/env python3
# ==============================================================================
# convert.py: DC conversions of the whole macro
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import bench_parser, bench_setting, child_cpu_seconds, figure, run_bench  # noqa: E402
from telcyc.macro import SETTLED_STARTUP_CLOCKS, MacroRun, cpu_minutes_per_us, run_all  # noqa: E402
from telcyc.measure import decision_delays, offset_and_gain_error, threshold_check  # noqa: E402
from telcyc.model import DcInputs, run_model  # noqa: E402
from telcyc.production import die_parameters, noise_seed, trim_die  # noqa: E402
from telcyc.reconstruct import CODE_BITS, ideal_code, reconstruct  # noqa: E402

VREF = 0.6

# Eight differential inputs over full scale, none on a code edge. Four of them sit at code
# centres 27.5 mV beyond and inside ±Vref/4, so that d1 tests each comparator on both sides.
INPUTS = [-0.5512, -0.3521, -0.17754, -0.12246, 0.12246, 0.17754, 0.3309, 0.5236]

# Every decision whose residue lies more than this beyond a threshold must be taken, and
# every one more than this inside must be 0
THRESHOLD = VREF / 4
THRESHOLD_MARGIN = 25e-3


def main(argv):
    parser = bench_parser("DC conversions of the macro with its controller at one corner.", "convert")
    parser.add_argument("--inputs", type=int, default=len(INPUTS), help="how many of the inputs")
    options = parser.parse_args(argv)

    setting = bench_setting(options)
    inputs = INPUTS[:options.inputs]
    workdir = Path(setting.workdir)
    started = child_cpu_seconds()

    # Conversions at the corner, two runs side by side, beside the model's block runs of this die
    half = (len(inputs) + 1) // 2
    jobs = [(MacroRun(inputs[:half], setting.vdd, name="convert_1", startup=SETTLED_STARTUP_CLOCKS), setting)]
    if inputs[half:]:
        jobs.append((MacroRun(inputs[half:], setting.vdd, name="convert_2", startup=SETTLED_STARTUP_CLOCKS),
                     setting))
    with ThreadPoolExecutor(max_workers=2) as pool:
        macro = pool.submit(run_all, jobs)
        die = pool.submit(die_parameters, setting)
        conversions = macro.result()
        die = die.result()
    decisions = [frame for result in conversions for frame in result.decisions()]

    # Words from the production trim of this die's model at 1.8 V and 27 C
    trimmed = trim_die(die.test, workdir / "trim", noise_seed(1))
    word_a, word_b = trimmed.words
    gain_a, gain_b = trimmed.gains
    print(f"trim words {word_a:#06x} {word_b:#06x} (path gains {gain_a:.6f}, {gain_b:.6f})")

    # Codes of the transistors and of the model, with the same words
    codes = [reconstruct(frame, word_a, word_b) for frame in decisions]
    model = run_model(die.corner, DcInputs(inputs), workdir / "model", noise_seed(4), trimmed.words)
    if model.codes is None:
        raise SystemExit("convert failed: the controller gave the model no codes")
    ideal = [ideal_code(vin, VREF) for vin in inputs]
    errors = [code - want for code, want in zip(codes, ideal)]
    for vin, code, want, modelled in zip(inputs, codes, ideal, model.codes):
        print(f"input {vin:+.4f} V: code {code:4d}, ideal {want:4d}, error {code - want:+d}, model {modelled:4d}")

    offset, gain_error = offset_and_gain_error(inputs, codes, VREF, CODE_BITS)

    # Each decision d_k against the residue r_(k-1) at the edge that ends its phase
    residues = [value for result in conversions for frame in range(result.run.frames)
                for value in result.residues(frame)]
    broken, left, decided = threshold_check(residues, [d for frame in decisions for d in frame],
                                            THRESHOLD, THRESHOLD_MARGIN)
    print(f"{len(residues)} decisions against ±{THRESHOLD * 1e3:.0f} mV: {broken} outside the rule; "
          + (f"largest residue beyond a threshold left at 0 {left * 1e3:.1f} mV, " if left is not None
             else "no residue beyond a threshold left at 0, ")
          + (f"smallest residue inside decided {decided * 1e3:.1f} mV" if decided is not None
             else "no residue inside decided"))
    delays = []
    for result in conversions:
        waves = result.waves
        delays.append(decision_delays(waves["time"], waves["v(clk)"], [waves["v(dec_hi)"], waves["v(dec_lo)"]],
                                      setting.vdd / 2, result.run.sample_time(0)))
    low = min(pair[0] for pair in delays)
    high = max(pair[1] for pair in delays)
    power = sum(result.power() * len(result.run.inputs) for result in conversions) / len(inputs)
    cpu = child_cpu_seconds() - started

    figure("code_error_lsb", max(abs(error) for error in errors))
    figure("model_error_lsb", max(abs(modelled - code) for modelled, code in zip(model.codes, codes)))
    figure("threshold_misses", broken)
    if left is not None:
        figure("beyond_left_mv", left * 1e3)
    if decided is not None:
        figure("inside_decided_mv", decided * 1e3)
    figure("offset_lsb", offset)
    figure("gain_error_pct", gain_error)
    figure("power_mw", power * 1e3)
    figure("clk_to_dec_min_ns", low * 1e9)
    figure("clk_to_dec_max_ns", high * 1e9)
    figure("gain_a", gain_a, 7)
    figure("gain_b", gain_b, 7)
    figure("cpu_min_per_us", cpu_minutes_per_us(conversions), 3)
    figure("cpu_min", cpu / 60, 3)
    return 0


if __name__ == "__main__":
    run_bench("convert", main)
