# ==============================================================================
# test_controller.py: sequencer testbench in Icarus Verilog
# ==============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_bench_passes(tmp_path):
    image = tmp_path / "telcyc_ctrl_tb.vvp"
    sources = [ROOT / "tb" / "telcyc_ctrl_tb.sv", ROOT / "rtl" / "telcyc_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", str(image)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    assert "PASS" in output.split(), output
