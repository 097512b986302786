# ==============================================================================
# netlist.py: known capacitor edits of a netlist copy
# ==============================================================================

import re

# sky130_fd_pr__cap_mim_m3_1 of the combined models at typical: sw_cap_mim_ca over the
# drawn size grown by sw_cap_mim_dw, without a perimeter term (F/um^2, um)
MIM_AREA = 2.0e-15
MIM_GROWTH = 0.15

# Sampling capacitor of each path and side, as (top plate, bottom plate) on the array's ports
SAMPLING = {"a": [("tpa", "spa"), ("tna", "sna")], "b": [("tpb", "spb"), ("tnb", "snb")]}


class NetlistError(ValueError):
    """A netlist edit that can't be made as asked."""


def mim_capacitance(width, length):
    return MIM_AREA * (width + MIM_GROWTH) * (length + MIM_GROWTH)


def widened(width, length, factor):
    """Width that scales a unit's capacitance by factor at fixed length."""
    if not 0.5 < factor < 2.0:
        raise NetlistError(f"capacitor factor {factor} is outside 0.5 to 2")
    return factor * (width + MIM_GROWTH) - MIM_GROWTH


def scale_sampling_capacitors(cells, factors, subckt="cap_array"):
    """Copy of cells with each path's Cs units widened by factors[path] ('a', 'b').

    Every MIM unit between a path's top and sampling plates is edited, on both sides, and each
    must be found: the four Cs nets carry at least one unit each.
    """
    lines = cells.splitlines()
    inside = False
    found = {pair: 0 for path in factors for pair in SAMPLING[path]}
    plates = {pair: factors[path] for path in factors for pair in SAMPLING[path]}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0][0] in "xX" or "sky130_fd_pr__cap_mim_m3_1" not in words:
            continue
        pair = (words[1], words[2])
        if pair not in plates:
            continue
        width = re.search(r"\bw=([0-9.eE+-]+)", line)
        length = re.search(r"\bl=([0-9.eE+-]+)", line)
        if not width or not length:
            raise NetlistError(f"MIM unit without w and l: {line.strip()}")
        new_width = widened(float(width.group(1)), float(length.group(1)), plates[pair])
        lines[index] = line[:width.start(1)] + f"{new_width:.8g}" + line[width.end(1):]
        found[pair] += 1
    missing = [f"{top}-{bottom}" for (top, bottom), count in found.items() if count == 0]
    if missing:
        raise NetlistError(f"no MIM unit of {subckt} between {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Expected move of an edit
# ------------------------------------------------------------------------------

def sampling_wiring(cells, path, subckt="cap_array"):
    """Mean capacitance (F) of the plain capacitors between a path's top and sampling plates.

    These are the extracted plate wiring, which scale_sampling_capacitors leaves alone.
    """
    total = {pair: 0.0 for pair in SAMPLING[path]}
    inside = False
    for line in cells.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "cC" or len(words) < 4:
            continue
        for pair in total:
            if set(words[1:3]) == set(pair):
                total[pair] += spice_number(words[3], line)
    return sum(total.values()) / len(total)


SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def spice_number(text, line):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([afpnu]?)", text.lower())
    if not match:
        raise NetlistError(f"capacitor value is not a number: {line.strip()}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def edited_gain(gain, factor, share):
    """Path gain 1 + Cs/Cf after the part share of Cs is scaled by factor."""
    for name, value in (("gain", gain), ("factor", factor), ("share", share)):
        if not isinstance(value, (int, float)) or value != value:
            raise NetlistError(f"{name} {value!r} is not a number")
    if not 0 < share <= 1:
        raise NetlistError(f"the edited share of Cs must lie in (0, 1], not {share}")
    return 1 + (gain - 1) * (1 + (factor - 1) * share)

