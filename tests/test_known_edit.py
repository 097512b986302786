# ==============================================================================
# test_known_edit.py: expected path gains of the trim bench's capacitor edit
# ==============================================================================

import math

import pytest

from telcyc.netlist import NetlistError, edited_gain, mim_capacitance, sampling_wiring

ARRAY = """.subckt cap_array tpa tna spa sna fpa fna tpb tnb spb snb fpb fnb vssa
X1 tpa spa sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 tna sna sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 tpa spa 2.14087e-14
Cw1 sna tna 21.0f
Cw2 tpa fpa 2.1e-14
Cw3 tpb spb 1e-14
Cw4 tnb snb 3e-14
Cw5 spa vssa 8e-15
.ends
Cx tpa spa 1e-12
"""


def test_unit_capacitance_of_the_kit():
    # 11.03 um drawn grows to 11.18 um, 2 fF/um^2
    assert mim_capacitance(11.03, 11.03) == pytest.approx(249.9848e-15, rel=1e-6)


def test_wiring_between_top_and_sampling_plates():
    assert sampling_wiring(ARRAY, "a") == pytest.approx((21.4087e-15 + 21.0e-15) / 2, rel=1e-9)
    assert sampling_wiring(ARRAY, "b") == pytest.approx(20e-15, rel=1e-9)
    with pytest.raises(NetlistError):
        sampling_wiring(ARRAY.replace("21.0f", "21.0x"), "a")


def test_edited_gain_known_answers():
    assert edited_gain(2.0, 1.01, 1.0) == pytest.approx(2.01, abs=1e-12)
    assert edited_gain(2.0, 1.01, 0.5) == pytest.approx(2.005, abs=1e-12)
    assert edited_gain(2.0, 0.994, 1.0) == pytest.approx(1.994, abs=1e-12)
    assert edited_gain(1.99958, 1.01, 0.95894) == pytest.approx(1 + 0.99958 * 1.0095894, abs=1e-12)


def test_edit_of_the_drawn_array():
    # 500 fF of MIM units and 21.4 fF of wiring: the edit moves 95.9% of Cs
    cs = 2 * mim_capacitance(11.03, 11.03) + 21.4087e-15
    share = 1 - 21.4087e-15 / cs
    assert share == pytest.approx(0.95894, abs=1e-5)
    assert edited_gain(2.0, 1.01, share) == pytest.approx(2.0095894, abs=1e-6)


@pytest.mark.parametrize("gain, factor, share", [
    (math.nan, 1.01, 0.96), (2.0, math.nan, 0.96), (2.0, 1.01, math.nan), (2.0, 1.01, 0.0), (2.0, 1.01, 1.5),
    (None, 1.01, 0.96),
])
def test_edited_gain_refuses_bad_inputs(gain, factor, share):
    with pytest.raises(NetlistError):
        edited_gain(gain, factor, share)
