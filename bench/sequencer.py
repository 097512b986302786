#!/usr/bin/env python3
# ==============================================================================
# sequencer.py: sequencer testbench in Icarus Verilog
# ==============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "telcyc_ctrl_tb.sv", ROOT / "rtl" / "telcyc_ctrl.sv"]


def main(argv):
    parser = argparse.ArgumentParser(description="Sequencer testbench of the controller in Icarus.")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    options = parser.parse_args(argv)
    workdir = Path(options.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    image = workdir / "telcyc_ctrl_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(f"sequencer failed: iverilog\n{compiled.stdout}{compiled.stderr}", file=sys.stderr)
        return 1
    ran = subprocess.run(["vvp", str(image)], capture_output=True, text=True, timeout=300)
    output = ran.stdout + ran.stderr
    print(output, end="")

    # the bench ends with PASS or FAILED; without either it did not finish
    lines = output.splitlines()
    if ran.returncode != 0 or not any(line == "PASS" or line.startswith("FAILED") for line in lines):
        print("sequencer failed: the testbench did not finish", file=sys.stderr)
        return 1
    print(f"failures = {sum(line.startswith('FAIL ') for line in lines)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
