#!/usr/bin/env python3
# ==============================================================================
# path_gain.py: residue gains of both paths
# ==============================================================================
"""Path gains from the residues of two DC conversions.

    python3 bench/path_gain.py --corner tt
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import SimulationError, bench_parser, bench_setting, figure, run_bench  # noqa: E402
from telcyc.macro import MacroRun, cpu_minutes_per_us  # noqa: E402
from telcyc.residue import ResidueError, fit_paths  # noqa: E402

# Residues of these two inputs cover both decisions and both halves of the range in each path
INPUTS = [-0.3093, 0.2217]


def main(argv):
    parser = bench_parser(__doc__, "path_gain")
    options = parser.parse_args(argv)
    setting = bench_setting(options)

    result = MacroRun(INPUTS, setting.vdd, name="path_gain").run(setting)
    try:
        fit_a, fit_b = fit_paths(result.residue_frames())
    except ResidueError as error:
        raise SimulationError(str(error)) from None

    mean = (fit_a.gain + fit_b.gain) / 2
    print(f"path A: gain {fit_a.gain:.6f}, offset {fit_a.offset * 1e3:+.3f} mV, fit {fit_a.rms * 1e6:.1f} uV rms")
    print(f"path B: gain {fit_b.gain:.6f}, offset {fit_b.offset * 1e3:+.3f} mV, fit {fit_b.rms * 1e6:.1f} uV rms")
    figure("gain_a", fit_a.gain, 7)
    figure("gain_b", fit_b.gain, 7)
    figure("mismatch_pct", (fit_a.gain - fit_b.gain) / mean * 100)
    figure("cpu_min_per_us", cpu_minutes_per_us([result]), 3)
    return 0


if __name__ == "__main__":
    run_bench("path_gain", main)
