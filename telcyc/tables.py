# ==============================================================================
# tables.py: gm/ID and delay tables from ngspice sweeps
# ==============================================================================

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from telcyc.corners import kit_header, load_corners

OUT = Path(__file__).resolve().parent / "table_data"

DEVICES = {
    "nfet_01v8":     ("n", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8":     ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 5.0
VDS = 0.6
STEP = 0.025
SWITCH_NODES = [0.5, 0.8, 1.1]
FIELDS = ["gm", "id", "gds", "cgg", "vth"]


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def run_ngspice(deck, workdir):
    path = Path(workdir) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed in {workdir}:\n{log[-3000:]}")
    return log


def read_wrdata(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns, got {data.shape}")
    return data[:, 0], data[:, 1::2]


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------

def gmid_deck(corner, device, kind, lengths):
    model = f"sky130_fd_pr__{device}"
    sign = 1 if kind == "n" else -1
    lines = [f"* gm/ID sweep of {device} at {corner.name}", kit_header(corner)]
    lines.append("vg g 0 0")
    lines.append(f"vd d 0 {sign * VDS}")
    lines.append(f"eg gs 0 g 0 {sign}")
    saves = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d gs 0 0 {model} w={WIDTH} l={length} {junctions(WIDTH)}")
        for field in FIELDS:
            saves.append(f"@m.xm{index}.m{model}[{field}]")
    lines += [".control", "save " + " ".join(saves),
              f"dc vg 0 1.8 {STEP}", "wrdata gmid.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid_table(corner, device, kind, lengths, workdir):
    run_ngspice(gmid_deck(corner, device, kind, lengths), workdir)
    vgs, values = read_wrdata(Path(workdir) / "gmid.dat", len(lengths) * len(FIELDS))
    rows = []
    for index, length in enumerate(lengths):
        gm, drain, gds, cgg, vth = (np.abs(values[:, index * len(FIELDS) + k]) for k in range(len(FIELDS)))
        for point in range(len(vgs)):
            if drain[point] < 1e-10 * WIDTH:
                continue
            rows.append((length, vgs[point], vth[point], drain[point] / WIDTH, gm[point] / drain[point],
                         gm[point] / max(gds[point], 1e-15), gm[point] / (2 * np.pi * cgg[point])))
    return rows


# ------------------------------------------------------------------------------
# Inverter delay and switch resistance
# ------------------------------------------------------------------------------

def delay_deck(corner):
    vdd = corner.vdd
    lines = [f"* delay and switch tables at {corner.name}", kit_header(corner)]
    lines += [
        f"vdd vdd 0 {vdd}",
        f"vin a 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)",
        "xi1 a b vdd inv1",
        "xi2 b c vdd inv1 m=4",
        "xi3 c e vdd inv1 m=16",
        "xi4 e f vdd inv1 m=64",
        ".subckt inv1 in out vdd",
        f"xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {junctions(2)}",
        f"xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junctions(1)}",
        ".ends",
    ]
    switches = []
    for index, node in enumerate(SWITCH_NODES):
        for device, gate, body in (("nfet_01v8", "vdd", "0"), ("nfet_01v8_lvt", "vdd", "0"),
                                   ("pfet_01v8", "0", "vdd"), ("pfet_01v8_lvt", "0", "vdd")):
            name = f"{device}_{index}"
            lines.append(f"vs{name} s{name} 0 {node}")
            lines.append(f"vd{name} d{name} 0 {node + 0.01}")
            lines.append(f"x{name} d{name} {gate} s{name} {body} sky130_fd_pr__{device} "
                         f"w=1 l={0.35 if device == 'pfet_01v8_lvt' else 0.15} {junctions(1)}")
            switches.append((name, device, node))
    lines += [".control", "op"]
    for name, _, _ in switches:
        lines.append(f"let r_{name} = 0.01 / abs(i(vd{name}))")
        lines.append(f"echo \"switch {name} $&r_{name}\"")
    lines += [
        "tran 5p 6n",
        f"meas tran tfall trig v(c) val={vdd / 2} rise=1 targ v(e) val={vdd / 2} fall=1",
        f"meas tran trise trig v(c) val={vdd / 2} fall=1 targ v(e) val={vdd / 2} rise=1",
        "echo \"fo4 $&tfall $&trise\"",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", switches


def delay_table(corner, workdir):
    deck, switches = delay_deck(corner)
    log = run_ngspice(deck, workdir)
    resistance = {}
    fo4 = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "switch":
            resistance[words[1]] = float(words[2])
        if len(words) == 3 and words[0] == "fo4":
            fo4 = (float(words[1]), float(words[2]))
    if fo4 is None or len(resistance) != len(switches):
        raise RuntimeError(f"delay run at {corner.name} printed no table")
    return fo4, [(device, node, resistance[name]) for name, device, node in switches]


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

BANNER = "# Generated by telcyc/tables.py; do not edit. Rerun: python3 -m telcyc.tables\n"


def write_corner(corner):
    OUT.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        for device, (kind, lengths) in DEVICES.items():
            rows = gmid_table(corner, device, kind, lengths, workdir)
            path = OUT / f"gmid_{device}_{corner.name}.csv"
            with open(path, "w") as handle:
                handle.write(BANNER)
                handle.write(f"# {device}, W = {WIDTH} um, |VDS| = {VDS} V, VSB = 0, {corner.name} "
                             f"({corner.process}, {corner.temp:g} C)\n")
                handle.write("l_um,vgs_v,vth_v,id_per_um_a,gm_id_per_v,gm_gds,ft_hz\n")
                for row in rows:
                    handle.write(",".join(f"{value:.5g}" for value in row) + "\n")

        fo4, switches = delay_table(corner, workdir)
        with open(OUT / f"delay_{corner.name}.csv", "w") as handle:
            handle.write(BANNER)
            handle.write(f"# {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C; "
                         "switch gate at the rail, W = 1 um at minimum L, VDS = 10 mV\n")
            handle.write("item,node_v,value\n")
            handle.write(f"fo4_fall_s,,{fo4[0]:.4g}\n")
            handle.write(f"fo4_rise_s,,{fo4[1]:.4g}\n")
            for device, node, ohms in switches:
                handle.write(f"ron_{device}_ohm_um,{node},{ohms:.4g}\n")


def load_gmid(device, corner_name, length):
    path = OUT / f"gmid_{device}_{corner_name}.csv"
    data = np.genfromtxt(path, delimiter=",", comments="#", skip_header=3)
    return data[np.isclose(data[:, 0], length)]


def main(argv):
    corners = load_corners()
    names = argv or list(corners)
    for name in names:
        if name not in corners:
            raise SystemExit(f"unknown corner {name}; known: {', '.join(corners)}")
        write_corner(corners[name])
        print(f"tables written for {name}")


if __name__ == "__main__":
    main(sys.argv[1:])
