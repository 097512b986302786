# ==============================================================================
# bench.py: ngspice runs for the command benches
# ==============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from telcyc.corners import ROOT, kit_header, load_corners

LEVELS = ["ota", "stage", "telcyc_core"]
LEAVES = ["bias", "ota_core", "boost_amp_n", "boost_amp_p", "cmfb", "comparator", "ref_ladder",
          "clock_gen", "bootstrap_switch", "path_switches", "cap_array"]


class SimulationError(RuntimeError):
    """An ngspice or Icarus run that failed or printed an error."""


@dataclass
class Setting:
    """Where a command bench runs and what it simulates."""
    corner: str
    vdd: float
    temp: float
    header: str
    cells: str
    workdir: Path

    def at_test_condition(self):
        """The same die at the trim condition, 1.8 V and 27 C."""
        return replace(self, vdd=1.8, temp=27.0, header=retarget(self.header, 1.8, 27.0))


def retarget(header, vdd, temp):
    text, count_temp = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", header)
    text, count_vdd = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if count_temp != 1 or count_vdd != 1:
        raise SimulationError("header has no single .temp and .param vdd line to move")
    return text


def from_signoff():
    """The corner and netlists that signoff hands to a command bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return Setting(
        corner=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        cells=Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        workdir=Path(os.environ["SIGNOFF_DIR"]),
    )


def standalone(corner_name, workdir):
    """The same inputs built from the sources, for runs outside signoff."""
    corner = load_corners()[corner_name]
    cells = "\n".join((ROOT / "spice" / f"{leaf}.spice").read_text() for leaf in LEAVES)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    return Setting(corner_name, corner.vdd, corner.temp, kit_header(corner), cells, workdir)


def levels():
    return "\n".join((ROOT / "spice" / f"{level}.spice").read_text() for level in LEVELS)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

ERROR_PATTERNS = re.compile(r"(?mi)^(error\b|.*\berror:|.*fatal|.*timestep too small|.*singular matrix"
                            r"|.*no such vector|.*failed!|.*too many iterations without convergence"
                            r"|.*simulation\(s\) aborted)")


# One thread a run. XSPICE bridges make ngspice drop trtol from 7 to 1, which
# tripled the time points of a macro run; xtrtol keeps 7, and the macro runs
# set reltol instead. wrdata prints six digits by default, which merges time
# points less than a picosecond apart after 1 us.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset xtrtol=7\nset numdgt=12\n"


def write_spiceinit(workdir):
    """The run folder's .spiceinit, replaced in one step and only when it differs, because
    runs that share a folder would otherwise read it half written."""
    path = Path(workdir) / ".spiceinit"
    if path.exists() and path.read_text() == SPICEINIT:
        return
    staged = path.with_name(f".spiceinit.{os.getpid()}")
    staged.write_text(SPICEINIT)
    os.replace(staged, path)


def run_ngspice(deck, workdir, name, timeout=3600):
    workdir = Path(workdir)
    write_spiceinit(workdir)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}; see {log_path}")
    match = ERROR_PATTERNS.search(log)
    if match:
        raise SimulationError(f"{name}: ngspice reported '{match.group(0).strip()}'; see {log_path}")
    return log


def child_cpu_seconds():
    """CPU seconds of every finished child process so far; differences time a stretch of runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_controller(workdir, startup_clocks):
    """Compile the controller and its d_cosim wrapper for Icarus, with its start-up hold."""
    target = Path(workdir) / "ctrl_cosim.vvp"
    sources = [ROOT / "tb" / "ctrl_cosim.sv", ROOT / "rtl" / "telcyc_ctrl.sv"]
    hold = f"-Pctrl_cosim.STARTUP_CLOCKS={int(startup_clocks)}"
    result = subprocess.run(["iverilog", "-g2012", hold, "-o", str(target)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def read_vectors(path, names):
    """Read an ngspice wrdata file: a time column before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not a number")
    vectors = {"time": data[:, 0]}
    for index, name in enumerate(names):
        vectors[name] = data[:, 2 * index + 1]
    return vectors


def figure(name, value, digits=5):
    if not np.isfinite(value):
        raise SimulationError(f"figure {name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def subckt_devices(path, name):
    """Ports of a subcircuit and its MOSFETs as (instance, drain, gate, source)."""
    ports = None
    devices = []
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "xX" and any("fet" in word for word in words):
            devices.append((words[0], words[1], words[2], words[3]))
    if ports is None:
        raise SimulationError(f"{path} has no subcircuit {name}")
    return ports, devices


# ------------------------------------------------------------------------------
# Command bench entry
# ------------------------------------------------------------------------------

def bench_parser(description, name):
    """Arguments every command bench takes; run by hand with --corner, else by signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--workdir", default=f"build/{name}")
    return parser


def bench_setting(options):
    return standalone(options.corner, options.workdir) if options.corner else from_signoff()


def run_bench(name, main):
    """Exit non-zero with the reason when a simulation or a measurement of the bench fails.

    Measurements, records and trims raise ValueError subclasses with their reason.
    """
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, ValueError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
