#!/usr/bin/env python3
# ==============================================================================
# trim.py: model trim words against transistor residue gains
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import bench_parser, bench_setting, child_cpu_seconds, figure, run_bench  # noqa: E402
from telcyc.macro import RESIDUE_OPTIONS, SETTLED_STARTUP_CLOCKS, MacroRun, run_all  # noqa: E402
from telcyc.model_params import ModelParameters  # noqa: E402
from telcyc.netlist import edited_gain, sampling_wiring, scale_sampling_capacitors  # noqa: E402
from telcyc.production import die_parameters, noise_seed, trim_die  # noqa: E402
from telcyc.residue import first_residue_errors, fit_paths, input_referred_lsb  # noqa: E402

VREF = 0.6

# The residue runs of the path gain bench, whose gains the tolerance study checked
INPUTS = [0.16465, -0.15762]

# Known, unequal errors of the sampling capacitors, read by transistors and model alike
EDIT = {"a": 1.01, "b": 0.994}


def main(argv):
    parser = bench_parser("Trim words of the model against the transistors' residue gains.", "trim")
    options = parser.parse_args(argv)
    setting = bench_setting(options)
    workdir = Path(setting.workdir)
    if setting.vdd != 1.8 or setting.temp != 27:
        raise SystemExit("trim failed: the words are compared at 1.8 V and 27 C only")
    started = child_cpu_seconds()

    # The design as drawn, and a copy with the edited array
    designs = {
        "drawn": replace(setting, workdir=workdir / "drawn"),
        "edited": replace(setting, workdir=workdir / "edited",
                          cells=scale_sampling_capacitors(setting.cells, EDIT)),
    }
    jobs = [(MacroRun(INPUTS, setting.vdd, name=f"residue_{name}", options=RESIDUE_OPTIONS,
                      startup=SETTLED_STARTUP_CLOCKS), design)
            for name, design in designs.items()]
    with ThreadPoolExecutor(max_workers=len(designs) + 1) as pool:
        residues = pool.submit(run_all, jobs)
        dies = {name: pool.submit(die_parameters, design) for name, design in designs.items()}
        residues = dict(zip(designs, residues.result()))
        dies = {name: die.result() for name, die in dies.items()}

    # Words from the model's ramp against the residue gains of the same netlist
    words = {}
    errors = []
    for name in designs:
        trimmed = trim_die(dies[name].test, designs[name].workdir / "trim", noise_seed(1))
        frames = residues[name].residue_frames()
        fit_a, fit_b = fit_paths(frames)
        words[name] = trimmed.gains
        for path, model_gain, fit in (("A", trimmed.gains[0], fit_a), ("B", trimmed.gains[1], fit_b)):
            error = (model_gain - fit.gain) / fit.gain * 100
            errors.append(abs(error))
            print(f"{name} path {path}: residue gain {fit.gain:.6f}, trim {model_gain:.6f}, error {error:+.4f}%")
        first = first_residue_errors(frames, fit_b)
        if first.size:
            print(f"{name} r1 against path A's copy of the input: " +
                  ", ".join(f"{input_referred_lsb(error, [fit_b.gain], VREF):+.3f} LSB" for error in first))
        else:
            print(f"{name} r1 not compared: path B has no fitted level for any frame's d1")

    # The words must follow the known edit, so that a dead trim or exchanged words fail.
    # The edit widens the MIM units only, and Cs also holds the extracted plate wiring.
    moves = []
    drawn = ModelParameters.read(dies["drawn"].test)
    for index, path in enumerate(("a", "b")):
        share = 1 - sampling_wiring(designs["drawn"].cells, path) / (getattr(drawn, f"cs_{path}_ff") * 1e-15)
        want = edited_gain(words["drawn"][index], EDIT[path], share)
        move = (words["edited"][index] - want) / want * 100
        moves.append(abs(move))
        print(f"path {path.upper()} MIM units edited by {(EDIT[path] - 1) * 100:+.1f}%, {share * 100:.2f}% of Cs: "
              f"trim {words['edited'][index]:.6f}, expected {want:.6f}, off by {move:+.4f}%")

    cpu = child_cpu_seconds() - started
    figure("word_error_pct", max(errors + moves))
    figure("gain_error_pct", max(errors))
    figure("move_error_pct", max(moves))
    figure("cpu_min", cpu / 60, 3)
    return 0


if __name__ == "__main__":
    run_bench("trim", main)
