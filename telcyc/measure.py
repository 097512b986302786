# ==============================================================================
# measure.py: waveform measurements of the command benches
# ==============================================================================

import numpy as np


class MeasurementError(ValueError):
    """A waveform that can't give the figure asked of it."""


def check_wave(time, *waves):
    """Time and waves as float arrays: equal lengths, finite, time rising."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time points are not finite and rising")
    arrays = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError(f"a wave holds {wave.size} points against {time.size} time points")
        if not np.all(np.isfinite(wave)):
            raise MeasurementError("a wave holds a value that is not a number")
        arrays.append(wave)
    return time, arrays


def value_at(time, wave, moment):
    """Wave at a moment inside the run, linearly interpolated."""
    time, (wave,) = check_wave(time, wave)
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.4e} s lies outside the run")
    return float(np.interp(moment, time, wave))


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising=None):
    """Times where a wave crosses a level, linearly interpolated; rising picks one direction."""
    time, (wave,) = check_wave(time, wave)
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def single_crossing(time, wave, level, rising, begin, end):
    """The one crossing in a direction between begin and end."""
    found = crossings(time, wave, level, rising)
    found = found[(found > begin) & (found < end)]
    if found.size != 1:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"{found.size} {edge} crossings between {begin:.4e} and {end:.4e} s, expected one")
    return float(found[0])


def edge_delays(time, clock, pin, level, begin):
    """Delay from the latest clock edge (either direction) to each change of a pin after begin."""
    clock_edges = crossings(time, clock, level)
    delays = []
    for moment in crossings(time, pin, level):
        earlier = clock_edges[clock_edges < moment]
        if moment > begin and earlier.size:
            delays.append(moment - earlier[-1])
    return delays


def decision_delays(time, clock, pins, level, begin):
    """Smallest and largest clock-to-pin delay over every pin."""
    delays = [delay for pin in pins for delay in edge_delays(time, clock, pin, level, begin)]
    if not delays:
        raise MeasurementError("the decision pins never changed")
    return min(delays), max(delays)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settled_after(time, values, target, band):
    """First moment after which every value stays within band of target, or None if never."""
    time, (values,) = check_wave(time, values)
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == values.size - 1:
        return None
    return float(time[outside[-1] + 1])


def phase_error(normal, stretched, sample, slow_sample, taken, window, carried=0.0, points=21):
    """Largest residue error over the window before the moment taken.

    normal and stretched are (time, wave) of the same residue in the run under test and in a
    run whose phase is stretched. Each moment is compared with the stretched run at the same
    distance before its own sampling edge, so that the edge's kick cancels. carried is the
    error that the previous residue left in this one's final value, which the stretched run
    does not carry. Returns the error of largest magnitude, with its sign.
    """
    if window <= 0 or taken > sample:
        raise MeasurementError("the window must end at or before the sampling edge")
    moments = np.linspace(taken - window, taken, points)
    errors = []
    for moment in moments:
        value = value_at(*normal, moment)
        final = value_at(*stretched, slow_sample - (sample - moment))
        errors.append(value - final - carried)
    errors = np.array(errors)
    return float(errors[np.argmax(np.abs(errors))])


def sampled_error(normal, stretched, sample, slow_sample, carried=0.0):
    """Residue error at the sampling edge itself, which the next phase carries."""
    return value_at(*normal, sample) - value_at(*stretched, slow_sample) - carried


# ------------------------------------------------------------------------------
# Converter figures
# ------------------------------------------------------------------------------

def offset_and_gain_error(inputs, codes, vref, bits):
    """Offset in LSB at zero input and gain error in percent from a straight-line fit of codes.

    A code k covers inputs from (k - 2^(bits-1)) LSB upwards, so its centre is at k + 0.5.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.size < 2 or inputs.shape != codes.shape or np.ptp(inputs) == 0:
        raise MeasurementError("a line needs two distinct inputs with a code each")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasurementError("an input or a code is not a number")
    lsb = 2 * vref / (1 << bits)
    slope, intercept = np.polyfit(inputs / lsb, codes + 0.5, 1)
    return float(intercept - (1 << (bits - 1))), float((slope - 1) * 100)


def mean_power(time, currents, levels, begin, end):
    """Mean power delivered by sources over a window.

    currents are the sources' branch currents in ngspice's sign, which is negative while a
    source delivers power, and levels the sources' voltages.
    """
    time, currents = check_wave(time, *currents)
    if len(currents) != len(levels) or not currents:
        raise MeasurementError("each source needs one current and one level")
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("too few points in the power window")
    span = time[window][-1] - time[window][0]
    total = 0.0
    for current, level in zip(currents, levels):
        total += -level * np.trapezoid(current[window], time[window]) / span
    return float(total)


def device_stress(waves, devices, supply, ground):
    """Largest excess of any |VGS|, |VGD| or |VDS| over the supply at that instant, and the
    largest of those voltages.

    waves maps node names to arrays on one time axis, devices lists (name, drain, gate,
    source) by node name, supply and ground name the rails. Returns (excess, largest, name).
    """
    if not devices:
        raise MeasurementError("no devices to judge")
    names = {node for device in devices for node in device[1:]} | {supply, ground}
    missing = sorted(node for node in names if node not in waves)
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    time = waves.get("time", np.arange(len(waves[supply]), dtype=float))
    _, arrays = check_wave(time, *(waves[node] for node in sorted(names)))
    wave = dict(zip(sorted(names), arrays))
    rail = wave[supply] - wave[ground]
    excess = -np.inf
    largest = 0.0
    worst = None
    for name, drain, gate, source in devices:
        for first, second in ((gate, source), (gate, drain), (drain, source)):
            voltage = np.abs(wave[first] - wave[second])
            over = float(np.max(voltage - rail))
            if over > excess:
                excess, worst = over, name
            largest = max(largest, float(np.max(voltage)))
    return excess, largest, worst


def threshold_check(residues, decisions, threshold, margin):
    """Decisions of the sub-ADC against their residues, clear of the thresholds by margin.

    Every residue more than margin beyond +threshold must give +1, beyond -threshold -1, and
    every one more than margin inside both must give 0; within margin of a threshold either
    side's decision stands. Returns the count of decisions that break this, the largest
    distance beyond a threshold of a residue left at 0, and the smallest magnitude of a
    residue inside the thresholds that was decided (None where no residue is of that kind).
    """
    residues = np.asarray(residues, dtype=float)
    decisions = np.asarray(decisions)
    if residues.ndim != 1 or residues.shape != decisions.shape or residues.size == 0:
        raise MeasurementError("threshold check needs one decision for each residue")
    if not np.all(np.isfinite(residues)):
        raise MeasurementError("a residue is not a number")
    if not np.all(np.isin(decisions, (-1, 0, 1))):
        raise MeasurementError("a decision is not -1, 0 or +1")
    if not 0 < margin < threshold:
        raise MeasurementError("the margin must lie between 0 and the threshold")

    broken = 0
    for residue, decision in zip(residues, decisions):
        if residue > threshold + margin:
            allowed = {1}
        elif residue < -threshold - margin:
            allowed = {-1}
        elif abs(residue) < threshold - margin:
            allowed = {0}
        else:
            allowed = {0, 1} if residue > 0 else {0, -1}
        broken += decision not in allowed

    magnitudes = np.abs(residues)
    left = magnitudes[(decisions == 0) & (magnitudes > threshold)] - threshold
    decided = magnitudes[(decisions != 0) & (magnitudes < threshold)]
    return (int(broken), float(left.max()) if left.size else None,
            float(decided.min()) if decided.size else None)
