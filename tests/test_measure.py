# ==============================================================================
# test_measure.py: known answers of the bench measurements
# ==============================================================================

import numpy as np
import pytest

from telcyc.measure import (
    MeasurementError, crossings, decision_delays, device_stress, mean_power,
    offset_and_gain_error, phase_error, sampled_error, settled_after, single_crossing, threshold_check,
)

NS = 1e-9


def triangle():
    """0 V at 0 ns, 1 V at 10 ns, 0 V at 20 ns."""
    time = np.linspace(0, 20 * NS, 201)
    return time, 1 - np.abs(time - 10 * NS) / (10 * NS)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_of_a_triangle():
    time, wave = triangle()
    assert crossings(time, wave, 0.25) == pytest.approx([2.5 * NS, 17.5 * NS])
    assert crossings(time, wave, 0.25, rising=True) == pytest.approx([2.5 * NS])
    assert crossings(time, wave, 0.25, rising=False) == pytest.approx([17.5 * NS])


def test_single_crossing_refuses_none_or_two():
    time, wave = triangle()
    assert single_crossing(time, wave, 0.6, False, 10 * NS, 20 * NS) == pytest.approx(14 * NS)
    with pytest.raises(MeasurementError):
        single_crossing(time, wave, 0.6, True, 10 * NS, 20 * NS)
    with pytest.raises(MeasurementError):
        single_crossing(time, wave, 0.6, None, 0, 20 * NS)


@pytest.mark.parametrize("damage", ["nan", "short", "empty"])
def test_crossings_refuse_a_damaged_wave(damage):
    time, wave = triangle()
    if damage == "nan":
        wave[50] = np.nan
    elif damage == "short":
        wave = wave[:-5]
    else:
        time, wave = time[:0], wave[:0]
    with pytest.raises(MeasurementError):
        crossings(time, wave, 0.5)


# ------------------------------------------------------------------------------
# Decision delays
# ------------------------------------------------------------------------------

def pins_after_clock(delay_rise, delay_fall):
    """A 100 ns clock and a pin that toggles a set delay after each clock edge."""
    time = np.arange(0, 400 * NS, 0.05 * NS)
    clock = ((time % (100 * NS)) < 50 * NS).astype(float)
    pin = np.zeros_like(time)
    level = 0.0
    changes = []
    for edge in np.arange(50, 400, 50) * NS:
        rising_edge = int(round(edge / (50 * NS))) % 2 == 0
        changes.append(edge + (delay_rise if rising_edge else delay_fall))
    for moment in changes:
        level = 1.0 - level
        pin[time >= moment] = level
    return time, clock, pin


def test_decision_delays_known_answer():
    time, clock, pin = pins_after_clock(3 * NS, 5 * NS)
    low, high = decision_delays(time, clock, [pin], 0.5, 0)
    assert low == pytest.approx(3 * NS, abs=0.06 * NS)
    assert high == pytest.approx(5 * NS, abs=0.06 * NS)


def test_decision_delays_take_both_pins_in_either_order():
    time, clock, fast = pins_after_clock(2 * NS, 2 * NS)
    _, _, slow = pins_after_clock(6 * NS, 6 * NS)
    for pins in ([fast, slow], [slow, fast]):
        low, high = decision_delays(time, clock, pins, 0.5, 0)
        assert low == pytest.approx(2 * NS, abs=0.06 * NS)
        assert high == pytest.approx(6 * NS, abs=0.06 * NS)


def test_decision_delays_fail_without_a_change():
    time, clock, _ = pins_after_clock(3 * NS, 3 * NS)
    with pytest.raises(MeasurementError):
        decision_delays(time, clock, [np.zeros_like(time)], 0.5, 0)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settled_after_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    values = 0.8 + 0.5 * np.exp(-time / 0.4e-6)
    moment = settled_after(time, values, 0.8, 10e-3)
    assert moment == pytest.approx(0.4e-6 * np.log(50), abs=1e-9)


def test_settled_after_judges_against_the_target():
    time = np.linspace(0, 5e-6, 501)
    stuck = np.full_like(time, 1.8)
    assert settled_after(time, stuck, 0.8, 10e-3) is None
    assert settled_after(time, stuck, 1.8, 10e-3) == 0.0


def test_settled_after_refuses_nan():
    time = np.linspace(0, 1e-6, 11)
    values = np.full_like(time, 0.8)
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        settled_after(time, values, 0.8, 1e-3)


def settling_waves(error_at_start, final, tau, start, sample, slow_sample, kick=0.0, carried=0.0):
    """A residue settling from start in the run under test, and the same residue stretched.

    The stretched run settles to final; the run under test to final plus carried. Both
    fall by kick over the last 0.5 ns before their own sampling edge.
    """
    # edges and kinks fall on the 2.5 ps grid, so interpolation adds nothing
    time = np.arange(int(round((slow_sample + 5 * NS) / 2.5e-12))) * 2.5e-12
    shape = error_at_start * np.exp(-np.clip(time - start, 0, None) / tau)

    def dip(edge):
        return kick * np.clip((time - edge + 0.5 * NS) / (0.5 * NS), 0, 1)

    normal = final + carried + shape - dip(sample)
    stretched = final + shape - dip(slow_sample)
    return (time, normal), (time, stretched)


def test_phase_error_known_answer_over_the_window():
    start, sample, slow = 100 * NS, 158 * NS, 400 * NS
    normal, stretched = settling_waves(0.4, 0.1, 5 * NS, start, sample, slow)
    taken = start + 55 * NS
    error = phase_error(normal, stretched, sample, slow, taken, 2 * NS)
    # the window opens 53 ns after the start, where the error is largest
    assert error == pytest.approx(0.4 * np.exp(-53 / 5), rel=1e-3)


def test_phase_error_keeps_its_sign_and_size():
    start, sample, slow = 100 * NS, 158 * NS, 400 * NS
    taken = start + 55 * NS
    normal, stretched = settling_waves(-0.8, 0.1, 5 * NS, start, sample, slow)
    error = phase_error(normal, stretched, sample, slow, taken, 2 * NS)
    assert error == pytest.approx(-0.8 * np.exp(-53 / 5), rel=1e-3)


def test_phase_error_cancels_the_sampling_kick():
    start, sample, slow = 100 * NS, 155.2 * NS, 400 * NS
    normal, stretched = settling_waves(0.4, 0.1, 5 * NS, start, sample, slow, kick=0.05)
    error = phase_error(normal, stretched, sample, slow, sample, 2 * NS)
    assert error == pytest.approx(0.4 * np.exp(-53.2 / 5), rel=1e-3)


def test_phase_error_takes_out_the_carried_error():
    start, sample, slow = 100 * NS, 158 * NS, 400 * NS
    taken = start + 55 * NS
    carried = 2 * 1.5e-4
    normal, stretched = settling_waves(0.4, 0.1, 5 * NS, start, sample, slow, carried=carried)
    error = phase_error(normal, stretched, sample, slow, taken, 2 * NS, carried=carried)
    assert error == pytest.approx(0.4 * np.exp(-53 / 5), rel=1e-3)
    uncorrected = phase_error(normal, stretched, sample, slow, taken, 2 * NS)
    assert uncorrected == pytest.approx(error + carried, rel=1e-6)


def test_sampled_error_at_the_edge():
    start, sample, slow = 100 * NS, 158 * NS, 400 * NS
    normal, stretched = settling_waves(0.4, 0.1, 5 * NS, start, sample, slow)
    assert sampled_error(normal, stretched, sample, slow) == pytest.approx(0.4 * np.exp(-58 / 5), rel=1e-3)


def test_phase_error_refuses_a_window_past_the_edge():
    start, sample, slow = 100 * NS, 150 * NS, 400 * NS
    normal, stretched = settling_waves(0.4, 0.1, 5 * NS, start, sample, slow)
    with pytest.raises(MeasurementError):
        phase_error(normal, stretched, sample, slow, start + 55 * NS, 2 * NS)


def test_phase_error_refuses_a_truncated_run():
    start, sample, slow = 100 * NS, 158 * NS, 400 * NS
    normal, stretched = settling_waves(0.4, 0.1, 5 * NS, start, sample, slow)
    cut = (stretched[0][:1000], stretched[1][:1000])
    with pytest.raises(MeasurementError):
        phase_error(normal, cut, sample, slow, start + 55 * NS, 2 * NS)


# ------------------------------------------------------------------------------
# Offset and gain error
# ------------------------------------------------------------------------------

def quantize(inputs, offset_lsb, gain):
    lsb = 1.2 / 1024
    return np.clip(np.floor(gain * inputs / lsb + 512 + offset_lsb), 0, 1023)


@pytest.mark.parametrize("offset, gain", [(2.0, 1.01), (-2.0, 0.99), (0.0, 1.0)])
def test_offset_and_gain_error_known_answer(offset, gain):
    inputs = np.linspace(-0.55, 0.55, 401)
    offset_lsb, gain_pct = offset_and_gain_error(inputs, quantize(inputs, offset, gain), 0.6, 10)
    assert offset_lsb == pytest.approx(offset, abs=0.02)
    assert gain_pct == pytest.approx((gain - 1) * 100, abs=0.01)


def test_offset_and_gain_error_refuse_bad_input():
    with pytest.raises(MeasurementError):
        offset_and_gain_error([0.1], [600], 0.6, 10)
    with pytest.raises(MeasurementError):
        offset_and_gain_error([0.1, np.nan], [600, 700], 0.6, 10)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_mean_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    supply = np.full_like(time, -1e-3)
    reference = -20e-6 * (1 + np.sin(2 * np.pi * 5e6 * time))
    power = mean_power(time, [supply, reference], [1.8, 0.6], 0, 1e-6)
    assert power == pytest.approx(1.8e-3 + 0.6 * 20e-6, rel=1e-4)


def test_mean_power_counts_a_sinking_source_against():
    time = np.linspace(0, 1e-6, 1001)
    power = mean_power(time, [np.full_like(time, -1e-3), np.full_like(time, 50e-6)], [1.8, 0.5], 0, 1e-6)
    assert power == pytest.approx(1.8e-3 - 25e-6, rel=1e-6)


def test_mean_power_refuses_a_short_window_and_nan():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -1e-3)
    with pytest.raises(MeasurementError):
        mean_power(time, [current], [1.8], 0.5e-6, 0.501e-6)
    current[10] = np.nan
    with pytest.raises(MeasurementError):
        mean_power(time, [current], [1.8], 0, 1e-6)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def stress_waves():
    """A supply ramp to 1.8 V, one gate boosted to 2.9 V, and a kick during the ramp."""
    time = np.linspace(0, 2e-6, 2001)
    supply = np.clip(time / 1e-6, 0, 1) * 1.8
    waves = {
        "time": time,
        "vdda": supply,
        "vssa": np.zeros_like(time),
        "gate": 1.1 + supply,
        "in": np.full_like(time, 1.1),
        "top": supply.copy(),
        "bot": np.zeros_like(time),
    }
    # at 0.5 us the supply is 0.9 V while top and bot stand 0.95 V apart
    waves["bot"][500] = -0.05
    return waves


def test_device_stress_excess_over_the_instant_supply():
    waves = stress_waves()
    excess, largest, worst = device_stress(waves, [("xsw", "in", "gate", "in")], "vdda", "vssa")
    assert excess == pytest.approx(0.0, abs=1e-9)
    assert largest == pytest.approx(1.8, abs=1e-9)
    assert worst == "xsw"


@pytest.mark.parametrize("order", [1, -1])
def test_device_stress_picks_the_worst_device_in_either_order(order):
    waves = stress_waves()
    devices = [("xsw", "in", "gate", "in"), ("xcap", "top", "bot", "bot"), ("xboot", "gate", "bot", "bot")][::order]
    excess, largest, worst = device_stress(waves, devices, "vdda", "vssa")
    # xboot spans gate to bot: 2.9 V at the end of the ramp, and 2.05 V against a 0.9 V
    # supply at the kick
    assert worst == "xboot"
    assert excess == pytest.approx(1.15, abs=1e-9)
    assert largest == pytest.approx(2.9, abs=1e-9)


def test_device_stress_sees_a_kick_during_the_ramp():
    waves = stress_waves()
    excess, largest, worst = device_stress(waves, [("xcap", "top", "bot", "bot")], "vdda", "vssa")
    assert excess == pytest.approx(0.05, abs=1e-9)
    assert largest == pytest.approx(1.8, abs=1e-9)


def test_device_stress_refuses_missing_or_nan_nodes():
    waves = stress_waves()
    with pytest.raises(MeasurementError):
        device_stress(waves, [("xsw", "in", "nowhere", "in")], "vdda", "vssa")
    waves["gate"][7] = np.nan
    with pytest.raises(MeasurementError):
        device_stress(waves, [("xsw", "in", "gate", "in")], "vdda", "vssa")
    with pytest.raises(MeasurementError):
        device_stress(waves, [], "vdda", "vssa")


# ------------------------------------------------------------------------------
# Decisions against their thresholds
# ------------------------------------------------------------------------------

def test_threshold_check_known_answer():
    residues = [0.20, 0.16, 0.14, 0.10, -0.10, -0.14, -0.16, -0.20]
    decisions = [1, 0, 1, 0, 0, -1, 0, -1]
    broken, left, decided = threshold_check(residues, decisions, 0.15, 0.025)
    assert broken == 0
    assert left == pytest.approx(0.01)
    assert decided == pytest.approx(0.14)


def test_threshold_check_counts_each_kind_of_miss():
    # left at 0 beyond, decided inside, and decided on the wrong side
    residues = [0.18, -0.18, 0.12, -0.12, 0.16, -0.16]
    decisions = [0, 0, 1, -1, -1, 1]
    broken, left, decided = threshold_check(residues, decisions, 0.15, 0.025)
    assert broken == 6
    assert left == pytest.approx(0.03)
    assert decided == pytest.approx(0.12)


def test_threshold_check_sees_a_swapped_sign_and_a_doubled_threshold():
    residues = [0.2, -0.2, 0.1]
    assert threshold_check(residues, [-1, 1, 0], 0.15, 0.025)[0] == 2
    assert threshold_check(residues, [1, -1, 0], 0.15, 0.025)[0] == 0
    assert threshold_check(residues, [1, -1, 0], 0.30, 0.025)[0] == 2


def test_threshold_check_has_no_figure_without_its_kind():
    broken, left, decided = threshold_check([0.2, 0.0], [1, 0], 0.15, 0.025)
    assert (broken, left, decided) == (0, None, None)


def test_threshold_check_refuses_bad_inputs():
    with pytest.raises(MeasurementError):
        threshold_check([0.2, float("nan")], [1, 0], 0.15, 0.025)
    with pytest.raises(MeasurementError):
        threshold_check([0.2], [1, 0], 0.15, 0.025)
    with pytest.raises(MeasurementError):
        threshold_check([0.2], [2], 0.15, 0.025)
    with pytest.raises(MeasurementError):
        threshold_check([], [], 0.15, 0.025)
    with pytest.raises(MeasurementError):
        threshold_check([0.2], [1], 0.15, 0.2)
