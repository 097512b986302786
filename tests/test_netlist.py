# ==============================================================================
# test_netlist.py: known capacitor edits
# ==============================================================================

import re

import pytest

from telcyc.netlist import NetlistError, mim_capacitance, scale_sampling_capacitors, widened

ARRAY = """.subckt cap_array tpa tna spa sna fpa fna tpb tnb spb snb fpb fnb vssa
X0 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 tpa spa sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 tpa spa sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X3 tna sna sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X4 tpa fpa sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X5 tpb spb sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X6 tnb snb sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 tpa spa 4e-15
.ends
x_other tpa spa sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
"""


def widths(text):
    return {line.split()[0]: float(re.search(r"\bw=([0-9.eE+-]+)", line).group(1))
            for line in text.splitlines() if "cap_mim" in line}


def test_widened_unit_scales_capacitance():
    for factor in (1.01, 0.994):
        width = widened(11.03, 11.03, factor)
        assert mim_capacitance(width, 11.03) / mim_capacitance(11.03, 11.03) == pytest.approx(factor, abs=1e-12)
    assert widened(11.03, 11.03, 1.01) > 11.03 > widened(11.03, 11.03, 0.994)


def test_only_sampling_units_of_each_path_move():
    edited = widths(scale_sampling_capacitors(ARRAY, {"a": 1.01, "b": 0.994}))
    up, down = widened(11.03, 11.03, 1.01), widened(11.03, 11.03, 0.994)
    assert [edited[name] for name in ("X1", "X2", "X3")] == pytest.approx([up] * 3, abs=1e-6)
    assert [edited[name] for name in ("X5", "X6")] == pytest.approx([down] * 2, abs=1e-6)
    assert edited["X0"] == edited["X4"] == edited["x_other"] == 11.03


def test_missing_side_fails():
    with pytest.raises(NetlistError, match="tna-sna"):
        scale_sampling_capacitors(ARRAY.replace("X3 tna sna", "X3 tna fna"), {"a": 1.01})
    with pytest.raises(NetlistError):
        scale_sampling_capacitors(ARRAY.replace("cap_array", "other"), {"a": 1.01})
    with pytest.raises(NetlistError):
        scale_sampling_capacitors(ARRAY, {"a": 3.0})
