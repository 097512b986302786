# ==============================================================================
# netlist.py: known capacitor edits of a netlist copy
# ==============================================================================

import re

# MIM density of sky130_fd_pr__cap_mim_m3_1 at typical, area and perimeter (F/um^2, F/um)
MIM_AREA = 2.0e-15
MIM_PERIMETER = 1.9e-16

# Sampling capacitor of each path and side, as (top plate, bottom plate) on the array's ports
SAMPLING = {"a": [("tpa", "spa"), ("tna", "sna")], "b": [("tpb", "spb"), ("tnb", "snb")]}


class NetlistError(ValueError):
    """A netlist edit that can't be made as asked."""


def mim_capacitance(width, length):
    return MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)


def widened(width, length, factor):
    """Width that scales a unit's capacitance by factor at fixed length."""
    if not 0.5 < factor < 2.0:
        raise NetlistError(f"capacitor factor {factor} is outside 0.5 to 2")
    slope = MIM_AREA * length + 2 * MIM_PERIMETER
    return width + (factor - 1) * mim_capacitance(width, length) / slope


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
