# ==============================================================================
# macro.py: whole-macro transient with the controller in d_cosim
# ==============================================================================

import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from telcyc.bench import ROOT, SimulationError, child_cpu_seconds, compile_controller, levels, read_vectors, run_ngspice
from telcyc.measure import mean_power, value_at
from telcyc.reconstruct import DECISIONS, RecordError, parse_record

PERIOD = 125e-9
HALF = PERIOD / 2
EDGE = 0.5e-9
CLOCK_DELAY = 5e-9
VREFP = 1.1
VREFN = 0.5
VCM = 0.8
BIAS_CURRENT = 10e-6

# Half periods from the first rising edge. Reset is released in the first high half, the
# controller then holds both paths tracking for its start-up count of clocks, so the first
# frame's h12 starts at edge 2 + 2 n and frame f samples at edge 6 + 2 n + 16 f.
RESET_EDGE = 0
FIRST_SAMPLE_EDGE = 6
FRAME_EDGES = 16


def product_startup_clocks():
    """The controller's own start-up count, STARTUP_CLOCKS of rtl/telcyc_ctrl.sv."""
    text = (ROOT / "rtl" / "telcyc_ctrl.sv").read_text()
    found = re.findall(r"parameter\s+int\s+STARTUP_CLOCKS\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise SimulationError("rtl/telcyc_ctrl.sv has no single STARTUP_CLOCKS parameter")
    return int(found[0])


STARTUP_CLOCKS = product_startup_clocks()

# Runs from the servo operating point start with the OTA in its reset state and a settled
# common mode, so they convert without a hold: their first frame's residues agree with the
# next frame's within 1 uV at the input (the note on simulator tolerances, section 7).
SETTLED_STARTUP_CLOCKS = 0

# SC CMFB control node, which has no DC path of its own
CMFB_CONTROL = "xcore.xstage.xota.ctl"

# Tolerances from the tolerance study of the macro runs. Settling needs reltol 1e-4 to converge
# within 0.03 mV, and so do edge kicks of a few mV on the switches' devices. Path gains repeat
# within 0.01% with chgtol raised, and codes, delays and power need far less, so conversions
# also bypass devices whose terminals have not moved. chgtol is raised where it can be,
# because the charge of the clock generator's small nodes sets most of the time steps.
FINE_OPTIONS = ".options klu reltol=1e-4"
RESIDUE_OPTIONS = ".options klu reltol=1e-4 chgtol=3e-14"
CODE_OPTIONS = ".options klu reltol=5e-4 chgtol=3e-14 bypass=1"

SAVED = ["clk", "dec_hi", "dec_lo", "xcore.outp", "xcore.outn", "vrefp", "vrefn"]
SUPPLIES = ["vdda_src", "vddd_src", "vrefp_src", "vrefn_src"]


@dataclass
class MacroRun:
    """A run of the macro over consecutive frames, one differential DC input each."""
    inputs: list
    vdd: float
    duty: float = 0.5
    name: str = "macro"
    stretch: dict = field(default_factory=dict)
    supply_ramp: float = 0.0
    extra_saves: list = field(default_factory=list)
    options: str = CODE_OPTIONS
    control_start: float = None
    last_edge: int = None
    startup: int = STARTUP_CLOCKS
    lead_input: float = None
    tail_input: float = None

    # --------------------------------------------------------------------------
    # Clock schedule
    # --------------------------------------------------------------------------

    @property
    def frames(self):
        return len(self.inputs)

    def half_period(self, index):
        """Length of half period index; stretch maps (frame, k) of h_k to a length."""
        for (frame, phase), length in self.stretch.items():
            if index == self.sample_edge(frame) + phase:
                return length
        return self.duty * PERIOD if index % 2 == 0 else (1 - self.duty) * PERIOD

    def edges(self, count):
        times = [CLOCK_DELAY + self.supply_ramp]
        for index in range(count - 1):
            times.append(times[-1] + self.half_period(index))
        return times

    def sample_edge(self, frame):
        return FIRST_SAMPLE_EDGE + 2 * self.startup + FRAME_EDGES * frame

    def edge_count(self):
        # the last frame's decisions come out as its h12 ends, 13 edges after its sample
        if self.last_edge is not None:
            return self.last_edge + 1
        return self.sample_edge(self.frames - 1) + 14

    def edge_time(self, index):
        return self.edges(index + 1)[index]

    def sample_time(self, frame):
        return self.edge_time(self.sample_edge(frame))

    def phase_end(self, frame, phase):
        """End of h_phase of a frame."""
        return self.edge_time(self.sample_edge(frame) + phase + 1)

    def stop_time(self):
        return self.edges(self.edge_count())[-1] + 5e-9

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def clock_source(self):
        points = ["0 0"]
        level = 0.0
        for time in self.edges(self.edge_count()):
            points.append(f"{time:.5e} {level:g}")
            level = self.vdd if level == 0 else 0.0
            points.append(f"{time + EDGE:.5e} {level:g}")
        return f"vclk_src clk_s 0 pwl({' '.join(points)})"

    def input_sources(self):
        """Each frame's input, changed 100 ns after the previous sample; with a supply ramp the
        input comes up with the supply, as a source on the same supply would. A lead input
        stands before the first frame and gives way 100 ns before its tracking begins, and a
        tail input follows the last sample as a next frame's would."""
        changes = [(self.sample_time(frame - 1) + 100e-9, frame) for frame in range(1, self.frames)]
        inputs = list(self.inputs)
        if self.lead_input is not None:
            inputs = [self.lead_input] + inputs
            changes = [(self.edge_time(self.sample_edge(0) - 4) - 100e-9, 1)] + [
                (time, frame + 1) for time, frame in changes]
        if self.tail_input is not None:
            inputs.append(self.tail_input)
            changes.append((self.sample_time(self.frames - 1) + 100e-9, len(inputs) - 1))
        sources = []
        for name, sign in (("vinp", 1), ("vinn", -1)):
            values = [VCM + sign * vin / 2 for vin in inputs]
            points = [f"0 {values[0]:.6f}"]
            if self.supply_ramp:
                points = ["0 0", f"{self.supply_ramp:.5e} {values[0]:.6f}"]
            for change, index in changes:
                points.append(f"{change:.5e} {values[index - 1]:.6f}")
                points.append(f"{change + 1e-9:.5e} {values[index]:.6f}")
            sources.append(f"{name}_src {name}_s 0 pwl({' '.join(points)})")
        return "\n".join(sources)

    def supply_source(self, node, level):
        if self.supply_ramp:
            return f"{node}_src {node}_s 0 pwl(0 0 {self.supply_ramp:.4e} {level})"
        return f"{node}_src {node}_s 0 {level}"

    def vectors(self):
        return ([f"v({node})" for node in SAVED + self.extra_saves]
                + [f"i({source})" for source in SUPPLIES])

    def circuit(self, header, cells):
        vdd = self.vdd
        release = self.edge_time(RESET_EDGE) + 30e-9
        lines = [
            f"* {self.name}: Telcyc macro with its controller",
            header,
            cells,
            levels(),
            "",
            "* supplies, references and bias",
            self.supply_source("vdda", vdd),
            "rdda      vdda_s vdda 1",
            self.supply_source("vddd", vdd),
            "rddd      vddd_s vddd 1",
            "rssa      vssa   0    1",
            "rssd      vssd   0    1",
            self.supply_source("vrefp", VREFP),
            "rrefp     vrefp_s vrefp 50",
            self.supply_source("vrefn", VREFN),
            "rrefn     vrefn_s vrefn 50",
            f"ibias_src vdda_s ibias {BIAS_CURRENT}",
            "",
            "* input",
            self.input_sources(),
            "rinp vinp_s vinp 1k",
            "rinn vinn_s vinn 1k",
            "",
            "* clock",
            self.clock_source(),
            "rclk clk_s clk 50",
            "",
            "xcore vinp vinn vrefp vrefn ibias clk run1 hold1 track1 run2 track2 dec_hi dec_lo",
            "+     vdda vssa vddd vssd telcyc_core",
            "",
            "* controller",
            f"vrst_src   rst_s   0 pwl(0 0 {release:.5e} 0 {release + EDGE:.5e} {vdd})",
            f"vstart_src start_s 0 pwl(0 0 {release:.5e} 0 {release + EDGE:.5e} {vdd})",
            "abridge_in [clk rst_s start_s dec_hi dec_lo] [d_clk d_rst d_start d_hi d_lo] to_logic",
            f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p",
            "acontrol [d_clk d_rst d_start d_hi d_lo] [d_run1 d_hold1 d_track1 d_run2 d_track2 d_valid]",
            "+        controller",
            '.model controller d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=0.3n',
            "abridge_out [d_run1 d_hold1 d_track1 d_run2 d_track2] [e_run1 e_hold1 e_track1 e_run2 e_track2]",
            "+           to_analog",
            f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n",
        ]
        # the controller's output cells drive the enable pins through about 500 ohm
        for enable in ("run1", "hold1", "track1", "run2", "track2"):
            lines.append(f"r{enable} e_{enable} {enable} 500")
        return lines

    def netlist(self, header, cells, common_mode_control=None):
        lines = self.circuit(header, cells)
        if common_mode_control is not None:
            lines.append(f".ic v({CMFB_CONTROL})={common_mode_control:.6f}")
        vectors = " ".join(self.vectors())
        lines += [
            self.options,
            ".control",
            f"save {vectors}",
            f"tran 2n {self.stop_time():.6e}",
            f"wrdata {self.name}.dat {vectors}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def servo_netlist(self, header, cells):
        """Operating point with a DC servo in place of the SC CMFB's settled charge."""
        lines = self.circuit(header, cells)
        lines += [
            "* the servo holds the control where the SC CMFB settles: ctl - vbp = out cm - vcmo",
            "bservo xservo 0 v = (v(xcore.outp) + v(xcore.outn)) / 2 - v(xcore.vcm) + v(xcore.vbp)",
            f"lservo xservo {CMFB_CONTROL} 1e9",
            ".options klu",
            ".control",
            "op",
            f"let cmfb_control = v({CMFB_CONTROL})",
            "echo \"common mode control $&cmfb_control\"",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    # --------------------------------------------------------------------------
    # Run and read back
    # --------------------------------------------------------------------------

    def compile(self, workdir):
        compile_controller(workdir, self.startup)

    def run(self, setting):
        workdir = Path(setting.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        record = workdir / "raw_record.txt"
        if record.exists():
            record.unlink()
        header = setting.header
        self.compile(workdir)
        before = child_cpu_seconds()
        control = self.control_start
        # A run from a supply ramp starts from nothing, and one with control_start from the
        # CMFB control held there; every other one from a settled CMFB.
        if not self.supply_ramp and control is None:
            log = run_ngspice(self.servo_netlist(header, setting.cells), workdir, f"{self.name}_op")
            control = read_echo(log, "common mode control")
        run_ngspice(self.netlist(header, setting.cells, control), workdir, self.name)
        cpu = child_cpu_seconds() - before
        waves = read_vectors(workdir / f"{self.name}.dat", self.vectors())
        return self.result(waves, workdir, cpu)

    def result(self, waves, workdir, cpu):
        record = Path(workdir) / "raw_record.txt"
        if not record.exists():
            raise SimulationError(f"{self.name}: the controller wrote no record")
        return MacroResult(self, waves, record.read_text(), cpu)


def read_echo(log, label):
    for line in log.splitlines():
        if line.startswith(label):
            try:
                return float(line.split()[-1])
            except ValueError:
                break
    raise SimulationError(f"the operating point printed no '{label}'")


@dataclass
class MacroResult:
    run: MacroRun
    waves: dict
    record: str
    cpu_seconds: float

    def decisions(self):
        """d1..d12 of each frame, from the controller's record."""
        try:
            words = parse_record(self.record)
        except RecordError as error:
            raise SimulationError(f"controller record: {error}") from None
        if len(words) != self.run.frames:
            raise SimulationError(f"controller record holds {len(words)} conversions, "
                                  f"expected {self.run.frames}")
        return words

    def differential(self, time):
        wave = self.waves
        return value_at(wave["time"], wave["v(xcore.outp)"] - wave["v(xcore.outn)"], time)

    def residues(self, frame):
        """Differential OTA output at the end of h0..h11 of a frame."""
        return [self.differential(self.run.phase_end(frame, phase)) for phase in range(DECISIONS)]

    def residue_frames(self):
        """(residues r0..r11, decisions d1..d12) of every frame, for the path gain fit."""
        decisions = self.decisions()
        return [(self.residues(frame), decisions[frame]) for frame in range(len(decisions))]

    def power(self):
        """Mean power from supplies, references and bias over the frames.

        The bias current source hangs off vdda_s, so vdda_src carries it.
        """
        wave = self.waves
        begin = self.run.sample_time(0) - 2 * PERIOD
        end = self.run.sample_time(self.run.frames - 1) + 6 * PERIOD
        sources = {"vdda_src": self.run.vdd, "vddd_src": self.run.vdd, "vrefp_src": VREFP, "vrefn_src": VREFN}
        currents = [wave[f"i({source})"] for source in sources]
        return mean_power(wave["time"], currents, list(sources.values()), begin, end)


def cpu_minutes(results):
    """CPU minutes of ngspice over one or more runs."""
    return sum(result.cpu_seconds for result in results) / 60


def cpu_minutes_per_us(results):
    """CPU minutes of ngspice for each simulated microsecond, over one or more runs."""
    seconds = sum(result.cpu_seconds for result in results)
    simulated = sum(result.run.stop_time() for result in results)
    return seconds / 60 / (simulated * 1e6)


def _run_one(job):
    run, setting = job
    return run.run(setting)


def run_all(jobs):
    """Run (MacroRun, Setting) jobs side by side, each in a folder named after its run.

    Each job is one single-threaded ngspice process, so CPU time is counted per job.
    """
    staged = []
    for run, setting in jobs:
        staged.append((run, replace(setting, workdir=Path(setting.workdir) / run.name)))
    if len({job[0].name for job in staged}) != len(staged):
        raise SimulationError("parallel macro runs need distinct names")
    with ProcessPoolExecutor(max_workers=len(staged)) as pool:
        return list(pool.map(_run_one, staged))
