# ==============================================================================
# corners.py: process corners and kit model headers
# ==============================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "telcyc.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data["corner"]:
        corners[entry["name"]] = Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            res=entry.get("res", "typical"),
            cap=entry.get("cap", "typical"),
        )
    return corners


def kit_header(corner, pdk_root=None):
    """Model lines for one corner, laid out as the kit's combined library."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    base = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not base.is_dir():
        raise FileNotFoundError(f"no sky130A combined models under {base}")

    res = {"typical": "nom"}.get(corner.res, corner.res)
    cap = {"typical": "nom"}.get(corner.cap, corner.cap)
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    cont = base / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{corner.process}.spice",
        f".include {cont}/parameters_res_{res}.spice",
        f".include {cont}/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{name}.spice")
    lines += [
        f".include {base}/corners/{corner.process}.spice",
        f".include {base}/corners/{corner.process}/specialized_cells.spice",
        f".include {base}/rescap/{rescap}.spice",
        f".include {base}/rescap/{rescap}__lin.spice",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"
