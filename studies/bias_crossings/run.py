#!/usr/bin/env python3
"""The extracted bias bench at the crossings of crossings.toml, one table row a crossing."""

import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CONFIG = HERE / "crossings.toml"
VALUES = ROOT / "build/signoff/crossings.sim.bias/spec/values.csv"
TABLE = HERE / "crossings.csv"

# (row, column heading, worst is the largest)
COLUMNS = (
    ("bias_p_line", "P line (%)", True),
    ("bias_n_line", "N line (%)", True),
    ("bias_pn", "P/N (%)", True),
    ("bias_feed_headroom", "feed headroom (mV)", False),
    ("bias_nloop_input", "N loop input (mV)", False),
    ("bias_ploop_input", "P loop input (mV)", False),
    ("bias_nloop_phase", "N loop phase (deg)", False),
    ("bias_ploop_phase", "P loop phase (deg)", False),
    ("bias_sink_level", "sink level (mV)", True),
    ("bias_source_level", "source level (mV)", True),
    ("bias_vbp_big_cap", "VBP_BIG (pF)", False),
    ("bias_vbp_small_cap", "VBP_SMALL (pF)", False),
    ("bias_vbn_big_cap", "VBN_BIG (pF)", False),
    ("bias_vbn_small_cap", "VBN_SMALL (pF)", False),
    ("bias_current", "current (uA)", True),
)


def bars():
    """{row: [(kind, bar)]} of every bias row, the tighter 2% rows under the figure's own row."""
    config = tomllib.loads((ROOT / "signoff/ipg.toml").read_text())
    by_figure = defaultdict(list)
    for row in config["spec"]:
        for kind in ("max", "min"):
            if kind in row:
                by_figure[row["figure"]].append((kind, float(row[kind])))
    return {row["name"]: by_figure[row["figure"]] for row in config["spec"] if row["name"].startswith("bias_")}


def crossings():
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    return [corner for corner in corners if corner["name"].startswith("x_")]


def run(names):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "bias", "--corner", ",".join(names)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    check_run(done.returncode, done.stdout, done.stderr, VALUES.exists())
    return done.stdout


def check_run(returncode, stdout, stderr, have_values):
    """signoff sim exits 1 when a row misses, which is a result here; anything else it cannot judge is not."""
    verdicts = [re.match(r"row \w+, ([a-z ]+):", line) for line in stdout.splitlines() if line.startswith("row ")]
    judged = bool(verdicts) and all(verdict and verdict[1] in ("met", "missed") for verdict in verdicts)
    missed = any(verdict and verdict[1] == "missed" for verdict in verdicts)
    if have_values and judged and (returncode == 0 or (returncode == 1 and missed)):
        return
    raise SystemExit(f"signoff sim failed ({returncode}):\n{stdout[-3000:]}{stderr[-2000:]}")


def worst(values, largest):
    if not values or not all(math.isfinite(value) for value in values):
        raise SystemExit(f"values not all finite: {values}")
    return max(values) if largest else min(values)


def read_values(path):
    """{(row, corner): [value]} from the values.csv of signoff sim."""
    found = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if None in record.values() or None in record:
                raise ValueError(f"{path}: a line with the wrong number of fields: {record}")

            # only the extracted cell counts
            if record["netlist"] != "layout":
                continue
            corner = record["where"].split()[0]
            found[(record["row"], corner)].append(float(record["value"]))
    return found


def tabulate(corners, found, limits, log):
    """One table entry a crossing, with its worst value of every column, and the misses against the bars."""
    table = []
    misses = []
    for corner in corners:
        name = corner["name"]
        entry = {"crossing": name, "process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"],
                 "res": corner.get("res", "typical")}
        for row, heading, largest in COLUMNS:
            values = found.get((row, name))
            if not values:
                raise SystemExit(f"no value of {row} at {name}; see the signoff log:\n{log[-3000:]}")
            value = worst(values, largest)
            entry[heading] = value
            for kind, bar in limits[row]:
                if (kind == "max" and value > bar) or (kind == "min" and value < bar):
                    misses.append(f"{name} {row} {value:.4g} against {kind} {bar:g}")
        table.append(entry)
    return table, misses


def main():
    started = time.time()
    corners = crossings()
    names = [corner["name"] for corner in corners]
    log = run(names)
    table, misses = tabulate(corners, read_values(VALUES), bars(), log)

    with TABLE.open("w", newline="") as handle:
        handle.write("# written by studies/bias_crossings/run.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        for entry in table:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value
                             for key, value in entry.items()})

    headings = ["process", "temp", "vdd", "res"] + [heading for _, heading, _ in COLUMNS]
    print(" | ".join(headings))
    for entry in table:
        print(" | ".join(f"{entry[key]:.4g}" if isinstance(entry[key], float) else str(entry[key])
                         for key in headings))
    print("misses:" if misses else "misses: none")
    for miss in misses:
        print("  " + miss)
    print(f"{len(names)} crossings, {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
