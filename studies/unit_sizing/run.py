"""Operating points behind the ipg_cell sizes, at the six CI corners.

Prints three tables: the source and sink at the unit current, the NMOS sink's
current change between the diode's drain level and the cell's, and how far a
series stack of unit fingers is from the ratio its finger count promises.
"""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from klomp.kit import spice_lib  # noqa: E402

CORNERS = (("tt", "tt", 27, 1.8), ("ss_cold_low", "ss", -40, 1.62), ("ss_hot_low", "ss", 85, 1.62),
           ("ff_cold_high", "ff", -40, 1.98), ("sf_cold_low", "sf", -40, 1.62), ("fs_hot_low", "fs", 85, 1.62))
UNIT = 220e-6
FINGERS = 11
SOURCE = ("pfet_01v8", 2.02, 0.18)
SINK = ("nfet_01v8", 0.91, 0.4)
FEED = ("nfet_01v8", 20.0, 2.0)


def ngspice(corner, body, control):
    _, process, temp, vdd = corner
    deck = (f"* unit sizing\n.lib {spice_lib()} {process}\n.temp {temp}\nvdd vdd 0 {vdd}\n{body}\n"
            f".control\n{control}\nquit\n.endc\n.end\n")
    with tempfile.TemporaryDirectory(prefix="klomp-sizing-") as work:
        (Path(work) / "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                             timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M))
    if run.returncode != 0 or not values:
        raise RuntimeError(f"ngspice failed at {corner[0]}:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return {key: float(value) for key, value in values.items()}


def fingers(name, device, drain, gate, source, bulk, count):
    model, width, length = device
    return "\n".join(f"x{name}{index} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
                     f"w={width} l={length} nf=1" for index in range(count))


def operating_point(corner, device, drain_level, per_finger=UNIT / FINGERS):
    """Gate drive, threshold, overdrive and Vdsat of one finger, by default at the unit's current density."""
    vdd = corner[3]
    pmos = device[0].startswith("p")
    device_line = fingers("m", device, "d", "g", "vdd" if pmos else "0", "vdd" if pmos else "0", 1)
    drain = vdd - drain_level if pmos else drain_level
    body = f"{device_line}\nvd d 0 {drain}\nvg g 0 0"
    sweep = f"dc vg {vdd} 0 -0.001" if pmos else f"dc vg 0 {vdd} 0.001"
    probe = f"@m.xm0.msky130_fd_pr__{device[0]}"
    control = (f"save all {probe}[vth] {probe}[vdsat]\n{sweep}\nlet id = abs(i(vd))\n"
               f"let vth = abs({probe}[vth])\nlet vdsat = abs({probe}[vdsat])\n"
               f"meas dc vgate when id={per_finger}\nmeas dc vt find vth when id={per_finger}\n"
               f"meas dc vdsat_at find vdsat when id={per_finger}")
    values = ngspice(corner, body, control)
    drive = vdd - values["vgate"] if pmos else values["vgate"]
    return {"vgs": drive, "vth": values["vt"], "vov": drive - values["vt"], "vdsat": values["vdsat_at"],
            "line": vdd - drive if pmos else drive}


def drain_sensitivity(corner):
    """Sink current at the cell's drain level (0.55 V) against the diode's (0.9 V), one finger."""
    body = (f"iref vdd g {UNIT / FINGERS}\n{fingers('d', SINK, 'g', 'g', '0', '0', 1)}\n"
            f"{fingers('l', SINK, 'l', 'g', '0', '0', 1)}\n{fingers('h', SINK, 'h', 'g', '0', '0', 1)}\n"
            "vl l 0 0.55\nvh h 0 0.9")
    control = "op\nlet low = abs(i(vl))\nlet high = abs(i(vh))\nprint low high"
    values = ngspice(corner, body, control)
    return 100 * (values["low"] / values["high"] - 1)


def stack_ratio(corner, device, series, parallel):
    """Output of FINGERS parallel fingers over a diode of series x parallel fingers, against the ideal."""
    model = device[0]
    pmos = model.startswith("p")
    rail, bulk = ("vdd", "vdd") if pmos else ("0", "0")
    lines = []
    for column in range(parallel):
        previous = rail
        for row in range(series):
            node = "g" if row == series - 1 else f"s{column}_{row}"
            lines.append(f"xd{column}_{row} {node} g {previous} {bulk} sky130_fd_pr__{model} "
                         f"w={device[1]} l={device[2]} nf=1")
            previous = node
    feed = "iref g 0 20u" if pmos else "iref vdd g 20u"
    body = f"{feed}\n" + "\n".join(lines) + f"\n{fingers('o', device, 'o', 'g', rail, bulk, FINGERS)}\neo o 0 g 0 1"
    values = ngspice(corner, body, "op\nlet out = abs(i(eo))\nprint out")
    ideal = 20e-6 * FINGERS * series / parallel
    return 100 * (values["out"] / ideal - 1)


def finger_count_effect(device):
    """Current of 11 nf=1 fingers against one nf=11 device of the same total width, at tt."""
    model, width, length = device
    corner = CORNERS[0]
    pmos = model.startswith("p")
    rail = "vdd" if pmos else "0"
    gate = corner[3] - 0.9 if pmos else 0.9
    drain = corner[3] - 0.9 if pmos else 0.9
    body = (f"vg g 0 {gate}\nva a 0 {drain}\nvb b 0 {drain}\n"
            f"xa a g {rail} {rail} sky130_fd_pr__{model} w={width} l={length} nf=1 m={FINGERS}\n"
            f"xb b g {rail} {rail} sky130_fd_pr__{model} w={width * FINGERS:.4g} l={length} nf={FINGERS}")
    values = ngspice(corner, body, "op\nlet single = abs(i(va))\nlet multi = abs(i(vb))\nprint single multi")
    return 100 * (values["multi"] / values["single"] - 1)


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        source = list(pool.map(lambda c: operating_point(c, SOURCE, 0.5), CORNERS))
        sink = list(pool.map(lambda c: operating_point(c, SINK, 0.4 * c[3] - 0.06), CORNERS))
        feed = list(pool.map(lambda c: operating_point(c, FEED, 0.4, 20e-6), CORNERS))
        sensitivity = list(pool.map(drain_sensitivity, CORNERS))
        stacks_n = list(pool.map(lambda c: stack_ratio(c, SINK, 8, 3), CORNERS))
        stacks_p = list(pool.map(lambda c: stack_ratio(c, SOURCE, 8, 3), CORNERS))

    print("| corner | source Vsg | source Vth | source Vov | source Vdsat | VBP | sink Vgs | sink Vth | "
          "sink Vov | sink Vdsat |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, p, n in zip(CORNERS, source, sink):
        print(f"| {corner[0]} | {p['vgs']:.3f} | {p['vth']:.3f} | {p['vov']:.3f} | {p['vdsat']:.3f} | "
              f"{p['line']:.3f} | {n['vgs']:.3f} | {n['vth']:.3f} | {n['vov']:.3f} | {n['vdsat']:.3f} |")
    print()
    print("| corner | sink current at 0.55 V against 0.9 V (%) | 8x3 stack NMOS ratio error (%) | "
          "8x3 stack PMOS ratio error (%) | feed Vdsat at 20 uA |")
    print("|---|---|---|---|---|")
    for corner, change, stack_n, stack_p, mirror in zip(CORNERS, sensitivity, stacks_n, stacks_p, feed):
        print(f"| {corner[0]} | {change:+.2f} | {stack_n:+.1f} | {stack_p:+.1f} | {mirror['vdsat']:.3f} |")
    print()
    print("| device at tt, 0.9 V drive | one nf=11 device against 11 nf=1 fingers (%) |")
    print("|---|---|")
    for device in (SOURCE, SINK):
        print(f"| {device[0]} {device[1]}/{device[2]} | {finger_count_effect(device):+.1f} |")


if __name__ == "__main__":
    main()
