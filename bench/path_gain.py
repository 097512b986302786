#!/usr/bin/env python3
# ==============================================================================
# path_gain.py: residue gains and levels of both paths
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import bench_parser, bench_setting, figure, run_bench  # noqa: E402
from telcyc.macro import RESIDUE_OPTIONS, SETTLED_STARTUP_CLOCKS, cpu_minutes, cpu_minutes_per_us  # noqa: E402
from telcyc.stage import StageRun  # noqa: E402
from telcyc.reconstruct import ideal_code, reconstruct, word_from_gain  # noqa: E402
from telcyc.residue import first_residue_errors, fit_paths, input_referred_lsb, level_errors  # noqa: E402

VREF = 0.6

# Near +Vref/4 and -Vref/4, where comparator and OTA offsets move d1, each at a code centre.
# Each path takes all three decisions for any thresholds from 125 to 190 mV, so that its gain
# and its three levels can be fitted; a die whose thresholds lie further out fits fewer levels.
# Fits on any two of eight inputs agree within 0.003% (the tolerance note, section 6).
INPUTS = [0.16465, -0.15762]

def main(argv):
    parser = bench_parser("Path gains, reference levels and DC codes of one die.", "path_gain")
    parser.add_argument("--options", default=RESIDUE_OPTIONS, help="ngspice options line of the run")
    options = parser.parse_args(argv)
    setting = bench_setting(options)

    result = StageRun(INPUTS, setting.vdd, name="path_gain", options=options.options,
                      startup=SETTLED_STARTUP_CLOCKS).run(setting)
    frames = result.residue_frames()
    fit_a, fit_b = fit_paths(frames)

    # Levels against d (1 - G) Vref, with the reference that the paths deliver on average, seen
    # at the input behind the gains before them. A path that took no +1 or no -1 decision on
    # this die's thresholds gives no reference of its own.
    delivered = [fit.reference for fit in (fit_a, fit_b) if math.isfinite(fit.reference)]
    reference = sum(delivered) / len(delivered) if delivered else VREF
    print(f"reference {reference * 1e3:.3f} mV, " + ("as delivered" if delivered else "nominal") +
          f"; path A {fit_a.reference * 1e3:.3f} mV, path B {fit_b.reference * 1e3:.3f} mV")
    for name, fit, before in (("A", fit_a, [fit_b.gain, fit_a.gain]), ("B", fit_b, [fit_b.gain])):
        errors = level_errors(fit, reference)
        levels = ", ".join(f"V({value:+d}) {fit.levels[value] * 1e3:+.3f} mV "
                           f"({input_referred_lsb(errors[value], before, VREF):+.3f} LSB)"
                           for value in sorted(fit.levels, reverse=True))
        print(f"path {name}: gain {fit.gain:.6f}, fit {fit.rms * 1e6:.1f} uV rms, {levels}, "
              f"{fit.carried * 1e6:+.1f} uV for each step of the other path's decision")
    first = first_residue_errors(frames, fit_b)
    if first.size:
        print("r1 against path A's copy of the input: " + ", ".join(f"{error * 1e3:+.3f} mV" for error in first))
    else:
        print("r1 not compared: path B has no fitted level for any frame's d1")

    # Codes of this die with its own words. The OTA's offset under mismatch moves both codes
    # alike; it is reported untrimmed, and the code error is judged around it.
    word_a, word_b = word_from_gain(fit_a.gain), word_from_gain(fit_b.gain)
    errors = []
    for vin, (_, decisions) in zip(INPUTS, frames):
        code = reconstruct(decisions, word_a, word_b)
        errors.append(code - ideal_code(vin, VREF))
        print(f"input {vin:+.4f} V: code {code}, ideal {ideal_code(vin, VREF)}")
    offset = sum(errors) / len(errors)

    mean = (fit_a.gain + fit_b.gain) / 2
    figure("gain_a", fit_a.gain, 7)
    figure("gain_b", fit_b.gain, 7)
    figure("mismatch_pct", (fit_a.gain - fit_b.gain) / mean * 100)
    figure("code_error_lsb", max(abs(error - offset) for error in errors))
    figure("offset_lsb", offset)
    if first.size:
        figure("first_residue_lsb", max(abs(input_referred_lsb(error, [fit_b.gain], VREF)) for error in first))
    figure("cpu_min_per_us", cpu_minutes_per_us([result]), 3)
    figure("cpu_min", cpu_minutes([result]), 3)
    return 0


if __name__ == "__main__":
    run_bench("path_gain", main)
