#!/usr/bin/env python3
# ==============================================================================
# settling.py: residue settling against stretched phases
# ==============================================================================

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import SimulationError, bench_parser, bench_setting, figure, run_bench  # noqa: E402
from telcyc.macro import FINE_OPTIONS, SETTLED_STARTUP_CLOCKS, MacroRun, cpu_minutes, cpu_minutes_per_us  # noqa: E402
from telcyc.measure import phase_error, sampled_error, single_crossing  # noqa: E402

DUTY = 0.49
LIMIT_AFTER_START = 55e-9
WINDOW = 2e-9
STRETCHED = 200e-9
GAIN = 2.0

# A first run takes the frame through h11. The two adjacent phases, one in each path, whose
# smaller residue step is largest are then compared with a second run in which both are
# stretched to 200 ns. The error is the largest within 2 ns before the moment taken, 55 ns
# after the amplify start or the sampling path's early-phase fall, whichever is earlier.
#
# The residues of this input swing between +0.2 V and -0.2 V from h3 on, so for thresholds
# anywhere from 130 to 195 mV two adjacent steps reach at least 81% of the largest that the
# thresholds allow, and 0.4 V at 150 mV.
INPUT = 0.55
LAST_PHASE = 11

# A residue of the stretched run may differ from the first run's by its carried settling
# error only, far below this; more means that a decision went the other way.
SAME_DECISIONS = 20e-3

def path_of(phase):
    """Amplifying and sampling paths of h_phase."""
    return ("b", "a") if phase % 2 else ("a", "b")


def phase_times(result, frame, phase, vdd):
    """Amplify start and sampling instant of h_phase, from the switch phases."""
    waves = result.waves
    time = waves["time"]
    amplify, sampling = path_of(phase)
    begin = result.run.phase_end(frame, phase - 1)
    end = result.run.phase_end(frame, phase)
    start = single_crossing(time, waves[f"v(xcore.conn_{amplify})"], vdd / 2, True, begin, end)
    sample = single_crossing(time, waves[f"v(xcore.top_{sampling})"], vdd / 2, False, end - 10e-9, end + 10e-9)
    return start, sample


def residue(result):
    waves = result.waves
    return waves["time"], waves["v(xcore.outp)"] - waves["v(xcore.outn)"]


def main(argv):
    parser = bench_parser("Residue settling of both paths against stretched phases.", "settling")
    parser.add_argument("--options", default=FINE_OPTIONS, help="ngspice options line of both runs")
    options = parser.parse_args(argv)
    setting = bench_setting(options)
    vdd = setting.vdd
    probes = ["xcore.conn_a", "xcore.conn_b", "xcore.top_a", "xcore.top_b"]

    first = MacroRun([INPUT], vdd, duty=DUTY, name="settling_normal", extra_saves=probes,
                     options=options.options, startup=SETTLED_STARTUP_CLOCKS)
    first = replace(first, last_edge=first.sample_edge(0) + LAST_PHASE + 1).run(setting)
    residues = first.residues(0)[:LAST_PHASE + 1]
    steps = {phase: abs(residues[phase] - residues[phase - 1]) for phase in range(1, LAST_PHASE + 1)}
    pair = max(range(1, LAST_PHASE), key=lambda phase: min(steps[phase], steps[phase + 1]))
    phases = [pair, pair + 1]

    stretch = {(0, phase): STRETCHED for phase in phases}
    slow = replace(first.run, name="settling_stretched", stretch=stretch,
                   last_edge=first.run.sample_edge(0) + phases[-1] + 1).run(setting)
    for phase in range(phases[-1]):
        moved = abs(slow.differential(slow.run.phase_end(0, phase)) - residues[phase])
        if moved > SAME_DECISIONS:
            raise SimulationError(f"the stretched run's residue r{phase} moved by {moved * 1e3:.1f} mV")

    errors = []
    windows = []
    carried = 0.0
    for phase in phases:
        start, sample = phase_times(first, 0, phase, vdd)
        _, slow_sample = phase_times(slow, 0, phase, vdd)

        # the second phase of the stretched run starts from a settled residue
        taken = min(sample, start + LIMIT_AFTER_START)
        error = phase_error(residue(first), residue(slow), sample, slow_sample, taken, WINDOW, carried)
        carried = GAIN * sampled_error(residue(first), residue(slow), sample, slow_sample, carried)

        errors.append(abs(error))
        windows.append(sample - start)
        amplify, _ = path_of(phase)
        print(f"h{phase} (path {amplify.upper()}): step {steps[phase]:.3f} V to {residues[phase]:+.4f} V, "
              f"error {error * 1e3:+.4f} mV, window {(sample - start) * 1e9:.2f} ns")

    figure("error_mv", max(errors) * 1e3)
    figure("window_ns", min(windows) * 1e9)
    figure("cpu_min_per_us", cpu_minutes_per_us([first, slow]), 3)
    figure("cpu_min", cpu_minutes([first, slow]), 3)
    return 0


if __name__ == "__main__":
    run_bench("settling", main)
