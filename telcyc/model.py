# ==============================================================================
# model.py: compiling and running the real-number model
# ==============================================================================

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from telcyc.bench import SimulationError
from telcyc.corners import ROOT
from telcyc.model_params import ModelError
from telcyc.reconstruct import RecordError, parse_raw

MODEL_SOURCES = [ROOT / "tb" / "model_tb.sv", ROOT / "model" / "telcyc_model.sv",
                 ROOT / "rtl" / "telcyc_ctrl.sv"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclass
class DcInputs:
    """One conversion for each differential input (V)."""
    values: list

    @property
    def conversions(self):
        return len(self.values)

    def plusargs(self):
        if not self.values:
            raise ModelError("no DC inputs given")
        return ["+stimulus=dc", "+dc_inputs=" + ",".join(f"{value:.9g}" for value in self.values)]


@dataclass
class Ramp:
    """A linear ramp from start to stop (V), both included."""
    start: float
    stop: float
    conversions: int

    def plusargs(self):
        return ["+stimulus=ramp", f"+ramp_start={self.start:.9g}", f"+ramp_stop={self.stop:.9g}",
                f"+conversions={self.conversions}"]


@dataclass
class Sine:
    """amplitude * sin(2 pi cycles k / conversions) for conversion k (V)."""
    amplitude: float
    cycles: float
    conversions: int

    def plusargs(self):
        return ["+stimulus=sine", f"+sine_amplitude={self.amplitude:.9g}", f"+sine_cycles={self.cycles:.9g}",
                f"+conversions={self.conversions}"]


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

@dataclass
class ModelRecord:
    raw: list
    inputs: list
    codes: list = None


def compile_model(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    target = workdir / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "model_tb"] + [str(source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?i)\b(error|sorry)\b", text):
        raise SimulationError(f"iverilog failed:\n{text}")
    return target


def run_model(params_path, stimulus, workdir, seed, words=None):
    """Convert a stimulus with the controller and the model; words is (weight_a, weight_b)."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelError(f"no parameter file {params_path}")
    workdir = Path(workdir)
    target = compile_model(workdir)
    record = workdir / "model_record.txt"
    if record.exists():
        record.unlink()

    command = ["vvp", "-n", target.name, f"+model_params={params_path}", f"+model_seed={int(seed)}",
               f"+record={record.name}"] + stimulus.plusargs()
    if words is not None:
        word_a, word_b = words
        for name, word in (("weight_a", word_a), ("weight_b", word_b)):
            if not isinstance(word, int) or not 0 < word < 1 << 16:
                raise ModelError(f"{name} {word!r} is not a 16-bit word")
        command += [f"+weight_a={word_a:04x}", f"+weight_b={word_b:04x}"]
    timeout = 120 + stimulus.conversions // 100
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"vvp ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (workdir / "model_tb.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?i)\b(fatal|error)\b", log):
        raise SimulationError(f"vvp failed with {result.returncode}:\n{log}")
    if not record.exists():
        raise SimulationError("the testbench wrote no record")
    return read_record(record.read_text(), stimulus.conversions)


def read_record(text, conversions):
    """Raw words, inputs and codes (when written) of a model record."""
    raw, inputs, codes = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        word, _, note = line.partition("#")
        if not word.strip():
            continue
        fields_after = note.split()
        try:
            value = int(word.strip(), 16)
            parse_raw(value)
            inputs.append(float(fields_after[0]))
            if len(fields_after) > 1:
                codes.append(int(fields_after[1]))
        except (ValueError, IndexError, RecordError) as error:
            raise ModelError(f"record line {number}: {line!r}: {error}") from None
        raw.append(value)
    if len(raw) != conversions:
        raise ModelError(f"record holds {len(raw)} conversions, {conversions} asked for")
    if codes and len(codes) != len(raw):
        raise ModelError("record gives a code for some conversions only")
    return ModelRecord(raw, inputs, codes or None)
