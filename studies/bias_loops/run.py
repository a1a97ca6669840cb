#!/usr/bin/env python3
"""The bias bench on the schematic of ipg_bias over the whole PVT grid, with IBIAS and VREF moved."""

import csv
import hashlib
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from itertools import product
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from klomp.kit import spice_lib  # noqa: E402

BENCH = ROOT / "benches/bias.sp"
SIZES = ROOT / "benches/ipg_sizes.spice"
NETLISTER = ROOT / "xschem/netlist.sh"
SCHEMATICS = (ROOT / "xschem/ipg_bias.sch", ROOT / "xschem/ipg_cell.sch")
LIMITS = ROOT / "signoff/ipg.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
SUPPLIES = (1.62, 1.8, 1.98)
IBIAS_SCALES = (0.9, 1.0, 1.1)
VREF_LIFTS = (0, 0.05)
GRID = tuple(product(PROCESSES, TEMPERATURES, SUPPLIES, IBIAS_SCALES, VREF_LIFTS))
KEYS = ("process", "temp_c", "vdd_v", "ibias_scale", "vref_lift")

CI_CORNERS = (
    ("tt", 27, 1.8),
    ("ss", -40, 1.62),
    ("ss", 85, 1.62),
    ("ff", -40, 1.98),
    ("sf", -40, 1.62),
    ("fs", 85, 1.62),
    ("ff", 85, 1.98),
)

# figure and the direction in which it gets worse
FIGURES = {
    "p_line_err_pct": "max", "n_line_err_pct": "max", "pn_line_pct": "max",
    "feed_margin_mv": "min",
    "feed_master_mv": "min", "feed_pz_mv": "min", "feed_pm_mv": "min",
    "cascode_master_mv": "min", "cascode_pz_mv": "min", "cascode_pm_mv": "min",
    "feed_nz_mv": "min", "feed_vstarve_mv": "min",
    "n_loop_input_mv": "min", "p_loop_input_mv": "min",
    "n_loop_pm_deg": "min", "p_loop_pm_deg": "min",
    "n_loop_fu_mhz": "min", "p_loop_fu_mhz": "min",
    "px_err_mv": "max", "ny_err_mv": "max", "pz_err_mv": "max", "nz_err_mv": "max",
    "ibias_headroom_mv": "min", "bias_idd_ua": "max",
    "c_vbp_big_pf": "min", "c_vbp_small_pf": "min", "c_vbn_big_pf": "min", "c_vbn_small_pf": "min",
}

# The deck sets its own ibias_scale and vref_lift after the header, and in
# ngspice the later .param wins, so the point's values go right after it.
DEFAULT_PARAMS = ".param ibias_scale=1 vref_lift=0"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
NOTE = re.compile(r"^.*(bias:|stepping|[Ww]arning|[Ee]rror|singular|too small).*$", re.M)
WORKERS = 4
TIMEOUT_S = 180


def label(point):
    process, temp, vdd, scale, lift = point
    return f"{process} {temp} C {vdd:g} V, ibias_scale {scale:g}, vref_lift {lift:g}"


def netlists(folder):
    paths = []
    for schematic in SCHEMATICS:
        run = subprocess.run([str(NETLISTER), str(schematic), str(folder)], cwd=ROOT,
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0:
            raise RuntimeError(f"netlist.sh failed on {schematic.name}:\n{run.stdout}{run.stderr}")
        paths.append(Path(folder) / f"{schematic.stem}.spice")
    return paths


def deck(bench, point, includes):
    process, temp, vdd, scale, lift = point
    title, body = bench.replace("{vdd}", str(vdd)).split("\n", 1)
    if body.count(DEFAULT_PARAMS + "\n") != 1:
        raise RuntimeError(f"{BENCH.name} no longer has exactly one line {DEFAULT_PARAMS!r}")
    override = f".param ibias_scale={scale:g} vref_lift={lift:g}"
    body = body.replace(DEFAULT_PARAMS + "\n", f"{DEFAULT_PARAMS}\n{override}\n")
    lines = [title, f".lib {spice_lib()} {process}", f".temp {temp}", f".include {SIZES}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body


def simulate(bench, point, includes, work):
    folder = Path(work) / "_".join(f"{value:g}" if not isinstance(value, str) else value for value in point)
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    (folder / "bench.sp").write_text(deck(bench, point, includes))
    try:
        run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired as expired:
        log = expired.stdout or ""
        if isinstance(log, bytes):
            log = log.decode(errors="replace")
        raise RuntimeError(f"{label(point)}: ngspice took over {TIMEOUT_S} s\n{log[-2000:]}") from None

    log = run.stdout + run.stderr
    figures = read_figures(point, run.returncode, run.stdout, log)
    return figures, sorted({tidy(match[0]) for match in NOTE.finditer(log)} - {None})


def read_figures(point, returncode, stdout, log):
    """Every figure of FIGURES as printed by one run, which must have exited cleanly."""
    found = FIGURE.findall(stdout)
    printed = dict(found)
    twice = sorted({name for name, _ in found if sum(other == name for other, _ in found) > 1} & set(FIGURES))
    if twice:
        raise RuntimeError(f"{label(point)}: printed more than once: {' '.join(twice)}\n{log[-2500:]}")
    missing = [name for name in FIGURES if name not in printed]
    if returncode != 0 or missing:
        raise RuntimeError(f"{label(point)}: ngspice exit {returncode}, {len(missing)} figures missing "
                           f"({' '.join(missing[:6])})\n{log[-2500:]}")

    figures = {}
    for name in FIGURES:
        try:
            value = float(printed[name])
        except ValueError:
            raise RuntimeError(f"{label(point)}: {name} = {printed[name]}\n{log[-2500:]}") from None
        if not math.isfinite(value):
            raise RuntimeError(f"{label(point)}: {name} = {printed[name]}\n{log[-2500:]}")
        figures[name] = value
    return figures


def tidy(line):
    """A log line as a short note, the same at every point where it comes up."""
    line = line.strip()
    if "Starting dynamic gmin stepping" in line or "Starting source stepping" in line:
        return None
    if "gmin stepping completed" in line:
        return "op by gmin stepping"
    if "source stepping completed" in line:
        return "op by source stepping"
    return re.sub(r"\s*=\s*\S+", "", line)


def run_grid(bench, includes):
    results, notes = {}, {}
    with tempfile.TemporaryDirectory(prefix="klomp-bias-loops-") as work:
        executor = ThreadPoolExecutor(max_workers=WORKERS)
        futures = {executor.submit(simulate, bench, point, includes, work): point for point in GRID}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                point = futures[future]
                results[point], notes[point] = future.result()
                if done % 30 == 0:
                    print(f"{done} of {len(GRID)} runs done", flush=True)
        except BaseException:
            executor.shutdown(wait=True, cancel_futures=True)
            raise
        executor.shutdown(wait=True)
    return results, notes


def _crossings():
    """The crossings study, whose reader of the signoff bars this study shares."""
    spec = importlib.util.spec_from_file_location("bias_crossings", HERE.parent / "bias_crossings/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CROSSINGS = _crossings()


def bars():
    """Tightest signoff bar on each bias figure."""
    found = {}
    for row_name, row in CROSSINGS.bars(LIMITS).items():
        bench, _, name = row.figure.partition(".")
        if bench != "bias" or name not in FIGURES:
            continue

        # the tables give one worst point a figure, at the end FIGURES names
        sides = CROSSINGS.ends(row.own)
        if sides != (FIGURES[name],):
            raise RuntimeError(f"row {row_name} holds {name} to a {' and a '.join(sides)}, "
                               f"but its worst is the {FIGURES[name]}")
        for kind, bar in row.own:
            if name not in found or (bar < found[name] if kind == "max" else bar > found[name]):
                found[name] = bar
    if not found:
        raise RuntimeError(f"{LIMITS} holds no bias figure to a bar")
    return found


def worst(results, points, name):
    pick = max if FIGURES[name] == "max" else min
    point = pick(points, key=lambda point: results[point][name])
    return results[point][name], point


def where(point):
    process, temp, vdd, scale, lift = point
    return f"{process} | {temp} | {vdd:g} | {scale:g} | {lift:g}"


def worst_table(results, points, limits):
    rows = ["| figure | worst | value | bar | process | temp (C) | VDD (V) | ibias_scale | vref_lift |",
            "|---|---|---|---|---|---|---|---|---|"]
    for name in FIGURES:
        value, point = worst(results, points, name)
        bar = f"{limits[name]:g}" if name in limits else ""
        rows.append(f"| {name} | {FIGURES[name]} | {value:.4g} | {bar} | {where(point)} |")
    return "\n".join(rows)


def check_override(results):
    """IBIAS at 1.1 must raise the supply current by about 10% at every grid corner."""
    ratios = [results[(process, temp, vdd, 1.1, lift)]["bias_idd_ua"]
              / results[(process, temp, vdd, 1.0, lift)]["bias_idd_ua"]
              for process, temp, vdd, lift in product(PROCESSES, TEMPERATURES, SUPPLIES, VREF_LIFTS)]
    print(f"bias_idd_ua at ibias_scale 1.1 over 1.0: {min(ratios):.4f} to {max(ratios):.4f}")
    if min(ratios) < 1.05 or max(ratios) > 1.15:
        raise RuntimeError("the ibias_scale override did not take the bench's current with it")


def write_csv(results, notes, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(KEYS + tuple(FIGURES) + ("notes",))
        for point in GRID:
            values = [f"{results[point][name]:.5g}" for name in FIGURES]
            writer.writerow(list(point) + values + [" / ".join(notes[point])])


def plot(results, path):
    index = range(len(GRID))

    def series(name):
        return [results[point][name] for point in GRID]

    figure, axes = plt.subplots(3, 1, figsize=(10, 8.5), sharex=True, constrained_layout=True)

    # line errors
    for name, style in (("p_line_err_pct", "o"), ("n_line_err_pct", "s"), ("pn_line_pct", "^")):
        axes[0].plot(index, series(name), style, markersize=2.5, label=name)
    axes[0].axhline(2, color="red", linestyle="--", linewidth=1, label="2% budget")
    axes[0].set_ylabel("%")
    axes[0].set_title("cell current against 11 IBIAS, and P against N")

    # least headroom
    for name, style in (("feed_margin_mv", "o"), ("n_loop_input_mv", "s"), ("p_loop_input_mv", "^")):
        axes[1].plot(index, series(name), style, markersize=2.5, label=name)
    axes[1].axhline(50, color="red", linestyle="--", linewidth=1, label="50 mV")
    axes[1].set_ylabel("mV")
    axes[1].set_title("feed and cascode margin, loop input margin")

    # loop phase
    for name, style in (("n_loop_pm_deg", "o"), ("p_loop_pm_deg", "^")):
        axes[2].plot(index, series(name), style, markersize=2.5, label=name)
    axes[2].axhline(60, color="red", linestyle="--", linewidth=1, label="60 deg")
    axes[2].set_ylabel("deg")
    axes[2].set_title("level loop phase margin")

    # process blocks
    block = len(GRID) // len(PROCESSES)
    for axis in axes:
        for edge in range(block, len(GRID), block):
            axis.axvline(edge - 0.5, color="grey", linewidth=0.5)
        axis.legend(fontsize=7, loc="best")
        axis.grid(True, linewidth=0.3)
    axes[2].set_xticks([block * (count + 0.5) for count in range(len(PROCESSES))], PROCESSES)
    axes[2].set_xlabel("grid point, by process, then temperature, supply, ibias_scale and vref_lift")
    figure.savefig(path, dpi=80)
    plt.close(figure)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def main():
    start = time.time()
    bench = BENCH.read_text()
    for path in (BENCH, SIZES) + SCHEMATICS:
        print(f"sha256 {digest(path)} {path.relative_to(ROOT)}")

    with tempfile.TemporaryDirectory(prefix="klomp-bias-netlist-") as folder:
        includes = netlists(folder)
        results, notes = run_grid(bench, includes)
    check_override(results)

    write_csv(results, notes, HERE / "grid.csv")
    plot(results, HERE / "grid.png")

    limits = bars()
    ci_points = [point for point in GRID if point[:3] in CI_CORNERS]
    print(f"\nworst over the grid ({len(GRID)} points)\n")
    print(worst_table(results, GRID, limits))
    print(f"\nworst over the CI corners ({len(ci_points)} points)\n")
    print(worst_table(results, ci_points, limits))

    low = [point for point in GRID if point[2] == 1.62]
    value, point = worst(results, low, "ibias_headroom_mv")
    print(f"\nleast ibias_headroom_mv at 1.62 V: {value:.1f} mV at {label(point)}")

    noted = {point: lines for point, lines in notes.items() if lines}
    print(f"\n{len(noted)} points with notes in the log")
    for point in GRID:
        if point in noted:
            print(f"  {label(point)}: {' / '.join(noted[point])}")

    print(f"\n{len(GRID)} runs in {time.time() - start:.0f} s, {WORKERS} at once")


if __name__ == "__main__":
    main()
