#!/usr/bin/env python3
# ==============================================================================
# model.py: linearity and SNDR of the trimmed real-number model
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import bench_parser, bench_setting, child_cpu_seconds, figure, run_bench  # noqa: E402
from telcyc.linearity import code_density, sndr, spectrum  # noqa: E402
from telcyc.model import Sine, run_model  # noqa: E402
from telcyc.production import TRIM_RAMP, die_parameters, noise_seed, trim_die  # noqa: E402
from telcyc.reconstruct import gain_from_word, word_from_gain  # noqa: E402
from telcyc.trim import TrimError  # noqa: E402

import numpy as np  # noqa: E402

# Linearity ramp at the corner: the trim ramp, on its own noise
RAMP = TRIM_RAMP

# Coherent sine: 821 cycles in 8192 conversions at 1 MS/s is 100.2 kHz, 0.5 dB below full scale
SINE = Sine(0.566, 821, 8192)


def main(argv):
    parser = bench_parser("Trimmed linearity and SNDR of the model at one corner.", "model")
    options = parser.parse_args(argv)
    setting = bench_setting(options)
    workdir = Path(setting.workdir)
    started = child_cpu_seconds()

    # Block runs of this die, then its trim at 1.8 V and 27 C
    die = die_parameters(setting)
    try:
        trimmed = trim_die(die.test, workdir / "trim", noise_seed(1))
        words = trimmed.words
        failures = 0
    except TrimError as error:
        # A die that can't be trimmed is still measured, on the nominal words, and counted.
        print(f"trim failed: {error}")
        words = (word_from_gain(2.0), word_from_gain(2.0))
        failures = 1
    word_a, word_b = words
    gain_a, gain_b = (gain_from_word(word) for word in words)
    print(f"trim words {word_a:#06x} {word_b:#06x} (path gains {gain_a:.6f}, {gain_b:.6f})")

    # Ramp and sine at the corner, through the controller's reconstruction
    ramp = run_model(die.corner, RAMP, workdir / "ramp", noise_seed(2), words)
    sine = run_model(die.corner, SINE, workdir / "sine", noise_seed(3), words)
    if ramp.codes is None or sine.codes is None:
        raise SystemExit("model failed: the controller gave no codes")

    density = code_density(ramp.codes)
    np.savetxt(workdir / "linearity.csv", np.column_stack([density.codes, density.dnl, density.inl]),
               fmt=["%d", "%.5f", "%.5f"], delimiter=",", header="code,dnl_lsb,inl_lsb", comments="")
    frequencies, levels = spectrum(sine.codes)
    np.savetxt(workdir / "spectrum.csv", np.column_stack([frequencies, np.maximum(levels, -200.0)]), fmt="%.6g", delimiter=",",
               header="bin_fraction,level_dbfs", comments="")
    if density.missing:
        print("missing codes: " + " ".join(str(code) for code in density.missing))

    cpu = child_cpu_seconds() - started
    figure("dnl_max_lsb", density.dnl_max)
    figure("inl_max_lsb", density.inl_max)
    figure("missing_codes", len(density.missing))
    figure("sndr_db", sndr(sine.codes, SINE.cycles))
    figure("trim_failures", failures)
    figure("gain_a", gain_a, 7)
    figure("gain_b", gain_b, 7)
    figure("cpu_min", cpu / 60, 3)
    return 0


if __name__ == "__main__":
    run_bench("model", main)
