# ==============================================================================
# stage.py: stage runs with the clock generator's lines from logic
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from telcyc.bench import SimulationError, levels
from telcyc.macro import EDGE, FRAME_EDGES, RESIDUE_OPTIONS, MacroResult, MacroRun
from telcyc.reconstruct import DECISIONS

LINES = ["trk", "trkb", "rst", "rstb", "rsti", "p1", "p1b", "p2", "p2b"]
PATH_LINES = ["top", "conn", "so", "sob", "fo", "fob", "rhi", "rhib", "rlo", "rlob", "rz", "rzb"]
ALL_LINES = LINES + [f"{line}_{path}" for path in "ab" for line in PATH_LINES]

# Line edges of the clock_gen bench at tt, 49% duty, at half swing, after the clock edge
# that opens or ends a phase: (early, mid, late) rises after the gap and falls before it,
# read from the top, so and conn lines of the path that each phase drives. The bridges
# and drivers add about 0.15 ns, which is taken off the logic's phases. The strobe rises
# after the early fall and falls one slow delay after the gap.
BRIDGE_DELAY = 0.15e-9
PHASE_RISES = {"1": (3.70e-9, 3.80e-9, 4.22e-9), "2": (3.82e-9, 3.88e-9, 4.33e-9)}
PHASE_FALLS = {"1": (0.74e-9, 1.33e-9, 1.51e-9), "2": (0.69e-9, 1.16e-9, 1.50e-9)}
CMFB_RISES = {"1": 4.19e-9, "2": 4.28e-9}
CMFB_FALLS = {"1": 1.47e-9, "2": 1.41e-9}
STROBE_RISE = 0.90e-9
STROBE_FALL = 5.35e-9

# The last stage of a clock_gen line driver is four 7.5/3 um inverters, about 150 ohm at
# tt, and its edges are under 0.3 ns
DRIVER_OHMS = 150
DRIVER_EDGE = 0.2e-9

# clock_gen to the stage, about 150 um a line, as in telcyc_core
LINE_WIRE = "15f"

# The switch logic of clock_gen, one gate a line: (output, gate, inputs). The enable and
# decision latches come first.
LATCHES = [
    ("r1", "run1", "p2i"), ("h1", "hold1", "p2i"), ("t1", "track1", "p2i"),
    ("r2", "run2", "p1i"), ("t2", "track2", "p1i"),
    ("dh", "qhi", "gn"), ("dl", "qlo", "gn"),
    ("dec_hi", "dh", "gnb"), ("dec_lo", "dl", "gnb"),
]
GATES = [
    ("gn", "nor", ["p1i", "p2i"]), ("gnb", "or", ["p1i", "p2i"]), ("eg", "nor", ["e1", "e2"]),
    ("nz", "nor", ["dh", "dl"]),
    ("r1h1", "or", ["r1", "h1"]), ("r1t1", "or", ["r1", "t1"]), ("r2t2", "or", ["r2", "t2"]),
    ("tk1", "and", ["p1i", "t1"]), ("tk2", "and", ["p2i", "t2"]), ("tkt", "and", ["t1", "t2"]),
    ("trk", "or", ["tk1", "tk2", "tkt"]), ("rst", "or", ["tk1", "tk2", "tkt"]),
    ("gap", "and", ["gn", "eg"]), ("rsti", "or", ["tk1", "tk2", "tkt", "gap"]),
    ("ta1", "and", ["e1", "t1"]), ("ta2", "and", ["e2", "r2t2"]), ("top_a", "or", ["ta1", "ta2", "tkt"]),
    ("tb1", "and", ["e1", "r1t1"]), ("tb2", "and", ["e2", "t2"]), ("top_b", "or", ["tb1", "tb2", "tkt"]),
    ("conn_a", "and", ["p1i", "r1h1"]), ("sa1", "and", ["p1i", "h1"]), ("sm2", "and", ["m2", "r2"]),
    ("so_a", "or", ["sa1", "sm2"]), ("fo_a", "or", ["conn_a", "sm2"]),
    ("rhi_a", "and", ["p1i", "r1", "dh"]), ("rlo_a", "and", ["p1i", "r1", "dl"]),
    ("rz_a", "and", ["p1i", "r1", "nz"]),
    ("conn_b", "and", ["p2i", "r2"]), ("so_b", "and", ["m1", "r1"]), ("fo_b", "or", ["so_b", "conn_b"]),
    ("rhi_b", "and", ["p2i", "r2", "dh"]), ("rlo_b", "and", ["p2i", "r2", "dl"]),
    ("rz_b", "and", ["p2i", "r2", "nz"]),
]
COMPLEMENTS = {"trkb": "trk", "rstb": "rst"} | {f"{line}b_{path}": f"{line}_{path}" for path in "ab"
                                               for line in ("so", "fo", "rhi", "rlo", "rz")}
BRIDGED = [line for line in ALL_LINES if line not in ("p1", "p1b", "p2", "p2b")]

# The controller launches its enables 0.3 ns after the edge before their phase
ENABLE_DELAY = 0.3e-9
PHASE1_ENABLES = ["run1", "hold1", "track1"]
PHASE2_ENABLES = ["run2", "track2"]


def wanted_enables(half):
    """The controller's enables in h_half of a frame, as telcyc_ctrl.sv sets them."""
    return {
        "hold1": half == 0,
        "run1": half % 2 == 0 and 2 <= half <= 10,
        "run2": half % 2 == 1 and half <= 11,
        "track1": half % 2 == 0 and half >= 12,
        "track2": half % 2 == 1 and half >= 12,
    }


def enable_schedule(first_sample, edges):
    """{enable: [(edge, level)]}: each edge i from 1 on sets the enables of the phase that
    edge i + 1 opens. Half periods before the first frame's h12 are the start-up hold, in
    which both paths track."""
    schedule = {name: [] for name in PHASE1_ENABLES + PHASE2_ENABLES}
    for edge in range(1, edges):
        half = edge + 1
        if half < first_sample - 4:
            levels = {"hold1": False, "run1": False, "run2": False, "track1": True, "track2": True}
        else:
            levels = wanted_enables((half - first_sample) % FRAME_EDGES)
        names = PHASE1_ENABLES if half % 2 == 0 else PHASE2_ENABLES
        for name in names:
            schedule[name].append((edge, levels[name]))
    return schedule


def pin_decisions(time, dec_hi, dec_lo, capture_times, threshold):
    """d1..d12 from the decision pins, each read just before the edge that captures it.

    The pins change one gap after an edge and hold through the next edge, so a pin read
    1 ns before the capturing edge is the decision that the controller takes. Both pins
    high is not a decision and is refused.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise SimulationError("decision pins: time is not a rising, finite vector")
    if not (np.all(np.isfinite(dec_hi)) and np.all(np.isfinite(dec_lo))):
        raise SimulationError("decision pins: a pin value is not a number")
    decisions = []
    for moment in capture_times:
        at = moment - 1e-9
        if not time[0] <= at <= time[-1]:
            raise SimulationError(f"decision pins: {at * 1e9:.2f} ns lies outside the run")
        high = np.interp(at, time, dec_hi) > threshold
        low = np.interp(at, time, dec_lo) > threshold
        if high and low:
            raise SimulationError(f"decision pins: both high at {at * 1e9:.2f} ns")
        decisions.append(1 if high else -1 if low else 0)
    return decisions


# Analog inputs of the logic: the clock generator's phases and the controller's enables
PHASES = ["e1", "m1", "p1i", "e2", "m2", "p2i"]
ENABLES = ["run1", "hold1", "track1", "run2", "track2"]
SOURCED = ["p1", "p1b", "p2", "p2b", "strobe"]


def stage_core(vdd):
    """The stage with its bias and ladder, and clock_gen's logic in place of clock_gen, so
    that the lines are inner nodes of the instance as in telcyc_core."""
    inputs = PHASES + ENABLES
    return "\n".join([
        ".subckt stage_core vinp vinn vrefp vrefn ibias dec_hi dec_lo",
        f"+                  {' '.join(f'{name}_s' for name in inputs + SOURCED)}",
        "+                  vdda vssa vddd vssd",
        "xbias   ibias vbn vbp vbnc vbpc vnref vpref vdda vdda vssa bias",
        "xladder vrefp vrefn vthp vcm vthn vssa ref_ladder",
        "xstage vinp vinn vrefp vrefn vcm vthp vthn outp outn qhi qlo strobe",
        f"+      {' '.join(ALL_LINES)}",
        "+      vbn vbp vbnc vbpc vnref vpref vdda vssa stage",
        "",
        "* logic",
        f"abridge_in [qhi qlo {' '.join(f'{name}_s' for name in inputs)}]",
        f"+          [d_qhi d_qlo {' '.join(f'd_{name}' for name in inputs)}] to_logic",
        logic_netlist(),
        f"abridge_out [{' '.join(f'd_{line}' for line in BRIDGED)}]",
        f"+           [{' '.join(f'e_{line}' for line in BRIDGED)}] to_analog",
        "abridge_pins [d_dec_hi d_dec_lo] [dec_hi dec_lo] to_analog",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={DRIVER_EDGE:g} t_fall={DRIVER_EDGE:g}",
        "",
        "* drivers and wires",
    ] + [f"rd_{line} e_{line} {line} {DRIVER_OHMS}" for line in BRIDGED]
      + [f"rd_{line} {line}_s {line} {DRIVER_OHMS}" for line in SOURCED]
      + [f"cw_{line} {line} vssd {LINE_WIRE}" for line in ALL_LINES + ["strobe", "qhi", "qlo"]] + [
        ".ends stage_core",
    ])


def logic_netlist():
    """clock_gen's enable latches, decision latches and line gates as XSPICE primitives."""
    lines = [f"alatch_{out} d_{data} d_{enable} NULL NULL d_{out} NULL latch" for out, data, enable in LATCHES]
    for out, kind, inputs in GATES:
        lines.append(f"agate_{out} [{' '.join(f'd_{name}' for name in inputs)}] d_{out} {kind}")
    lines += [f"ainv_{out} d_{true} d_{out} inverter" for out, true in COMPLEMENTS.items()]
    lines += [f".model {kind} d_{kind} rise_delay=1p fall_delay=1p" for kind in ("and", "or", "nor", "inverter")]
    lines.append(".model latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0")
    return "\n".join(lines)


@dataclass
class StageRun(MacroRun):
    """A macro run in which logic stands in for the clock generator.

    The controller, and clock_gen's latches and gates as logic primitives driven by its
    phases at tt timing, drive every line of the stage through the drivers' output
    resistance and edges. The stage, its comparators, the bias and the ladder are
    transistors, and the comparators' decisions close the loop.
    """
    options: str = RESIDUE_OPTIONS

    def compile(self, workdir):
        pass

    def enable_sources(self):
        edges = self.edges(self.edge_count())
        lines = []
        for name, changes in enable_schedule(self.sample_edge(0), len(edges)).items():
            points = ["0 0"]
            level = 0.0
            for edge, high in changes:
                target = self.vdd if high else 0.0
                if target != level:
                    at = edges[edge] + EDGE / 2 + ENABLE_DELAY
                    points += [f"{at:.6e} {level:g}", f"{at + 1e-12:.6e} {target:g}"]
                    level = target
            lines.append(f"v{name}_src {name}_s 0 pwl({' '.join(points)})")
        return "\n".join(lines)

    def capture_times(self, frame):
        return [self.edge_time(self.sample_edge(frame) + phase + 1) for phase in range(1, DECISIONS + 1)]

    def result(self, waves, workdir, cpu):
        decisions = [pin_decisions(waves["time"], waves["v(dec_hi)"], waves["v(dec_lo)"],
                                   self.capture_times(frame), self.vdd / 2) for frame in range(self.frames)]
        return StageResult(self, waves, "", cpu, decisions)

    def phase_source(self, name, rise_on_rising, rise, fall):
        """A phase that rises `rise` after every rising (or falling) clock edge and falls
        `fall` after the next edge, as PWL with the drivers' edges. The clock starts low,
        in phi2."""
        points = [f"0 {0.0 if rise_on_rising else self.vdd:g}"]
        for index, time in enumerate(self.edges(self.edge_count())):
            time += EDGE / 2
            if (index % 2 == 0) == rise_on_rising:
                at, level = time + rise, self.vdd
            else:
                at, level = time + fall, 0.0
            points.append(f"{at - DRIVER_EDGE / 2:.5e} {self.vdd - level:g}")
            points.append(f"{at + DRIVER_EDGE / 2:.5e} {level:g}")
        return f"v{name}_src {name}_s 0 pwl({' '.join(points)})"

    def strobe_source(self):
        points = ["0 0"]
        for time in self.edges(self.edge_count()):
            time += EDGE / 2
            points.append(f"{time + STROBE_RISE - DRIVER_EDGE / 2:.5e} 0")
            points.append(f"{time + STROBE_RISE + DRIVER_EDGE / 2:.5e} {self.vdd:g}")
            points.append(f"{time + STROBE_FALL - DRIVER_EDGE / 2:.5e} {self.vdd:g}")
            points.append(f"{time + STROBE_FALL + DRIVER_EDGE / 2:.5e} 0")
        return f"vstrobe_src strobe_s 0 pwl({' '.join(points)})"

    def vectors(self):
        nodes = ["xcore.outp", "xcore.outn", "dec_hi", "dec_lo"] + self.extra_saves
        return [f"v({node})" for node in nodes]

    def circuit(self, header, cells):
        vdd = self.vdd
        phases = []
        for phase, rising in (("1", True), ("2", False)):
            for name, rise, fall in zip(("e", "m", "p"), PHASE_RISES[phase], PHASE_FALLS[phase]):
                phases.append(self.phase_source(f"{name}{phase}" + ("i" if name == "p" else ""), rising,
                                                rise - BRIDGE_DELAY, fall - BRIDGE_DELAY))
        ports = " ".join(f"{name}_s" for name in PHASES + ENABLES + SOURCED)
        return [
            f"* {self.name}: Telcyc stage with the controller's enables and the clock generator's logic",
            header,
            cells,
            levels(),
            stage_core(vdd),
            "",
            "* supplies, references and bias",
            self.supply_source("vdda", vdd),
            "rdda      vdda_s vdda 1",
            self.supply_source("vddd", vdd),
            "rddd      vddd_s vddd 1",
            "rssa      vssa   0    1",
            "rssd      vssd   0    1",
            self.supply_source("vrefp", 1.1),
            "rrefp     vrefp_s vrefp 50",
            self.supply_source("vrefn", 0.5),
            "rrefn     vrefn_s vrefn 50",
            "ibias_src vdda_s ibias 10u",
            "",
            "* input",
            self.input_sources(),
            "rinp vinp_s vinp 1k",
            "rinn vinn_s vinn 1k",
            "",
            "xcore vinp vinn vrefp vrefn ibias dec_hi dec_lo",
            f"+     {ports}",
            "+     vdda vssa vddd vssd stage_core",
            "",
            "* phases of the clock generator, the CMFB's phases and the strobe",
            *phases,
            self.phase_source("p1", True, CMFB_RISES["1"], CMFB_FALLS["1"]),
            self.phase_source("p1b", False, CMFB_FALLS["1"], CMFB_RISES["1"]),
            self.phase_source("p2", False, CMFB_RISES["2"], CMFB_FALLS["2"]),
            self.phase_source("p2b", True, CMFB_FALLS["2"], CMFB_RISES["2"]),
            self.strobe_source(),
            "",
            "* controller's enables",
            self.enable_sources(),
        ]


@dataclass
class StageResult(MacroResult):
    """A stage run's waves, with the decisions read from its pins."""
    pins: list = None

    def decisions(self):
        return self.pins
