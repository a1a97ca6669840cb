#!/usr/bin/env python3
"""Kit mismatch of the ipg_cell sink and source mirrors at tt_mm, 27 C, 1.8 V."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from scipy import stats

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from klomp.kit import spice_lib  # noqa: E402

SUPPLY = 1.8
TEMPERATURE = 27
FINGERS = 11
FINGER_CURRENT = 20e-6
UNIT_CURRENT = FINGERS * FINGER_CURRENT
SAMPLES = 200
LIMIT = 0.15
LOBES = (6, 14)
CAMPAIGNS = 20000
CAMPAIGN_SEED = 2718

# The kit scales each device's mismatch draw by 1/sqrt(l*w*mult), and mult
# reaches no other part of the model, so a huge mult gives a finger that sits
# exactly at its nominal threshold.
IDEAL_MULT = "1e12"

# Parsing grows with the square of the instance count (about 10 s for 1100
# kit instances, 75 s for 2200), so every run is kept near 700 instances.
INSTANCES_PER_RUN = 700
PARALLEL_RUNS = 2


@dataclass(frozen=True)
class Device:
    cell: str
    w: float
    l: float
    drain: float
    polarity: str


NMOS = Device("sky130_fd_pr__nfet_01v8", 0.91, 0.40, 0.66, "n")
PMOS = Device("sky130_fd_pr__pfet_01v8", 1.82, 0.20, SUPPLY - 1.0, "p")
PMOS_SHORT = Device("sky130_fd_pr__pfet_01v8", 2.02, 0.18, SUPPLY - 1.0, "p")


@dataclass(frozen=True)
class Bench:
    key: str
    label: str
    device: Device
    diode_fingers: int
    cells: int
    ideal_diode: bool
    seed: int

    def instances(self):
        return self.diode_fingers + self.cells * FINGERS

    def copies_per_run(self):
        return max(1, INSTANCES_PER_RUN // self.instances())


BENCHES = (
    Bench("a", "NMOS sink, 1-finger diode at 20 uA", NMOS, 1, 1, False, 1000),
    Bench("b", "PMOS source, 1-finger diode at 20 uA", PMOS, 1, 1, False, 2000),
    Bench("c_n", "NMOS cells from a mismatch-free diode", NMOS, 1, sum(LOBES), True, 3000),
    Bench("c_p", "PMOS cells from a mismatch-free diode", PMOS, 1, sum(LOBES), True, 4000),
    Bench("d", "NMOS sink, 8-finger diode at 160 uA", NMOS, 8, 1, False, 5000),
    Bench("b2", "PMOS source of 2.02/0.18, 1-finger diode at 20 uA", PMOS_SHORT, 1, 1, False, 6000),
)


def copy_netlist(bench, copy):
    device = bench.device
    size = f"w={device.w:g} l={device.l:g}"
    rail = "0" if device.polarity == "n" else "vdd"
    reference = bench.diode_fingers * FINGER_CURRENT
    gate = f"g{copy}"
    lines = []

    if device.polarity == "n":
        lines.append(f"iref{copy} vdd {gate} {reference:g}")
    else:
        lines.append(f"iref{copy} {gate} 0 {reference:g}")
    extra = f" mult={IDEAL_MULT}" if bench.ideal_diode else ""
    for finger in range(bench.diode_fingers):
        lines.append(f"xd{copy}_{finger} {gate} {gate} {rail} {rail} {device.cell} {size}{extra}")

    for cell in range(bench.cells):
        drain = f"d{copy}_{cell}"
        lines.append(f"vo{copy}_{cell} {drain} 0 {device.drain:g}")
        for finger in range(FINGERS):
            lines.append(f"xc{copy}_{cell}_{finger} {drain} {gate} {rail} {rail} {device.cell} {size}")
    return lines


def deck(bench, run, copies):
    lines = [
        f"* bias mismatch, bench {bench.key}, run {run}",
        f".lib {spice_lib()} tt_mm",
        f".option seed={bench.seed + run}",
        f".temp {TEMPERATURE}",
        f"vdd vdd 0 {SUPPLY:g}",
    ]
    for copy in range(copies):
        lines += copy_netlist(bench, copy)

    probes = [f"i(vo{copy}_{cell})" for copy in range(copies) for cell in range(bench.cells)]
    lines += [".control", "op"]
    lines += ["print " + " ".join(probes[start:start + 10]) for start in range(0, len(probes), 10)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def simulate(bench, run, copies, work):
    text, probes = deck(bench, run, copies)
    path = Path(work) / f"{bench.key}_{run:03d}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    values = dict(re.findall(r"^(i\(\S+\))\s*=\s*(\S+)", log, re.M))
    missing = [probe for probe in probes if probe not in values]
    if result.returncode != 0 or missing:
        tail = " | ".join(log.strip().splitlines()[-4:])
        raise RuntimeError(f"bench {bench.key} run {run}: ngspice exit {result.returncode}, "
                           f"{len(missing)} currents missing: {tail}")

    # a sink draws current out of the + node of its drain source
    sign = -1.0 if bench.device.polarity == "n" else 1.0
    currents = np.array([sign * float(values[probe]) for probe in probes])
    return currents.reshape(copies, bench.cells)


def sample_bench(bench, samples, pool, work):
    per_run = bench.copies_per_run()
    runs = [(run, min(per_run, samples - start)) for run, start in enumerate(range(0, samples, per_run))]
    futures = [pool.submit(simulate, bench, run, copies, work) for run, copies in runs]
    return futures, len(runs)


def relative_sigma(values):
    return float(np.std(values, ddof=1) / np.mean(values))


def sigma_interval(sigma, count):
    low = sigma * math.sqrt((count - 1) / stats.chi2.ppf(0.975, count - 1))
    high = sigma * math.sqrt((count - 1) / stats.chi2.ppf(0.025, count - 1))
    return low, high


def lobe_error(currents, planned):
    gain = (currents @ planned) / (planned @ planned)
    return np.max(np.abs(currents / (gain[..., None] * planned) - 1.0), axis=-1)


def campaigns(diode_sigma, lobe_sigma, planned, samples, rng):
    # every line has its own diode, lines independent
    shape = (CAMPAIGNS, samples, len(planned))
    errors = rng.standard_normal(shape) * diode_sigma + rng.standard_normal(shape) * lobe_sigma
    return lobe_error(planned * (1.0 + errors), planned).max(axis=1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples a bench")
    parser.add_argument("--keep", type=Path, help="leave the decks in this folder")
    args = parser.parse_args()

    # simulation
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="klomp-mismatch-") as scratch:
        work = args.keep or Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            pending = {bench.key: sample_bench(bench, args.samples, pool, work) for bench in BENCHES}
            samples = {key: np.vstack([future.result() for future in futures])
                       for key, (futures, _) in pending.items()}
    elapsed = time.monotonic() - started
    run_count = sum(count for _, count in pending.values())

    with open(HERE / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "sample", "cell", "current_uA"])
        for key, table in samples.items():
            for sample, row in enumerate(table):
                for cell, current in enumerate(row):
                    writer.writerow([key, sample, cell, f"{current * 1e6:.5f}"])

    # quantities
    rows = []

    def add(name, currents, planned):
        sigma = relative_sigma(currents)
        rows.append((name, sigma, len(currents), float(np.mean(currents) / planned)))
        return sigma

    mirror = {bench.key: add(bench.label, samples[bench.key][:, 0], UNIT_CURRENT)
              for bench in BENCHES if not bench.ideal_diode}
    cell_sigma, lobe_sigma = {}, {}
    for polarity, key in (("NMOS", "c_n"), ("PMOS", "c_p")):
        cells = samples[key]
        cell_sigma[polarity] = add(f"{polarity} one cell, mismatch-free diode", cells.ravel(), UNIT_CURRENT)
        lobe_sigma[polarity] = {}
        start = 0
        for count in LOBES:
            lobe = cells[:, start:start + count].sum(axis=1)
            lobe_sigma[polarity][count] = add(f"{polarity} {count}-cell lobe, mismatch-free diode", lobe,
                                              count * UNIT_CURRENT)
            start += count

    diode_sigma = {
        "NMOS": math.sqrt(max(mirror["a"] ** 2 - cell_sigma["NMOS"] ** 2, 0.0)),
        "PMOS": math.sqrt(max(mirror["b"] ** 2 - cell_sigma["PMOS"] ** 2, 0.0)),
    }
    diode_eight = math.sqrt(max(mirror["d"] ** 2 - cell_sigma["NMOS"] ** 2, 0.0))

    print(f"{run_count} ngspice runs, {PARALLEL_RUNS} at once, in {elapsed:.0f} s")
    print()
    print(f"{'quantity':58s} {'sigma %':>8s} {'95% interval':>14s} {'samples':>8s} {'mean/planned':>13s}")
    for name, sigma, count, mean in rows:
        low, high = sigma_interval(sigma, count)
        print(f"{name:58s} {100 * sigma:8.2f} {100 * low:6.2f} - {100 * high:5.2f} {count:8d} {mean:13.4f}")
    print()
    print("diode share of the mirror sigma, sqrt(mirror^2 - cell^2):")
    print(f"  NMOS 1 finger   {100 * diode_sigma['NMOS']:.2f} %")
    print(f"  NMOS 8 fingers  {100 * diode_eight:.2f} %  (1 finger / sqrt(8) gives "
          f"{100 * diode_sigma['NMOS'] / math.sqrt(8):.2f} %)")
    print(f"  PMOS 1 finger   {100 * diode_sigma['PMOS']:.2f} %")

    # DAC lobe error
    lines = (("NMOS", 14), ("NMOS", 6), ("PMOS", 14), ("PMOS", 6))
    planned = np.array([count for _, count in lines], dtype=float)
    lobe_part = np.array([lobe_sigma[polarity][count] for polarity, count in lines])
    diode_part = np.array([diode_sigma[polarity] for polarity, _ in lines])
    rng = np.random.default_rng(CAMPAIGN_SEED)
    print()
    print(f"worst lobe error over 4 lobes, {CAMPAIGNS} campaigns, diode of k fingers at k x 20 uA:")
    print(f"{'k':>4s} {'uA':>5s} {'8 samples: median':>18s} {'99%':>6s} {'P>15%':>7s}"
          f" {'40 samples: median':>19s} {'99%':>6s} {'P>15%':>7s}")
    worst = {}
    for fingers in (1, 2, 4, 8, 11, 16, 22):
        sigma = diode_part / math.sqrt(fingers)
        fields = [f"{fingers:4d} {fingers * 20:5d}"]
        for count in (8, 40):
            result = campaigns(sigma, lobe_part, planned, count, rng)
            worst[(fingers, count)] = result
            fields.append(f"{100 * np.median(result):17.1f}% {100 * np.quantile(result, 0.99):5.1f}%"
                         f" {np.mean(result > LIMIT):7.4f}")
        print(" ".join(fields))

    # plot
    figure, axes = plt.subplots(2, 3, figsize=(13, 7.5))
    labels = {bench.key: bench.label for bench in BENCHES}
    for axis, key in ((axes[0, 0], "a"), (axes[0, 1], "b"), (axes[0, 2], "d")):
        values = samples[key][:, 0]
        axis.hist(100 * (values / np.mean(values) - 1), bins=30, color="tab:blue",
                  label=f"sigma {100 * relative_sigma(values):.2f} %")
        axis.set_title(f"({key}) {labels[key]}", fontsize=9)
        axis.set_xlabel("cell current error, %")
    values = samples["b2"][:, 0]
    axes[0, 1].hist(100 * (values / np.mean(values) - 1), bins=30, histtype="step", color="black",
                    label=f"2.02/0.18 fingers, sigma {100 * relative_sigma(values):.2f} %")
    for axis in axes[0]:
        axis.legend(fontsize=8)
    for axis, key, polarity in ((axes[1, 0], "c_n", "NMOS"), (axes[1, 1], "c_p", "PMOS")):
        start = 0
        for count, colour in zip(LOBES, ("tab:orange", "tab:green")):
            lobe = samples[key][:, start:start + count].sum(axis=1)
            axis.hist(100 * (lobe / np.mean(lobe) - 1), bins=30, alpha=0.6, color=colour,
                      label=f"{count} cells, sigma {100 * relative_sigma(lobe):.2f} %")
            start += count
        axis.set_title(f"(c) {polarity} lobe sums, mismatch-free diode", fontsize=9)
        axis.set_xlabel("lobe current error, %")
        axis.legend(fontsize=8)
    axis = axes[1, 2]
    for fingers, colour in ((1, "tab:red"), (4, "tab:purple"), (8, "tab:gray")):
        axis.hist(100 * worst[(fingers, 40)], bins=60, histtype="step", color=colour,
                  label=f"{fingers}-finger diode", density=True)
    axis.axvline(100 * LIMIT, color="black", linestyle="--", label="limit")
    axis.set_title("worst lobe error over 40 samples (numpy model)", fontsize=9)
    axis.set_xlabel("worst lobe error, %")
    axis.legend(fontsize=8)
    for axis in axes.ravel():
        axis.grid(alpha=0.3)
    figure.suptitle(f"sky130 tt_mm, {TEMPERATURE} C, {SUPPLY} V, {args.samples} samples a bench")
    figure.tight_layout()
    figure.savefig(HERE / "sigma.png", dpi=110)


if __name__ == "__main__":
    main()
