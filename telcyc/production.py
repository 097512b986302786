# ==============================================================================
# production.py: model parameters and trim words of one die
# ==============================================================================

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from telcyc.blocks import block_runs
from telcyc.model import Ramp, run_model
from telcyc.reconstruct import gain_from_word
from telcyc.trim import trim

# Production trim ramp: past both ends by 40 mV, so that an offset of 30 LSB still leaves
# saturated conversions at each end, and about 17 conversions a code inside.
TRIM_RAMP = Ramp(-0.64, 0.64, 19000)


@dataclass
class Die:
    """Model parameter files of one process corner and sample, at the corner and at the test condition."""
    corner: Path
    test: Path


@dataclass
class Trim:
    words: tuple
    record: str

    @property
    def gains(self):
        return tuple(gain_from_word(word) for word in self.words)


def noise_seed(offset=0):
    """Fixed seed of the model's noise, one for each mismatch sample."""
    return int(os.environ.get("SIGNOFF_SEED") or 0) * 101 + offset


def _parameters(job):
    setting, path = job
    path.parent.mkdir(parents=True, exist_ok=True)
    block_runs(setting).write(path)


def die_parameters(setting, name="model"):
    """Block runs at the setting's corner and at 1.8 V and 27 C, side by side.

    At the test condition itself a single set serves both.
    """
    # Under mismatch each device instance draws its own values, and the block decks hold
    # instances of their own: the array alone, the stage and the sampling bench of the
    # blocks deck, and the comparators of the comparator deck. One model sample therefore
    # mixes several draws, and it is not the transistor die of the same seed.
    folder = Path(setting.workdir) / name
    jobs = [(replace(setting, workdir=folder / "corner"), folder / "corner" / "params.txt")]
    at_test = setting.vdd == 1.8 and setting.temp == 27
    if not at_test:
        test = setting.at_test_condition()
        jobs.append((replace(test, workdir=folder / "test"), folder / "test" / "params.txt"))
    with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        list(pool.map(_parameters, jobs))
    return Die(jobs[0][1], jobs[-1][1])


def trim_die(params_path, workdir, seed):
    """The production trim: a ramp on the model at the test condition, then the code-density solver."""
    workdir = Path(workdir)
    record = run_model(params_path, TRIM_RAMP, workdir, seed)
    text = "".join(f"{word:06x}\n" for word in record.raw)
    (workdir / "trim_record.txt").write_text(text)
    return Trim(trim(text), text)
