# ==============================================================================
# test_macro.py: clock schedule and CPU figures of the macro runs
# ==============================================================================

from types import SimpleNamespace

import pytest

from telcyc.macro import CLOCK_DELAY, FIRST_SAMPLE_EDGE, PERIOD, MacroRun, cpu_minutes, cpu_minutes_per_us


def test_edges_follow_the_duty_cycle():
    run = MacroRun([0.1], 1.8, duty=0.49)
    edges = run.edges(5)
    assert edges[0] == pytest.approx(CLOCK_DELAY)
    assert edges[1] - edges[0] == pytest.approx(0.49 * PERIOD)
    assert edges[2] - edges[1] == pytest.approx(0.51 * PERIOD)


def test_stretch_lengthens_one_half_period():
    plain = MacroRun([0.1], 1.8)
    stretched = MacroRun([0.1], 1.8, stretch={(0, 4): 200e-9})
    index = plain.sample_edge(0) + 4
    assert stretched.edge_time(index + 1) - stretched.edge_time(index) == pytest.approx(200e-9)
    assert stretched.edge_time(index) == pytest.approx(plain.edge_time(index))
    assert stretched.phase_end(0, 4) - plain.phase_end(0, 4) == pytest.approx(200e-9 - PERIOD / 2)


def test_last_edge_ends_the_run_early():
    run = MacroRun([0.1, 0.2], 1.8, last_edge=FIRST_SAMPLE_EDGE + 5)
    assert run.edge_count() == FIRST_SAMPLE_EDGE + 6
    assert run.stop_time() == pytest.approx(run.edge_time(FIRST_SAMPLE_EDGE + 5) + 5e-9)


def test_input_comes_up_with_a_supply_ramp():
    ramped = MacroRun([0.4, -0.2], 1.8, supply_ramp=1e-6).input_sources()
    assert "pwl(0 0 1.00000e-06 1.000000" in ramped
    assert "pwl(0 0 1.00000e-06 0.600000" in ramped
    assert "pwl(0 1.000000" in MacroRun([0.4], 1.8).input_sources()


def test_cpu_figures():
    runs = [SimpleNamespace(cpu_seconds=120.0, run=SimpleNamespace(stop_time=lambda: 1e-6)),
            SimpleNamespace(cpu_seconds=60.0, run=SimpleNamespace(stop_time=lambda: 0.5e-6))]
    assert cpu_minutes(runs) == pytest.approx(3.0)
    assert cpu_minutes_per_us(runs) == pytest.approx(2.0)


def test_lead_and_tail_inputs_frame_the_conversions():
    run = MacroRun([0.4], 1.8, startup=4, lead_input=-0.2, tail_input=0.1)
    plus = run.input_sources().splitlines()[0]
    lead = run.edge_time(run.sample_edge(0) - 4) - 100e-9
    tail = run.sample_time(0) + 100e-9
    assert plus.startswith("vinp_src vinp_s 0 pwl(0 0.700000 ")
    assert f"{lead:.5e} 0.700000 {lead + 1e-9:.5e} 1.000000" in plus
    assert f"{tail:.5e} 1.000000 {tail + 1e-9:.5e} 0.850000" in plus
    assert lead < run.edge_time(run.sample_edge(0) - 4) < tail


def test_frames_follow_the_start_up_hold():
    assert MacroRun([0.1], 1.8, startup=16).sample_edge(0) == FIRST_SAMPLE_EDGE + 32
    assert MacroRun([0.1, 0.2], 1.8, startup=0).sample_edge(1) == FIRST_SAMPLE_EDGE + 16
