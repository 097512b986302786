#!/usr/bin/env python3
# ==============================================================================
# settling.py: residue settling against stretched phases
# ==============================================================================
"""Residue error of the stage under its clock generator at 49% duty.

Each listed residue is taken at the sampling path's early-phase fall, or 55 ns after its
amplify phase starts if that is earlier, and compared with a run whose phase is stretched.
    python3 bench/settling.py --corner tt
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import SimulationError, bench_parser, bench_setting, crossings, figure, run_bench  # noqa: E402
from telcyc.macro import MacroRun, cpu_minutes_per_us, run_all  # noqa: E402

DUTY = 0.49
LIMIT_AFTER_START = 55e-9
STRETCHED = 300e-9

# (input, first phase): residues in both paths with full-scale (0.44 V) and mid-scale steps
CASES = [(0.16, 1), (-0.5512, 3)]


def path_of(phase):
    """Amplifying and sampling paths of h_phase."""
    return ("b", "a") if phase % 2 else ("a", "b")


def measure_times(result, frame, phase, vdd):
    """Amplify start and sampling instant of h_phase, from the switch phases."""
    waves = result.waves
    time = waves["time"]
    amplify, sampling = path_of(phase)
    begin = result.run.phase_end(frame, phase - 1)
    end = result.run.phase_end(frame, phase)
    starts = crossings(time, waves[f"v(xcore.conn_{amplify})"], vdd / 2, rising=True)
    stops = crossings(time, waves[f"v(xcore.top_{sampling})"], vdd / 2, rising=False)
    start = starts[(starts > begin) & (starts < end)]
    stop = stops[(stops > end - 10e-9) & (stops < end + 10e-9)]
    if len(start) != 1 or len(stop) != 1:
        raise SimulationError(f"h{phase} of frame {frame}: no single amplify start and sampling edge")
    return start[0], stop[0]


def main(argv):
    parser = bench_parser(__doc__, "settling")
    options = parser.parse_args(argv)
    setting = bench_setting(options)
    vdd = setting.vdd
    probes = ["xcore.conn_a", "xcore.conn_b", "xcore.top_a", "xcore.top_b"]
    inputs = [vin for vin, _ in CASES]

    stretch = {}
    for frame, (_, phase) in enumerate(CASES):
        stretch[(frame, phase)] = STRETCHED
        stretch[(frame, phase + 1)] = STRETCHED
    normal, slow = run_all([
        (MacroRun(inputs, vdd, duty=DUTY, name="settling_normal", extra_saves=probes),
         setting),
        (MacroRun(inputs, vdd, duty=DUTY, name="settling_stretched", stretch=stretch,
                  extra_saves=probes), setting),
    ])

    errors = []
    windows = []
    for frame, (vin, first) in enumerate(CASES):
        previous_error = 0.0
        for phase in (first, first + 1):
            start, sample = measure_times(normal, frame, phase, vdd)
            windows.append(sample - start)
            taken = min(sample, start + LIMIT_AFTER_START)
            _, slow_sample = measure_times(slow, frame, phase, vdd)

            # the same distance before each run's sampling edge, so its kick cancels
            value = normal.differential(taken)
            final = slow.differential(slow_sample - (sample - taken))

            # an earlier stretched phase moved this one's start by twice its own error
            error = (value - final) - 2 * previous_error if phase > first else value - final
            previous_error = value - final
            errors.append(abs(error))
            amplify, _ = path_of(phase)
            print(f"input {vin:+.4f} V, h{phase} (path {amplify.upper()}): residue {final:+.4f} V, "
                  f"error {error * 1e3:+.3f} mV, window {(sample - start) * 1e9:.2f} ns")

    figure("error_mv", max(errors) * 1e3)
    figure("window_ns", min(windows) * 1e9)
    figure("cpu_min_per_us", cpu_minutes_per_us([normal, slow]), 3)
    return 0


if __name__ == "__main__":
    run_bench("settling", main)
