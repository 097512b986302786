# ==============================================================================
# crossings.py: block benches at the crossing corners
# ==============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from telcyc.bench import LEAVES, SimulationError, run_ngspice
from telcyc.corners import ROOT, Corner, kit_header

# Corners that the specification's ranges allow beyond the four of the sign-off
CROSSINGS = [
    Corner("ss_cold_high", "ss", 1.98, -40, "high", "high"),
    Corner("ff_hot_low", "ff", 1.62, 85, "low", "low"),
    Corner("ss_passives_low", "ss", 1.62, -40, "low", "low"),
    Corner("ff_passives_high", "ff", 1.98, 85, "high", "high"),
    Corner("sf_cold", "sf", 1.62, -40),
    Corner("fs_cold", "fs", 1.62, -40),
]

CORNER_TEXT = {
    "ss_cold_high": "slow and cold at 1.98 V",
    "ff_hot_low": "fast and hot at 1.62 V",
    "ss_passives_low": "slow transistors with low resistors and capacitors, cold",
    "ff_passives_high": "fast transistors with high resistors and capacitors, hot",
    "sf_cold": "slow NMOS and fast PMOS, 1.62 V, cold",
    "fs_cold": "fast NMOS and slow PMOS, 1.62 V, cold",
}

# The shortest bench of each block
DECKS = [
    "ota_dc",        # ota_core, bias
    "boost_loop",    # boost_amp_n, boost_amp_p
    "cm_loop",       # cmfb
    "mdac_loop",     # path_switches, cap_array
    "bootstrap",     # bootstrap_switch
    "comparator",    # comparator, ref_ladder
    "clock_gen",     # clock_gen
]

DRAWN = ["cap_array"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def limits():
    """Rows of the sign-off configuration judged on a deck at every corner, by deck."""
    rows = {}
    for path in (ROOT / "signoff" / "telcyc.limits.toml", ROOT / "signoff" / "telcyc.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                bench, _, figure = row["figure"].partition(".")
                # a mismatch row is judged on the nominal run here
                if row.get("corners") or row.get("stretch") or bench not in DECKS:
                    continue
                rows.setdefault(bench, []).append((row["name"], figure, row.get("min"), row.get("max")))
    return rows


def cell_netlist(leaf):
    """The drawn array as extracted, every other leaf as drawn in its schematic."""
    if leaf in DRAWN:
        path = ROOT / "build" / "extracted" / f"{leaf}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing; run signoff extract signoff/{leaf}.toml {leaf}")
        return path
    return ROOT / "spice" / f"{leaf}.spice"


def deck_text(deck, corner):
    """The deck as signoff runs it: title, models, cells, then the deck's own lines."""
    lines = (ROOT / "bench" / f"{deck}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        # leaves come with the cells below, levels from the source folder
        match = re.match(r"(?i)^\.include\s+\.\./spice/(\S+)\.spice", line)
        if match and match.group(1) in LEAVES:
            continue
        body.append(f".include {ROOT / 'spice' / match.group(1)}.spice" if match else line)
    cells = "\n".join(cell_netlist(leaf).read_text() for leaf in LEAVES)
    return "\n".join([lines[0], kit_header(corner), cells] + body) + "\n"


def run_deck(deck, corner, workdir):
    folder = workdir / deck / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = run_ngspice(deck_text(deck, corner), folder, "deck")
    except SimulationError as error:
        return deck, corner.name, {}, str(error)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return deck, corner.name, figures, None


def verdicts(rows, figures, failure):
    """(row, figure, value, met) for each row of a deck at one corner."""
    found = []
    for name, figure, low, high in rows:
        value = figures.get(figure)
        met = failure is None and value is not None and (low is None or value >= low) and (high is None or value <= high)
        found.append((name, figure, value, met))
    return found


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def report(results, rows, commit):
    title = "Runs at the crossing corners"
    out = [
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "The shortest bench of each block is run once at the corners that the specification's",
        "ranges allow beyond the four of the sign-off. Every figure below comes from one run of",
        f"`make crossings` on commit {commit} ({date.today().isoformat()}), with the capacitor array",
        "extracted from its layout and every other block from its schematic, and this page is",
        "written by telcyc/crossings.py from that run. A row that is missed is marked **missed**.",
        "",
        "1. Corners",
        "==========",
        "",
        "The crossing corners are listed in the table below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Resistors, capacitors",
        "     - Case",
    ]
    for corner in CROSSINGS:
        out += [f"   * - {corner.name}", f"     - {corner.process}", f"     - {corner.vdd:g}",
                f"     - {corner.temp:g}", f"     - {corner.res}, {corner.cap}",
                f"     - {CORNER_TEXT[corner.name]}"]
    out += ["", "2. Rows", "=======", "",
            "Each row of the sign-off that a block bench prints is judged at every crossing corner in",
            "the table below.", "", ".. list-table::", "   :header-rows: 1", "", "   * - Bench",
            "     - Row", "     - Limit"]
    out += [f"     - {corner.name}" for corner in CROSSINGS]
    misses = []
    for deck in DECKS:
        for name, figure, low, high in rows.get(deck, []):
            out += [f"   * - {deck}", f"     - {name} ({figure})", f"     - {limit_text(low, high)}"]
            for corner in CROSSINGS:
                figures, failure = results[(deck, corner.name)]
                (_, _, value, met), = verdicts([(name, figure, low, high)], figures, failure)
                text = "no value" if value is None else f"{value:.4g}"
                if not met:
                    text = f"**missed** {text}"
                    misses.append(f"{deck} {name} at {corner.name}: {text}")
                out.append(f"     - {text}")
    out += ["", "3. Every figure", "===============", "",
            "The table below holds every figure that each bench printed.", "",
            ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Figures"]
    for deck in DECKS:
        for corner in CROSSINGS:
            figures, failure = results[(deck, corner.name)]
            text = failure or ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
            out += [f"   * - {deck}", f"     - {corner.name}", f"     - {text}"]
    out += ["", "4. Misses", "=========", ""]
    out += [f"- {miss}" for miss in misses] if misses else ["No row was missed at a crossing corner."]
    return "\n".join(out) + "\n", misses


def main(argv):
    parser = argparse.ArgumentParser(description="Block benches at the crossing corners.")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    options = parser.parse_args(argv)
    workdir = Path(options.workdir)
    rows = limits()

    jobs = [(deck, corner) for deck in DECKS for corner in CROSSINGS]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        found = list(pool.map(lambda job: run_deck(job[0], job[1], workdir), jobs))
    results = {(deck, corner): (figures, failure) for deck, corner, figures, failure in found}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    text, misses = report(results, rows, commit)
    Path(options.out).write_text(text)
    for miss in misses:
        print(f"missed: {miss}")
    print(f"wrote {options.out}: {len(misses)} rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
