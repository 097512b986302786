#!/usr/bin/env python3
# ==============================================================================
# controller_bench.py: controller with the real-number model in Icarus
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from telcyc.bench import child_cpu_seconds  # noqa: E402
from telcyc.model_params import ModelParameters  # noqa: E402
from telcyc.reconstruct import RecordError, check_word, reconstruct_raw, word_from_gain  # noqa: E402

SOURCES = [ROOT / "tb" / "controller_tb.sv", ROOT / "model" / "telcyc_model.sv",
           ROOT / "rtl" / "telcyc_ctrl.sv"]

GAIN_A = 2.006
GAIN_B = 1.994
MODEL_SEED = 1
STIMULUS_SEED = 11
TIMEOUT_S = 600


class BenchError(RuntimeError):
    """A run that did not finish or a log that can't be read."""


# ------------------------------------------------------------------------------
# Log and record
# ------------------------------------------------------------------------------

def read_log(text):
    """Failure and unknown-output counts of a finished testbench log."""
    lines = text.splitlines()
    if "DONE" not in lines:
        raise BenchError("the testbench did not finish")
    summary = [line for line in lines if line.startswith("failures ")]
    if len(summary) != 1:
        raise BenchError("the testbench printed no single summary line")
    match = re.fullmatch(r"failures (\d+) unknown_outputs (\d+)", summary[0])
    if not match:
        raise BenchError(f"unreadable summary: {summary[0]!r}")
    failures, unknowns = int(match.group(1)), int(match.group(2))

    # the counts must agree with the lines that each one counted
    if failures != sum(line.startswith("FAIL ") for line in lines):
        raise BenchError("the failure count disagrees with the FAIL lines")
    if unknowns != sum(line.startswith("UNKNOWN ") for line in lines):
        raise BenchError("the unknown-output count disagrees with the UNKNOWN lines")
    return failures, unknowns


def check_record(text):
    """Compare every code of the record with telcyc.reconstruct; returns (checked, mismatches)."""
    checked = 0
    mismatches = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise BenchError(f"record line {number} is not 'raw word_a word_b code': {line!r}")
        try:
            raw, word_a, word_b = (int(field, 16) for field in fields[:3])
            code = int(fields[3])
            check_word(word_a)
            check_word(word_b)
            expected = reconstruct_raw(raw, word_a, word_b)
        except (ValueError, RecordError) as error:
            raise BenchError(f"record line {number}: {error}") from None
        checked += 1
        if code != expected:
            mismatches.append(f"raw {raw:06x} words {word_a:04x} {word_b:04x}: code {code}, "
                              f"Python gives {expected}")
    if not checked:
        raise BenchError("the record holds no codes")
    return checked, mismatches


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params = ModelParameters.ideal(gain_a=GAIN_A, gain_b=GAIN_B).write(workdir / "model_params.txt")
    record = workdir / "codes.txt"
    if record.exists():
        record.unlink()

    image = workdir / "controller_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "controller_tb", "-o", str(image)]
                              + [str(source) for source in SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    command = ["vvp", "-n", image.name, f"+model_params={params.resolve()}", f"+model_seed={MODEL_SEED}",
               f"+seed={STIMULUS_SEED}", f"+matched_a={word_from_gain(GAIN_A):04x}",
               f"+matched_b={word_from_gain(GAIN_B):04x}", f"+record={record.name}"]
    try:
        ran = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {TIMEOUT_S} s") from None
    log = ran.stdout + ran.stderr
    (workdir / "controller_tb.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}:\n{log}")
    if re.search(r"(?mi)^(fatal|error)\b|\bFATAL\b", log):
        raise BenchError(f"vvp reported an error:\n{log}")

    failures, unknowns = read_log(log)
    if not record.exists():
        raise BenchError("the testbench wrote no record")
    checked, mismatches = check_record(record.read_text())
    return log, failures, unknowns, checked, mismatches


def main(argv):
    parser = argparse.ArgumentParser(description="Controller with the real-number model in Icarus.")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/controller_bench"))
    options = parser.parse_args(argv)

    started = child_cpu_seconds()
    try:
        log, failures, unknowns, checked, mismatches = run(options.workdir)
    except BenchError as error:
        print(f"controller_bench failed: {error}", file=sys.stderr)
        return 1
    cpu = child_cpu_seconds() - started

    for line in log.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ", "checked ")):
            print(line)
    for text in mismatches:
        print(f"FAIL record: {text}")
    print(f"{checked} codes equal to telcyc.reconstruct: {checked - len(mismatches)}")
    print(f"failures = {failures + len(mismatches)}")
    print(f"unknown_outputs = {unknowns}")
    print(f"cpu_min = {cpu / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
