# ==============================================================================
# test_bench.py: netlist reading and corner headers of the benches
# ==============================================================================

from pathlib import Path

import pytest

from telcyc.bench import ERROR_PATTERNS, SimulationError, retarget, subckt_devices

CASES = Path(__file__).resolve().parent / "cases"


def test_subckt_devices_reads_ports_and_continued_lines():
    ports, devices = subckt_devices(CASES / "switch_pair.spice", "switch_pair")
    assert ports == ["in", "out", "on", "vdd", "vss"]
    assert devices == [("xn", "in", "on", "out"), ("xp", "out", "onb", "in")]


def test_subckt_devices_refuses_a_missing_subcircuit():
    with pytest.raises(SimulationError):
        subckt_devices(CASES / "switch_pair.spice", "nowhere")


def test_retarget_moves_supply_and_temperature():
    header = ".lib x\n.temp -40\n.param vdd=1.62\n"
    assert retarget(header, 1.8, 27.0) == ".lib x\n.temp 27\n.param vdd=1.8\n"
    with pytest.raises(SimulationError):
        retarget(".temp 27\n", 1.8, 27.0)


def test_error_patterns_catch_aborted_analyses():
    for line in ["Error: no such vector v(out)", "doAnalyses: TRAN:  Timestep too small",
                 "Warning: Too many iterations without convergence", "ngspice.c: simulation(s) aborted"]:
        assert ERROR_PATTERNS.search(f"Circuit: deck\n{line}\nDone\n"), line
    assert not ERROR_PATTERNS.search("Circuit: deck\nNote: no errors\ngain_min_db = 92.6\n")


def test_spiceinit_is_written_once_and_kept(tmp_path):
    from telcyc.bench import SPICEINIT, write_spiceinit
    write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    assert path.read_text() == SPICEINIT
    stamp = path.stat().st_mtime_ns
    write_spiceinit(tmp_path)
    assert path.stat().st_mtime_ns == stamp
    path.write_text("")
    write_spiceinit(tmp_path)
    assert path.read_text() == SPICEINIT
    assert [entry.name for entry in tmp_path.iterdir()] == [".spiceinit"]
