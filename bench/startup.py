#!/usr/bin/env python3
# ==============================================================================
# startup.py: macro start-up from a supply ramp
# ==============================================================================
"""Time from the start of a 1 us supply ramp to a settled output common mode and charged
bootstrap capacitors, with the controller running frames from reset.

    python3 bench/startup.py --corner tt
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from telcyc.bench import (  # noqa: E402
    ROOT, SimulationError, bench_parser, bench_setting, figure, run_bench, subckt_devices,
)
from telcyc.macro import MacroRun, cpu_minutes_per_us  # noqa: E402
from telcyc.reconstruct import ideal_code, reconstruct  # noqa: E402

RAMP = 1e-6
FRAMES = 4
INPUT = 0.2217
COMMON_MODE_BAND = 10e-3
BOOST_BAND = 0.02

# boost capacitor plates of the four bootstrapped switches
BOOTSTRAPS = ["xcore.xstage.xboot_ap", "xcore.xstage.xboot_an", "xcore.xstage.xboot_bp", "xcore.xstage.xboot_bn"]
BOOST_PLATES = ("top", "bot")

# nets of the first switch's ports, in the order of its subcircuit line
WATCHED = "xcore.xstage.xboot_ap"
WATCHED_PORTS = ["vinp", "xcore.xstage.spa", "xcore.trk", "xcore.trkb", "vdda", "vssa"]


def watched_devices():
    """Drain, gate and source nets of every MOSFET in the watched bootstrapped switch."""
    ports, devices = subckt_devices(ROOT / "spice" / "bootstrap_switch.spice", "bootstrap_switch")
    if len(ports) != len(WATCHED_PORTS):
        raise SimulationError("bootstrap_switch ports changed; update WATCHED_PORTS")
    outer = dict(zip(ports, WATCHED_PORTS))

    def net(node):
        return outer.get(node, f"{WATCHED}.{node}")

    return [(name, net(drain), net(gate), net(source)) for name, drain, gate, source in devices]


def largest_device_voltage(waves, devices):
    """Largest |VGS|, |VGD| or |VDS| of any device over the run (review R8)."""
    largest = 0.0
    for _, drain, gate, source in devices:
        vd, vg, vs = (waves[f"v({node})"] for node in (drain, gate, source))
        largest = max(largest, np.max(np.abs(vg - vs)), np.max(np.abs(vg - vd)), np.max(np.abs(vd - vs)))
    return float(largest)


def settled_after(times, values, final, band):
    """First sample time after which every sample stays within band of final."""
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] == len(values) - 1:
        return None
    return times[outside[-1] + 1]


def main(argv):
    parser = bench_parser(__doc__, "startup")
    options = parser.parse_args(argv)
    setting = bench_setting(options)
    vdd = setting.vdd

    plates = [f"{switch}.{plate}" for switch in BOOTSTRAPS for plate in BOOST_PLATES]
    devices = watched_devices()
    nets = sorted({node for device in devices for node in device[1:]} - set(plates) - {"xcore.trk", "vdda"})
    run = MacroRun([INPUT] * FRAMES, vdd, supply_ramp=RAMP, name="startup",
                   extra_saves=plates + ["xcore.trk", "vdda"] + nets)
    result = run.run(setting)
    waves = result.waves
    time = waves["time"]

    # Samples at every clock edge after the ramp
    edges = np.array(run.edges(run.edge_count()))
    samples = edges - 1e-9
    last_frame = samples >= run.sample_time(FRAMES - 1)

    common = np.interp(samples, time, (waves["v(xcore.outp)"] + waves["v(xcore.outn)"]) / 2)
    end = run.stop_time()
    common_ready = settled_after(samples, common, np.mean(common[last_frame]), COMMON_MODE_BAND)

    # a boost capacitor is judged while its switch is off, when it is being recharged
    off = np.interp(samples, time, waves["v(xcore.trk)"]) < vdd / 2
    boost_ready = []
    for switch in BOOTSTRAPS:
        voltage = np.interp(samples[off], time, waves[f"v({switch}.top)"] - waves[f"v({switch}.bot)"])
        final = np.mean(voltage[last_frame[off]])
        boost_ready.append(settled_after(samples[off], voltage, final, BOOST_BAND * final))
        print(f"{switch.split('.')[-1]}: boost capacitor {final:.3f} V")

    moments = [common_ready] + boost_ready
    if any(moment is None for moment in moments):
        print(f"not settled within the {end * 1e6:.2f} us run; ready is taken as the run's end")
        ready = end
    else:
        ready = max(moments)
    print(f"common mode {np.mean(common[last_frame]):.4f} V")

    decisions = result.decisions()
    for frame, frame_decisions in enumerate(decisions):
        code = reconstruct(frame_decisions, 0x8000, 0x8000)
        print(f"frame {frame}: code {code}, ideal {ideal_code(INPUT)} with nominal words")

    figure("ready_us", ready * 1e6)
    figure("vmax_device_v", largest_device_voltage(waves, devices))
    figure("cpu_min_per_us", cpu_minutes_per_us([result]), 3)
    return 0


if __name__ == "__main__":
    run_bench("startup", main)
