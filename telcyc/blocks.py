# ==============================================================================
# blocks.py: block decks of the real-number model and their reading
# ==============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from telcyc.bench import SimulationError, child_cpu_seconds, levels, run_ngspice
from telcyc.measure import MeasurementError
from telcyc.model_params import (
    DECISIONS, ModelParameters, at_frequency, capacitance, check_levels, coupling, crossover, differential,
    divider_parasitic, gain_db, integrated_noise, middlebrook, reference_level, time_constant,
)

# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

VREFP = 1.1
VREFN = 0.5
VCM = 0.8
ARRAY_FREQUENCY = 1e6
GAIN_FREQUENCY = 10.0
CAPACITANCE_FREQUENCY = 1e6
GAIN_LEVELS = [round(-0.6 + 0.1 * step, 1) for step in range(13)]
SWING_TARGET = 1.5
NOISE_START = 1e4
NOISE_STOP = 1e11

# bottom plates of the array with their own top plates; each is read at all four tops
PLATES = {"spa": "tpa", "fpa": "tpa", "sna": "tna", "fna": "tna",
          "spb": "tpb", "fpb": "tpb", "snb": "tnb", "fnb": "tnb"}
TOPS = ["tpa", "tna", "tpb", "tnb"]

PATH_LINES = ["top", "conn", "so", "sob", "fo", "fob", "rhi", "rhib", "rlo", "rlob", "rz", "rzb"]
SHARED_LINES = {"trk": 0, "trkb": 1, "rst": 0, "rstb": 1, "rsti": 0, "strobe": 0,
                "p1": 1, "p1b": 0, "p2": 0, "p2b": 1}


def path_state(role, decision=0):
    """Line levels of one path: 'amplify' with a decision, 'sample', 'hold' or 'off'."""
    on = {
        "amplify": {"conn", "fo", {1: "rhi", 0: "rz", -1: "rlo"}[decision]},
        "sample": {"top", "so", "fo"},
        "hold": {"conn", "so", "fo"},
        "off": set(),
    }[role]
    levels = {}
    for line in PATH_LINES:
        if line.endswith("b") and line[:-1] in PATH_LINES:
            levels[line] = 0 if line[:-1] in on else 1
        else:
            levels[line] = 1 if line in on else 0
    return levels


def stage_state(path_a, path_b, decision=0):
    """Every line of the stage bench: path_a and path_b are roles; the amplifying one takes the decision."""
    levels = dict(SHARED_LINES)
    for name, role in (("a", path_a), ("b", path_b)):
        for line, level in path_state(role, decision).items():
            levels[f"{line}_{name}"] = level
    return levels


STATES = {
    "amplify_a": ("amplify", "sample"),
    "amplify_b": ("sample", "amplify"),
    "hold_a": ("hold", "off"),
}


def alter_lines(state, vdd):
    return [f"alter vl_{line} dc = {level * vdd:g}" for line, level in sorted(state.items())]


def blocks_circuit(setting):
    """Array, stage and sampling benches in one netlist, so the kit loads once."""
    vdd = setting.vdd
    idle = stage_state("amplify", "sample")
    lines = [
        f"* model_blocks: Telcyc block runs for the real-number model at {setting.corner}",
        setting.header,
        setting.cells,
        levels(),
        "",
        "* ------------------------------------------------------------------------------",
        "* Supplies, references and bias",
        "* ------------------------------------------------------------------------------",
        "",
        "vsupply  vsup   0      {vdd}",
        "rsupply  vsup   vdda   1",
        "vground  vssa   0      0",
        f"vrefps   vrefps 0      {VREFP}",
        "rrefp    vrefps vrefp  50",
        f"vrefns   vrefns 0      {VREFN}",
        "rrefn    vrefns vrefn  50",
        "ibias    vdda   ibias  10u",
        "xbias    ibias vbn vbp vbnc vbpc vnref vpref vdda vdda vssa bias",
        "xladder  vrefp vrefn vthp vcm vthn vssa ref_ladder",
        "",
        "* ------------------------------------------------------------------------------",
        "* Capacitor array alone, summing nodes at 0.5 V, plates at 0.8 V through 1 kohm",
        "* ------------------------------------------------------------------------------",
        "",
    ]
    for top in ("tpa", "tna", "tpb", "tnb"):
        lines += [f"vc_{top} cd_{top} 0 {VREFN}", f"rc_{top} cd_{top} c_{top} 50"]
    for plate in PLATES:
        lines += [f"vc_{plate} cd_{plate} 0 dc {VCM} ac 0", f"rc_{plate} cd_{plate} c_{plate} 1k"]
    lines += [
        "xcaps c_tpa c_tna c_spa c_sna c_fpa c_fna c_tpb c_tnb c_spb c_snb c_fpb c_fnb vssa cap_array",
        "",
        "* ------------------------------------------------------------------------------",
        "* Stage with the loop broken at the OTA inputs",
        "* ------------------------------------------------------------------------------",
        "",
        "* Every switch line comes from a source through the 500 ohm of a clock_gen",
        "* driver, and the control section sets each phase by altering the sources.",
    ]
    for line, level in sorted(idle.items()):
        lines += [f"vl_{line} ls_{line} 0 {level * vdd:g}", f"rl_{line} ls_{line} {line} 500"]
    lines += [
        "",
        f"vinp     vinp_s  0 {VCM}",
        "rinp     vinp_s  vinp 1k",
        f"vinn     vinn_s  0 {VCM}",
        "rinn     vinn_s  vinn 1k",
        "xboot_ap vinp spa trk trkb vdda vssa bootstrap_switch",
        "xboot_an vinn sna trk trkb vdda vssa bootstrap_switch",
        "xboot_bp vinp spb trk trkb vdda vssa bootstrap_switch",
        "xboot_bn vinn snb trk trkb vdda vssa bootstrap_switch",
        "xarray tpa tna spa sna fpa fna tpb tnb spb snb fpb fnb vssa cap_array",
        "xpath_a tpa tna spa sna fpa fna sump sumn outp outn vrefp vrefn vcm",
        "+       top_a conn_a so_a sob_a fo_a fob_a trk trkb rhi_a rhib_a rlo_a rlob_a rz_a rzb_a",
        "+       vdda vssa path_switches",
        "xpath_b tpb tnb spb snb fpb fnb sump sumn outp outn vrefp vrefn vcm",
        "+       top_b conn_b so_b sob_b fo_b fob_b trk trkb rhi_b rhib_b rlo_b rlob_b rz_b rzb_b",
        "+       vdda vssa path_switches",
        "xota gatep gaten outp outn rst rstb rsti p1 p1b p2 p2b vcm vrefn",
        "+    vbn vbp vbnc vbpc vnref vpref vdda vssa ota",
        "xcmp_hi outp outn vthp vthn strobe qhi vdda vssa comparator",
        "xcmp_lo outn outp vthp vthn strobe qlo vdda vssa comparator",
        "cw_outp outp vssa 20f",
        "cw_outn outn vssa 20f",
        "cw_sump sump vssa 8f",
        "cw_sumn sumn vssa 8f",
        "",
        "* voltage and current injection at the break, gate side against summing side",
        "vinj_n gaten sump dc 0 ac 0",
        "vinj_p gatep sumn dc 0 ac 0",
        "iinj_n 0 gaten dc 0 ac 0",
        "iinj_p 0 gatep dc 0 ac 0",
        "",
        "* The gates hold the output at the target, and the SC CMFB control sits at its",
        "* settled value. The inductors carry DC only.",
        "vtarget  target 0 0",
        "esrv_p   srvp   0 vol='v(vrefn) - 0.5*(v(outp) - v(outn) - v(target))'",
        "esrv_n   srvn   0 vol='v(vrefn) + 0.5*(v(outp) - v(outn) - v(target))'",
        "lsrv_p   srvp   gatep 1e9",
        "lsrv_n   srvn   gaten 1e9",
        "ectl     ctlsrv 0 vol='(v(outp) + v(outn))/2 - v(vcm) + v(vbp)'",
        "lctl     ctlsrv xota.ctl 1e9",
        "",
        "* Starting points only. Without them every operating point falls back to gmin",
        "* stepping, which costs ten times as long.",
        f".nodeset v(outp)={VCM} v(outn)={VCM} v(gatep)={VREFN} v(gaten)={VREFN} v(sump)={VREFN} v(sumn)={VREFN}",
        "",
        "* ------------------------------------------------------------------------------",
        "* Path A sampling alone, for its kT/C",
        "* ------------------------------------------------------------------------------",
        "",
        "* The switches take the OTA's place at 0.8 V through 1 kohm, about its closed-loop",
        "* output resistance, and every other line holds its level.",
        f"vs_out   s_outs  0 dc {VCM} ac 1",
        "rs_outp  s_outs  s_outp 1k",
        "rs_outn  s_outs  s_outn 1k",
        f"vs_sum   s_sums  0 {VREFN}",
        "rs_sum   s_sums  s_sum  50",
        "xs_caps s_tpa s_tna s_spa s_sna s_fpa s_fna s_sum s_sum s_sum s_sum s_sum s_sum vssa cap_array",
        "xs_path s_tpa s_tna s_spa s_sna s_fpa s_fna s_sum s_sum s_outp s_outn vrefp vrefn vcm",
        "+       s_on 0 s_on 0 s_on 0 0 s_on 0 s_on 0 s_on 0 s_on",
        "+       vdda vssa path_switches",
        "vs_on    s_ons   0 {vdd}",
        "rs_on    s_ons   s_on 500",
        "",
        "* Probe of the charge that the top plates keep when the top switch opens, over",
        "* Cs + Cf, with Cs and Cf taken as equal. It loads nothing.",
        "eprobe   s_q 0 vol='v(s_tpa) - v(s_tna) - (v(s_spa) + v(s_fpa) - v(s_sna) - v(s_fna))/2'",
    ]
    return lines


def injection(voltage=0.0, current=0.0):
    """AC sources at the break: both sides in antiphase, as in the loop bench."""
    return [f"alter @vinj_n[acmag] = {voltage:g}", f"alter @vinj_p[acmag] = {voltage:g}",
            "alter @vinj_p[acphase] = 180",
            f"alter @iinj_n[acmag] = {current:g}", f"alter @iinj_p[acmag] = {current:g}",
            "alter @iinj_p[acphase] = 180"]


def echo(tag, name, *values):
    """A line that read_tagged picks up: the values are ngspice expressions."""
    lets = []
    names = []
    for index, value in enumerate(values):
        lets.append(f"let m_{index} = {value}")
        names.append(f"$&m_{index}")
    return lets + [f'echo "model: {tag} {name} {" ".join(names)}"']


def blocks_control(setting):
    vdd = setting.vdd
    lines = [".control", "set numdgt = 12"]

    # array: each plate driven alone, the current into every top plate read
    for plate in PLATES:
        lines += [f"alter @vc_{plate}[acmag] = 1",
                  f"ac lin 1 {ARRAY_FREQUENCY:g} {ARRAY_FREQUENCY:g}"]
        values = []
        for top in TOPS:
            lines.append(f"let across_{top} = v(c_{plate}) - v(c_{top})")
            values += [f"real(vc_{top}#branch)", f"imag(vc_{top}#branch)",
                       f"real(across_{top})", f"imag(across_{top})"]
        lines += echo("array", plate, ARRAY_FREQUENCY, *values)
        lines.append(f"alter @vc_{plate}[acmag] = 0")

    # reference levels with each decision held, residue at zero; the summing nodes of
    # the zero decision give the OTA's offset
    for state_name in ("amplify_a", "amplify_b"):
        roles = STATES[state_name]
        suffix = state_name[-1]
        for label, decision in DECISIONS.items():
            lines += alter_lines(stage_state(*roles, decision), vdd)
            lines.append("op")
            lines += echo("level", f"{suffix}_{label}", f"v(sp{suffix})", f"v(sn{suffix})",
                          "v(gaten) - v(gatep)")

    # gain curve in amplify A, each point from the voltage injection at a low frequency
    lines += alter_lines(stage_state(*STATES["amplify_a"], 0), vdd)
    lines += injection(voltage=0.5)
    for target in GAIN_LEVELS:
        lines += [f"alter @vtarget[dc] = {target:g}",
                  f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
                  "let vod = v(outp) - v(outn)", "let vgd = v(gatep) - v(gaten)"]
        lines += echo("gain", f"{target:g}", "real(vod)", "imag(vod)", "real(vgd)", "imag(vgd)")

    # swing: the servo asks for more than the OTA can give
    for target in (SWING_TARGET, -SWING_TARGET):
        lines += [f"alter @vtarget[dc] = {target:g}", "op"]
        lines += echo("swing", f"{target:g}", "v(outp) - v(outn)")
    lines.append("alter @vtarget[dc] = 0")

    # loop of each configuration, voltage then current injection
    for state_name, roles in STATES.items():
        lines += alter_lines(stage_state(*roles, 0), vdd)
        lines += injection(voltage=0.5)
        lines += ["ac dec 40 1e5 1e10",
                  f"wrdata loop_{state_name}_v.dat v(sump) v(sumn) v(gaten) v(gatep) v(outp) v(outn)"]
        lines += injection(current=0.5)
        lines += ["ac dec 40 1e5 1e10",
                  f"wrdata loop_{state_name}_i.dat i(vinj_n) i(vinj_p) v(gaten) v(gatep)"]

    # OTA noise in amplify A, referred to the source at its input
    lines += alter_lines(stage_state(*STATES["amplify_a"], 0), vdd)
    lines += injection()
    lines += ["alter @vinj_n[acmag] = 1",
              f"noise v(outp, outn) vinj_n dec 20 {NOISE_START:g} {NOISE_STOP:g}",
              "setplot previous",
              "wrdata noise_ota.dat onoise_spectrum inoise_spectrum"]

    # sampled noise of path A in the sampling bench
    lines += [f"noise v(s_q) vs_out dec 20 {NOISE_START:g} {NOISE_STOP * 10:g}",
              "setplot previous",
              "wrdata noise_sample.dat onoise_spectrum"]

    lines += ["echo \"model: done blocks 1\"", ".endc", ".end"]
    return lines


def blocks_deck(setting):
    return "\n".join(blocks_circuit(setting) + [""] + blocks_control(setting)) + "\n"


# ------------------------------------------------------------------------------
# Comparator deck
# ------------------------------------------------------------------------------

PERIOD_HALF = 62.5e-9
STROBE_START = 40e-9
# The search spans the whole residue range, so that a threshold however far out is
# measured and handed to the model; 15 halvings of 0.6 V leave 18 uV.
SEARCH_STEPS = 15
SEARCH_LOW = 0.0
SEARCH_HIGH = 0.6


def comparator_deck(setting):
    """Both thresholds by bisection: strobe 0 at zero input, strobe 1 at +x, strobe 2 at -y."""
    per = PERIOD_HALF
    t0 = STROBE_START
    stop = t0 + 2.75 * per
    lines = [
        f"* model_comparator: Telcyc sub-ADC thresholds for the real-number model at {setting.corner}",
        setting.header,
        setting.cells,
        "",
        "* ------------------------------------------------------------------------------",
        "* Supplies and references",
        "* ------------------------------------------------------------------------------",
        "",
        "vsupa  vdda_s   0      {vdd}",
        "rsupa  vdda_s   vdda   1",
        "vsupd  vddd_s   0      {vdd}",
        "rsupd  vddd_s   vddd   1",
        f"vrefp  vrefp_s  0      {VREFP}",
        "rrefp  vrefp_s  vrefp  50",
        f"vrefn  vrefn_s  0      {VREFN}",
        "rrefn  vrefn_s  vrefn  50",
        "",
        "* ------------------------------------------------------------------------------",
        "* Strobe and gap, shaped as clock_gen makes them at tt",
        "* ------------------------------------------------------------------------------",
        "",
        f"vstb   stb_s    0      pulse({{vdd}} 0 {t0 - 0.25e-9:.6e} 0.5n 0.5n 3.5n {per:.6e})",
        "rstb   stb_s    stb    1k",
        f"vgn    gn_s     0      pulse(0 {{vdd}} {t0 + 0.45e-9:.6e} 0.5n 0.5n 1.7n {per:.6e})",
        "rgn    gn_s     gn     1k",
        "xdrv   stb      strobe vddd   0      clock_gen_buf3",
        "xgnb   gn       gnb    vddd   0      clock_gen_inv wn=1 wp=2",
        "",
        "* ------------------------------------------------------------------------------",
        "* OTA outputs: zero, then +x for xcmp_hi, then -y for xcmp_lo",
        "* ------------------------------------------------------------------------------",
        "",
        "* The input steps half a period before each strobe, through 1 kohm into the",
        "* 1.5 pF of the amplify load.",
        f"vselx  selx     0      pwl(0 0 {t0 + 0.5 * per:.6e} 0 {t0 + 0.5 * per + 1e-9:.6e} 1"
        f" {t0 + 1.5 * per:.6e} 1 {t0 + 1.5 * per + 1e-9:.6e} 0)",
        f"vsely  sely     0      pwl(0 0 {t0 + 1.5 * per:.6e} 0 {t0 + 1.5 * per + 1e-9:.6e} 1)",
        "vx     x        0      0.15",
        "vy     y        0      0.15",
        f"eoutp  outp_s   0      vol='{VCM} + (v(selx)*v(x) - v(sely)*v(y))/2'",
        f"eoutn  outn_s   0      vol='{VCM} - (v(selx)*v(x) - v(sely)*v(y))/2'",
        "routp  outp_s   outp   1k",
        "coutp  outp     0      1.5p",
        "routn  outn_s   outn   1k",
        "coutn  outn     0      1.5p",
        "",
        "* ------------------------------------------------------------------------------",
        "* Blocks",
        "* ------------------------------------------------------------------------------",
        "",
        "xlad     vrefp vrefn vthp vcm vthn 0 ref_ladder",
        "xcmp_hi  outp outn vthp vthn strobe qhi vdda 0 comparator",
        "xcmp_lo  outn outp vthp vthn strobe qlo vdda 0 comparator",
        "xldh   qhi      gn     gnb    dh     dhb    vddd   0    clock_gen_latch",
        "xldl   qlo      gn     gnb    dl     dlb    vddd   0    clock_gen_latch",
        "cwstb  strobe   0      15f",
        "cwqhi  qhi      0      15f",
        "cwqlo  qlo      0      15f",
        "",
        "* A fixed count of halvings. Each run must read zero on both latches at strobe 0,",
        "* and the idle comparator must read zero at strobes 1 and 2; any other reading",
        "* counts as a fault. Each comparator must also trip in one run and hold in",
        "* another, or its threshold lies outside the search.",
        ".control",
        "set numdgt = 12",
        "setplot const",
        "save v(dh) v(dl)",
        f"let low_hi = {SEARCH_LOW}",
        f"let high_hi = {SEARCH_HIGH}",
        f"let low_lo = {SEARCH_LOW}",
        f"let high_lo = {SEARCH_HIGH}",
        "let faults = 0",
        "let tripped_hi = 0",
        "let tripped_lo = 0",
        "let kept_hi = 0",
        "let kept_lo = 0",
        "let step = 0",
        f"while step < {SEARCH_STEPS}",
        "  let x = (low_hi + high_hi) / 2",
        "  let y = (low_lo + high_lo) / 2",
        "  alter @vx[dc] = $&x",
        "  alter @vy[dc] = $&y",
        f"  tran 0.1n {stop:.6e} 0 0.5n",
        "  linearize",
        "  let latch_hi = v(dh)",
        "  let latch_lo = v(dl)",
        "  set run = $curplot",
        "  setplot const",
        "  let half = @vsupd[dc] / 2",
    ]
    # the search vectors live in const, so that they outlast each run's plot
    samples = [t0 + (k + 0.5) * per for k in range(3)]
    for k, moment in enumerate(samples):
        lines += [f"  let dh{k} = {{$run}}.latch_hi[floor({moment:.6e} / 0.1n)] gt half",
                  f"  let dl{k} = {{$run}}.latch_lo[floor({moment:.6e} / 0.1n)] gt half"]
    lines += [
        "  let faults = faults + dh0 + dl0 + dl1 + dh2",
        "  if dh1",
        "    let high_hi = x",
        "    let tripped_hi = 1",
        "  else",
        "    let low_hi = x",
        "    let kept_hi = 1",
        "  end",
        "  if dl2",
        "    let high_lo = y",
        "    let tripped_lo = 1",
        "  else",
        "    let low_lo = y",
        "    let kept_lo = 1",
        "  end",
        "  let step = step + 1",
        "end",
        "let threshold_hi = (low_hi + high_hi) / 2",
        "let threshold_lo = -(low_lo + high_lo) / 2",
        'echo "model: comparator thresholds $&threshold_hi $&threshold_lo"',
        'echo "model: comparator checks $&faults $&tripped_hi $&tripped_lo $&kept_hi $&kept_lo"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_tagged(log, tag):
    """Lines 'model: TAG NAME VALUES...' of a log, as NAME -> list of floats."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != "model:" or words[1] != tag:
            continue
        try:
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise SimulationError(f"unreadable line: {line}") from None
        if words[2] in found:
            raise SimulationError(f"'{tag} {words[2]}' printed twice")
        if not values or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"'{tag} {words[2]}' holds a value that is not a number")
        found[words[2]] = values
    return found


def expect(found, names, tag, count):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no '{tag}' line for {', '.join(missing)}")
    for name in names:
        if len(found[name]) != count:
            raise SimulationError(f"'{tag} {name}' holds {len(found[name])} values, expected {count}")
    return found


def read_columns(path, count):
    """An ngspice wrdata file: frequency then re and im (or a real value) for each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != count:
        raise SimulationError(f"{path.name}: {data.shape} values, expected {count} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: a value is not a number")
    return data


def complex_vectors(path, names):
    data = read_columns(path, 3 * len(names))
    vectors = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        vectors[name] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return vectors


def loop_run(workdir, state):
    """Loop gain, summing-node to output ratio and the OTA's input capacitance from the two
    injection runs.

    The voltage run divides the output onto the summing node through the capacitors alone,
    because the OTA's gates sit on the far side of the injection. The current run gives the
    current into the gates: the injected current less what flows on into the summing node.
    """
    voltage = complex_vectors(Path(workdir) / f"loop_{state}_v.dat",
                              ["sump", "sumn", "gaten", "gatep", "outp", "outn"])
    current = complex_vectors(Path(workdir) / f"loop_{state}_i.dat", ["vinj_n", "vinj_p", "gaten", "gatep"])
    frequency = voltage["frequency"]
    if not np.allclose(frequency, current["frequency"]):
        raise SimulationError(f"loop {state}: the two injection runs have different frequencies")
    gate = voltage["gaten"] - voltage["gatep"]
    voltage_gain = -(voltage["sump"] - voltage["sumn"]) / gate
    onward = current["vinj_n"] - current["vinj_p"]
    current_gain = onward / (1 - onward)
    loop = middlebrook(voltage_gain, current_gain)
    ratio = at_frequency(frequency, (voltage["sump"] - voltage["sumn"]) / (voltage["outp"] - voltage["outn"]),
                         CAPACITANCE_FREQUENCY)
    gate_current = at_frequency(frequency, 1 - onward, CAPACITANCE_FREQUENCY)
    gate_voltage = at_frequency(frequency, current["gaten"] - current["gatep"], CAPACITANCE_FREQUENCY)
    return {"frequency": frequency, "loop": loop, "ratio": ratio.real,
            "input": capacitance(gate_current, gate_voltage, CAPACITANCE_FREQUENCY)}


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

# The clock generator's timing enters the model only as the moment the decision pins
# change and as the settling exponent, which is below 1e-6 at every corner. Both are
# the clock_gen bench's figures at tt (schematic) and are not simulated here.
DECISION_DELAY_NS = 3.5
AMPLIFY_WINDOW_NS = 58.5


# run_ngspice stops at errors; these mark an analysis that gave up or ran on a doubtful
# source, after which the echoed vectors would belong to an earlier analysis, and a run
# that missed the start-up file.
DOUBTFUL = re.compile(r"(?mi)^.*(aborted|without convergence|warning|no compatibility mode).*$")


def run_deck(deck, workdir, name):
    log = run_ngspice(deck, workdir, name)
    match = DOUBTFUL.search(log)
    if match:
        raise SimulationError(f"{name}: ngspice reported '{match.group(0).strip()}'; see {Path(workdir) / name}.log")
    return log


def parameters_from_runs(workdir, blocks_log, comparator_log):
    """ModelParameters and the figures behind them, from the two block runs."""
    workdir = Path(workdir)
    figures = {}
    expect(read_tagged(blocks_log, "done"), ["blocks"], "done", 1)

    # capacitors: each plate onto every top plate, then the differential terms
    array = expect(read_tagged(blocks_log, "array"), list(PLATES), "array", 1 + 4 * len(TOPS))
    matrix = {}
    for plate, (frequency, *readings) in array.items():
        for index, top in enumerate(TOPS):
            current_re, current_im, across_re, across_im = readings[4 * index:4 * index + 4]
            read = capacitance if top == PLATES[plate] else coupling
            matrix[(top, plate)] = read(complex(current_re, current_im), complex(across_re, across_im), frequency)
        figures[f"c_{plate}_ff"] = matrix[(PLATES[plate], plate)] * 1e15
    other = {"a": "b", "b": "a"}
    tops = {path: (f"tp{path}", f"tn{path}") for path in "ab"}
    pairs = {(kind, path): (f"{kind}p{path}", f"{kind}n{path}") for kind in "sf" for path in "ab"}
    cs = {path: differential(matrix, tops[path], pairs[("s", path)]) for path in "ab"}
    cf = {path: differential(matrix, tops[path], pairs[("f", path)]) for path in "ab"}
    cross_s = {path: differential(matrix, tops[path], pairs[("s", other[path])]) for path in "ab"}
    cross_f = {path: differential(matrix, tops[path], pairs[("f", other[path])]) for path in "ab"}
    for path in "ab":
        figures[f"cross_{path}_ff"] = (cross_s[path] + cross_f[path]) * 1e15

    # loops: time constants, the summing-node parasitic of each path and the OTA's input
    tau = {}
    runs = {state: loop_run(workdir, state) for state in STATES}
    for state, run in runs.items():
        figures[f"crossover_{state}_mhz"] = crossover(run["frequency"], run["loop"]) / 1e6
        tau[state] = time_constant(figures[f"crossover_{state}_mhz"] * 1e6)
        figures[f"input_{state}_ff"] = run["input"] * 1e15
    # in amplify the other path samples, so its plates join Cf on the output
    parasitic = {path: divider_parasitic(runs[f"amplify_{path}"]["ratio"], cf[path] + cross_s[path] + cross_f[path],
                                         cs[path]) for path in "ab"}
    hold = divider_parasitic(runs["hold_a"]["ratio"], cs["a"] + cf["a"], 0.0)
    figures["parasitic_hold_a_ff"] = hold * 1e15
    ota_input = runs["amplify_a"]["input"]

    # reference levels and offset
    held = expect(read_tagged(blocks_log, "level"),
                  [f"{path}_{label}" for path in "ab" for label in DECISIONS], "level", 3)
    levels_v = check_levels({name: reference_level(plate_p, plate_n)
                             for name, (plate_p, plate_n, _) in held.items()})
    offset = held["a_zero"][2]

    # gain curve and swing
    names = [f"{target:g}" for target in GAIN_LEVELS]
    gains = expect(read_tagged(blocks_log, "gain"), names, "gain", 4)
    gain_curve = [gain_db(complex(*gains[name][:2]), complex(*gains[name][2:])) for name in names]
    swing = expect(read_tagged(blocks_log, "swing"), [f"{SWING_TARGET:g}", f"{-SWING_TARGET:g}"], "swing", 1)
    swing_pos = swing[f"{SWING_TARGET:g}"][0]
    swing_neg = swing[f"{-SWING_TARGET:g}"][0]
    if not swing_neg < -0.6 < 0.6 < swing_pos:
        raise MeasurementError(f"OTA swing {swing_neg:.3f} to {swing_pos:.3f} V misses ±0.6 V")
    figures["ota_gain_min_db"] = min(gain_curve)

    # noise: the OTA's output referred to its input by the gain from the source at its gates
    data = read_columns(workdir / "noise_ota.dat", 4)
    output_rms = integrated_noise(data[:, 0], data[:, 1])
    noise_gain = data[0, 1] / data[0, 3]
    figures["ota_output_noise_uv"] = output_rms * 1e6
    figures["ota_noise_gain"] = noise_gain
    feedback = cf["a"] + cross_s["a"] + cross_f["a"]
    figures["model_noise_gain"] = (cs["a"] + feedback + parasitic["a"]) / feedback
    ota_noise = output_rms / noise_gain
    data = read_columns(workdir / "noise_sample.dat", 2)
    sample_noise = integrated_noise(data[:, 0], data[:, 1])

    # comparators
    thresholds = read_tagged(comparator_log, "comparator")
    expect(thresholds, ["thresholds"], "comparator", 2)
    expect(thresholds, ["checks"], "comparator", 5)
    faults, *bounded = thresholds["checks"]
    if faults or not all(bounded):
        raise MeasurementError(f"comparator search: {faults:g} wrong decisions, or a threshold outside "
                               f"{SEARCH_LOW:g} to {SEARCH_HIGH:g} V")
    threshold_hi, threshold_lo = thresholds["thresholds"]

    params = ModelParameters(
        reference_v=VREFP - VREFN,
        cs_a_ff=cs["a"] * 1e15, cf_a_ff=cf["a"] * 1e15, cp_a_ff=parasitic["a"] * 1e15,
        cs_b_ff=cs["b"] * 1e15, cf_b_ff=cf["b"] * 1e15, cp_b_ff=parasitic["b"] * 1e15,
        cross_a_s_ff=cross_s["a"] * 1e15, cross_a_f_ff=cross_f["a"] * 1e15,
        cross_b_s_ff=cross_s["b"] * 1e15, cross_b_f_ff=cross_f["b"] * 1e15,
        ota_input_ff=ota_input * 1e15, ota_offset_uv=offset * 1e6, ota_swing_pos_v=swing_pos, ota_swing_neg_v=swing_neg,
        tau_amplify_a_ns=tau["amplify_a"] * 1e9, tau_amplify_b_ns=tau["amplify_b"] * 1e9,
        tau_hold_ns=tau["hold_a"] * 1e9, amplify_window_ns=AMPLIFY_WINDOW_NS,
        ref_a_plus_v=levels_v["a_plus"], ref_a_zero_v=levels_v["a_zero"], ref_a_minus_v=levels_v["a_minus"],
        ref_b_plus_v=levels_v["b_plus"], ref_b_zero_v=levels_v["b_zero"], ref_b_minus_v=levels_v["b_minus"],
        cmp_hi_mv=threshold_hi * 1e3, cmp_lo_mv=threshold_lo * 1e3,
        noise_sample_uv=sample_noise * 1e6, noise_ota_uv=ota_noise * 1e6,
        decision_delay_ns=DECISION_DELAY_NS,
        ota_vout_v=list(GAIN_LEVELS), ota_gain_db=gain_curve,
    ).check()
    return params, figures


def block_runs(setting):
    """Simulate the blocks at the setting's corner and sample, and return the model's parameters.

    The two decks run side by side; CPU seconds and the figures behind the parameters are
    written to block_runs.txt in the work folder.
    """
    workdir = Path(setting.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in list(workdir.glob("loop_*.dat")) + list(workdir.glob("noise_*.dat")):
        stale.unlink()
    before = child_cpu_seconds()

    # each deck in a folder of its own
    apart = workdir / "comparator"
    apart.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks = pool.submit(run_deck, blocks_deck(setting), workdir, "model_blocks")
        comparator = pool.submit(run_deck, comparator_deck(setting), apart, "model_comparator")
        blocks_log = blocks.result()
        comparator_log = comparator.result()
    cpu = child_cpu_seconds() - before

    params, figures = parameters_from_runs(workdir, blocks_log, comparator_log)
    figures["cpu_s"] = cpu
    params.write(workdir / "model_params.txt")
    summary = [f"{name:<28} {value:.6g}" for name, value in figures.items()]
    (workdir / "block_runs.txt").write_text("\n".join(summary) + "\n")
    return params
