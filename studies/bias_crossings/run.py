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
from typing import NamedTuple

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CONFIG = HERE / "crossings.toml"
LIMITS = ROOT / "signoff/ipg.toml"
VALUES = ROOT / "build/signoff/crossings.sim.bias/spec/values.csv"
TABLE = HERE / "crossings.csv"

# (row, column heading)
COLUMNS = (
    ("bias_p_line", "P line (%)"),
    ("bias_n_line", "N line (%)"),
    ("bias_pn", "P/N (%)"),
    ("bias_feed_headroom", "feed headroom (mV)"),
    ("bias_nloop_input", "N loop input (mV)"),
    ("bias_ploop_input", "P loop input (mV)"),
    ("bias_nloop_phase", "N loop phase (deg)"),
    ("bias_ploop_phase", "P loop phase (deg)"),
    ("bias_sink_level", "sink level (mV)"),
    ("bias_source_level", "source level (mV)"),
    ("bias_vbp_big_cap", "VBP_BIG (pF)"),
    ("bias_vbp_small_cap", "VBP_SMALL (pF)"),
    ("bias_vbn_big_cap", "VBN_BIG (pF)"),
    ("bias_vbn_small_cap", "VBN_SMALL (pF)"),
    ("bias_current", "current (uA)"),
)


class Row(NamedTuple):
    figure: str
    unit: str
    own: tuple
    bars: tuple


def bars(config=LIMITS):
    """{row: Row} of every spec row, with its own bars and every bar on its figure, the 2% rows included.

    Each bar is (kind, bar), and ends() gives the ends at which a row is judged. The floorplan
    table and the loops study take their bars from here as well.
    """
    try:
        specs = tomllib.loads(Path(config).read_text())["spec"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"cannot read the bars of {config}: {error.__class__.__name__} {error}") from None
    if not isinstance(specs, list) or not specs or not all(isinstance(row, dict) for row in specs):
        raise SystemExit(f"{config}: spec is not a list of rows")

    found = {}
    by_figure = defaultdict(list)
    for row in specs:
        name, figure = row.get("name"), row.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str):
            raise SystemExit(f"{config}: a spec row without a name or figure: {row}")
        if name in found:
            raise SystemExit(f"{config}: two spec rows named {name}")

        own = []
        for kind in ("max", "min"):
            bar = row.get(kind)
            if bar is None:
                continue
            if isinstance(bar, bool) or not isinstance(bar, (int, float)) or not math.isfinite(bar):
                raise SystemExit(f"{config}: row {name} has {kind} = {bar!r}")
            own.append((kind, float(bar)))
        if not own:
            raise SystemExit(f"{config}: row {name} has neither a max nor a min")
        found[name] = (figure, str(row.get("unit", "")), tuple(own))
        by_figure[figure] += own

    return {name: Row(figure, unit, own, tuple(by_figure[figure])) for name, (figure, unit, own) in found.items()}


def ends(pairs):
    """The ends at which values meet the bars of pairs: the largest value for a max, the least for a min, or both."""
    kinds = {kind for kind, _ in pairs}
    if not kinds or not kinds <= {"max", "min"}:
        raise SystemExit(f"no max or min among the bars {pairs}")
    return tuple(kind for kind in ("max", "min") if kind in kinds)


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
    """One table entry a crossing, with the worst value of every column, and the misses against the bars.

    A row judged at both ends shows (least, largest).
    """
    table = []
    misses = []
    for corner in corners:
        name = corner["name"]
        entry = {"crossing": name, "process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"],
                 "res": corner.get("res", "typical")}
        for row, heading in COLUMNS:
            values = found.get((row, name))
            if not values:
                raise SystemExit(f"no value of {row} at {name}; see the signoff log:\n{log[-3000:]}")
            if row not in limits:
                raise SystemExit(f"no bar on {row}")
            at_end = {kind: worst(values, kind == "max") for kind in ends(limits[row].bars)}
            if len(at_end) == 2:
                entry[heading] = (at_end["min"], at_end["max"])
            else:
                (entry[heading],) = at_end.values()
            for kind, bar in limits[row].bars:
                value = at_end[kind]
                if (kind == "max" and value > bar) or (kind == "min" and value < bar):
                    misses.append(f"{name} {row} {value:.4g} against {kind} {bar:g}")
        table.append(entry)
    return table, misses


def cell(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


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
            writer.writerow({key: cell(value) for key, value in entry.items()})

    headings = ["process", "temp", "vdd", "res"] + [heading for _, heading in COLUMNS]
    print(" | ".join(headings))
    for entry in table:
        print(" | ".join(cell(entry[key]) for key in headings))
    print("misses:" if misses else "misses: none")
    for miss in misses:
        print("  " + miss)
    print(f"{len(names)} crossings, {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
