#!/usr/bin/env python3
# ==============================================================================
# startup.py: macro start-up, CMFB recovery and switch stress
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import ROOT, SimulationError, bench_parser, bench_setting, figure, run_bench, subckt_devices  # noqa: E402
from telcyc.macro import (  # noqa: E402
    CLOCK_DELAY, CMFB_CONTROL, RESIDUE_OPTIONS, MacroRun, cpu_minutes, cpu_minutes_per_us, run_all,
)
from telcyc.measure import device_stress, settled_after  # noqa: E402
from telcyc.stage import StageRun  # noqa: E402
from telcyc.reconstruct import ideal_code, reconstruct  # noqa: E402

RAMP = 1e-6
VREF = 0.6
# The output common mode must hold 0.8 V within 50 mV, half of the 0.1 V that the headroom
# budget leaves to each device's saturation edge at full swing.
COMMON_MODE = 0.8
COMMON_MODE_BAND = 50e-3
BOOST_BAND = 0.02

# Within 1 mV of full scale. In the ramp run the input sits at the negative end through the
# supply ramp and the start-up hold, moves to the positive end before the first frame's
# tracking and back once it is sampled, so that every bootstrapped switch tracks, samples
# and holds against both 0.5 V and 1.1 V in one frame. At exactly full scale the residue
# sits on the stage's unstable fixed point and runs out to the rails by d12, which would be
# judged as an unsettled common mode.
FULL_SCALE = 0.598

# The ramp leaves the CMFB control above its settled value and the outputs at ground, which is
# the state that a control node at the supply gives (checked below). The second run holds the
# control node at ground through the operating point, which puts the outputs at the supply,
# and lets go as the clock starts. It judges the OTA's common-mode loop alone, so it runs the
# stage with the clock generator's logic, at a sixth of the macro's cost.
RAMP_COMMON_MODE_MAX = 0.1
GROUND_COMMON_MODE_MARGIN = 0.3
SWITCHES = ["xboot_ap", "xboot_an", "xboot_bp", "xboot_bn"]
SWITCH_PORTS = {
    "xboot_ap": ["vinp", "xcore.xstage.spa"],
    "xboot_an": ["vinn", "xcore.xstage.sna"],
    "xboot_bp": ["vinp", "xcore.xstage.spb"],
    "xboot_bn": ["vinn", "xcore.xstage.snb"],
}


def switch_devices():
    """Every MOSFET of the four bootstrapped switches, by the macro's node names."""
    ports, devices = subckt_devices(ROOT / "spice" / "bootstrap_switch.spice", "bootstrap_switch")
    if ports != ["vin", "vout", "on", "onb", "vdda", "vssa"]:
        raise SimulationError(f"bootstrap_switch ports are {ports}; the bench maps vin vout on onb vdda vssa")
    found = []
    for switch in SWITCHES:
        outer = dict(zip(ports, SWITCH_PORTS[switch] + ["xcore.trk", "xcore.trkb", "vdda", "vssa"]))
        inner = f"xcore.xstage.{switch}"

        def net(node):
            return outer.get(node, f"{inner}.{node}")

        found += [(f"{inner}.{name}", net(drain), net(gate), net(source)) for name, drain, gate, source in devices]
    return found


def ready_time(result, vdd):
    """Moment from which the common mode holds 0.8 V and every boost capacitor its charge."""
    run = result.run
    waves = result.waves
    time = waves["time"]
    samples = np.array(run.edges(run.edge_count())) - 1e-9
    supply = np.interp(samples, time, waves["v(vdda)"] - waves["v(vssa)"])
    common = np.interp(samples, time, (waves["v(xcore.outp)"] + waves["v(xcore.outn)"]) / 2)
    moments = [settled_after(samples, common, COMMON_MODE, COMMON_MODE_BAND)]

    # a boost capacitor is judged while its switch is off, when it is recharged to the supply
    off = np.interp(samples, time, waves["v(xcore.trk)"]) < supply / 2
    for switch in SWITCHES:
        node = f"xcore.xstage.{switch}"
        voltage = np.interp(samples[off], time, waves[f"v({node}.top)"] - waves[f"v({node}.bot)"])
        moments.append(settled_after(samples[off], voltage - supply[off], 0.0, BOOST_BAND * vdd))
    if any(moment is None for moment in moments):
        return None
    return max(moments)


def first_code_error(result):
    """Code error of the first conversion after the start-up hold, nominal words."""
    run = result.run
    code = reconstruct(result.decisions()[0], 0x8000, 0x8000)
    vin = run.inputs[0]
    print(f"{run.name}: first frame samples at {run.sample_time(0) * 1e6:.3f} us after a hold of "
          f"{run.startup} clocks, code {code}, ideal {ideal_code(vin, VREF)}")
    return abs(code - ideal_code(vin, VREF))


def stress(result, devices):
    """Largest device voltage over the supply in the four switches, and the largest voltage."""
    probes = [(name, f"v({drain})", f"v({gate})", f"v({source})") for name, drain, gate, source in devices]
    return device_stress(result.waves, probes, "v(vdda)", "v(vssa)")


def main(argv):
    parser = bench_parser("Start-up from a supply ramp and CMFB recovery from both rails.", "startup")
    options = parser.parse_args(argv)
    setting = bench_setting(options)
    vdd = setting.vdd

    devices = switch_devices()
    nodes = sorted({node for device in devices for node in device[1:]} | {"vdda", "vssa", "xcore.trk"})
    plates = [f"xcore.xstage.{switch}.{plate}" for switch in SWITCHES for plate in ("top", "bot")]
    saves = sorted(set(nodes + plates + [CMFB_CONTROL]))
    ramp, recovery = run_all([
        (MacroRun([FULL_SCALE], vdd, supply_ramp=RAMP, name="startup_ramp", extra_saves=saves,
                  options=RESIDUE_OPTIONS, lead_input=-FULL_SCALE, tail_input=-FULL_SCALE), setting),
        (StageRun([FULL_SCALE], vdd, control_start=0.0, name="startup_ground", extra_saves=saves), setting),
    ])

    # the ramp must have left the outputs at ground
    waves = ramp.waves
    control = np.interp(RAMP, waves["time"], waves[f"v({CMFB_CONTROL})"])
    common = np.interp(RAMP, waves["time"], (waves["v(xcore.outp)"] + waves["v(xcore.outn)"]) / 2)
    print(f"startup_ramp: CMFB control {control:.3f} V, output common mode {common:.3f} V at the end of the ramp")
    if common > RAMP_COMMON_MODE_MAX:
        raise SimulationError(f"the ramp left the output common mode at {common:.3f} V, not at ground, "
                              "so the recovery from the top of the control range is not shown")

    # and the control node at ground must have put them at the supply
    waves = recovery.waves
    common = np.interp(CLOCK_DELAY, waves["time"], (waves["v(xcore.outp)"] + waves["v(xcore.outn)"]) / 2)
    print(f"startup_ground: output common mode {common:.3f} V as the clock starts")
    if common < vdd - GROUND_COMMON_MODE_MARGIN:
        raise SimulationError(f"with the CMFB control at ground the output common mode is {common:.3f} V, "
                              "not at the supply")

    readies = []
    code_errors = []
    for result in (ramp, recovery):
        ready = ready_time(result, vdd)
        if ready is None:
            raise SimulationError(f"{result.run.name}: common mode or boost capacitors never settle")
        print(f"{result.run.name}: ready {ready * 1e6:.3f} us")
        readies.append(ready)
        code_errors.append(first_code_error(result))

    # The second run starts from an operating point, which leaves the boost capacitors with
    # whatever charge it finds, so the switches are judged on the ramp and its conversions,
    # which run at the tolerance that edge kicks of a few mV need.
    excess, largest, worst = stress(ramp, devices)
    print(f"largest device voltage over the supply at {worst}")

    figure("ready_us", readies[0] * 1e6)
    figure("recovery_us", readies[1] * 1e6)
    figure("first_code_error_lsb", max(code_errors))
    figure("excess_mv", max(excess, 0.0) * 1e3)
    figure("vmax_device_v", largest)
    figure("cpu_min_per_us", cpu_minutes_per_us([ramp, recovery]), 3)
    figure("cpu_min", cpu_minutes([ramp, recovery]), 3)
    return 0


if __name__ == "__main__":
    run_bench("startup", main)
