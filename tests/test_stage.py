# ==============================================================================
# test_stage.py: enables and decision pins of the stage runs
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from telcyc.bench import SimulationError
from telcyc.macro import MacroRun, product_startup_clocks
from telcyc.stage import PHASE1_ENABLES, PHASE2_ENABLES, StageRun, enable_schedule, pin_decisions

ROOT = Path(__file__).resolve().parent.parent

# The controller alone, clocked as the macro runs clock it, printing its enables after
# every edge from the first one after reset
CONTROLLER_TB = """
`timescale 1ns / 1ps
module schedule_tb #(parameter int STARTUP = 0, parameter int EDGES = 40);
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b1, dec_hi = 1'b0, dec_lo = 1'b0;
    logic run1, hold1, track1, run2, track2, valid;
    logic [23:0] raw;
    logic [9:0] code;
    logic [15:0] weight_a = 16'h8000, weight_b = 16'h8000;
    telcyc_ctrl #(.STARTUP_CLOCKS(STARTUP)) dut (.*);
    initial begin
        #1 rst_n = 1'b0;
        #4 clk = 1'b1;
        #30 rst_n = 1'b1;
        #32.5 clk = 1'b0;
        repeat (EDGES) begin
            #1 $display("%0d %0d %0d %0d %0d", run1, hold1, track1, run2, track2);
            #61.5 clk = !clk;
        end
        $finish;
    end
endmodule
"""


def controller_enables(tmp_path, startup, edges):
    """{enable: [level after edge 1, 2, ...]} from the RTL controller in Icarus."""
    bench = tmp_path / "schedule_tb.sv"
    bench.write_text(CONTROLLER_TB)
    image = tmp_path / "schedule.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pschedule_tb.STARTUP={startup}", f"-Pschedule_tb.EDGES={edges}",
                    "-o", str(image), str(bench), str(ROOT / "rtl" / "telcyc_ctrl.sv")], check=True)
    lines = subprocess.run(["vvp", str(image)], capture_output=True, text=True, check=True).stdout.split("\n")
    rows = [[int(word) for word in line.split()] for line in lines if line and line[0] in "01"]
    names = ["run1", "hold1", "track1", "run2", "track2"]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def schedule_levels(startup, edges):
    """The same enables from enable_schedule, level after each edge from 1 on."""
    run = MacroRun([0.1, 0.2], 1.8, startup=startup)
    changes = enable_schedule(run.sample_edge(0), edges + 1)
    levels = {}
    for name, steps in changes.items():
        level, track = 0, []
        by_edge = dict(steps)
        for edge in range(1, edges + 1):
            level = int(by_edge.get(edge, level))
            track.append(level)
        levels[name] = track
    return levels


@pytest.mark.parametrize("startup", [0, 3, 16])
def test_enable_schedule_is_the_controllers(tmp_path, startup):
    edges = 2 * startup + 40
    assert schedule_levels(startup, edges) == controller_enables(tmp_path, startup, edges)


def test_enable_schedule_holds_both_paths_tracking():
    changes = enable_schedule(MacroRun([0.1], 1.8, startup=4).sample_edge(0), 12)
    for name in PHASE1_ENABLES + PHASE2_ENABLES:
        for edge, high in changes[name]:
            if edge + 1 < 10:
                assert high == name.startswith("track"), (name, edge)


def test_stage_run_takes_the_product_count():
    assert StageRun([0.1], 1.8).startup == product_startup_clocks() == 16


# ------------------------------------------------------------------------------
# Decision pins
# ------------------------------------------------------------------------------

def pins(values, period=62.5e-9, vdd=1.8):
    """Pin waves that show values[k] from 4.5 ns after edge k to 4.5 ns after edge k + 1."""
    time = [0.0]
    high = [0.0]
    low = [0.0]
    for index, value in enumerate(values):
        at = (index + 1) * period + 4.5e-9
        time += [at, at + 0.1e-9]
        high += [high[-1], vdd if value == 1 else 0.0]
        low += [low[-1], vdd if value == -1 else 0.0]
    time.append((len(values) + 2) * period)
    high.append(high[-1])
    low.append(low[-1])
    return np.array(time), np.array(high), np.array(low)


def test_pin_decisions_known_answer():
    values = [1, -1, 0, 0, 1, 0, -1, 1]
    time, high, low = pins(values)
    captures = [(index + 2) * 62.5e-9 for index in range(len(values))]
    assert pin_decisions(time, high, low, captures, 0.9) == values


def test_pin_decisions_swapped_pins_flip_every_sign():
    values = [1, -1, 0, 1]
    time, high, low = pins(values)
    captures = [(index + 2) * 62.5e-9 for index in range(len(values))]
    assert pin_decisions(time, low, high, captures, 0.9) == [-value for value in values]


def test_pin_decisions_read_on_the_edge_before_the_change():
    values = [1, -1, 1, -1]
    time, high, low = pins(values)
    late = [(index + 2) * 62.5e-9 + 6e-9 for index in range(len(values))]
    assert pin_decisions(time, high, low, late, 0.9) == [-1, 1, -1, -1]


def test_pin_decisions_refuse_both_high_nan_and_a_time_outside():
    time, high, low = pins([1, 0])
    with pytest.raises(SimulationError, match="both high"):
        pin_decisions(time, high, high, [2 * 62.5e-9], 0.9)
    broken = time.copy()
    broken[3] = np.nan
    with pytest.raises(SimulationError, match="finite"):
        pin_decisions(broken, high, low, [2 * 62.5e-9], 0.9)
    with pytest.raises(SimulationError, match="outside"):
        pin_decisions(time, high, low, [1e-6], 0.9)
    with pytest.raises(SimulationError, match="not a number"):
        pin_decisions(time, np.where(time > 0, high, np.nan), low, [2 * 62.5e-9], 0.9)
    with pytest.raises(SimulationError, match="rising"):
        pin_decisions(time[::-1], high, low, [2 * 62.5e-9], 0.9)
