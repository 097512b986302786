# ==============================================================================
# test_controller.py: sequencer testbench in Icarus Verilog
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_bench_passes(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "sequencer.py"), "--workdir", str(tmp_path)],
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "failures = 0" in output.splitlines(), output
