#!/usr/bin/env python3
"""Every bias row at the seven CI corners, column layout against dense, as an RST table."""

import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CORNERS = ("tt", "ss_cold_low", "ss_hot_low", "sf_cold_low", "fs_hot_low", "ff_hot_high", "ff_cold_high")


class TableError(Exception):
    pass


def rows(config=ROOT / "signoff/ipg.toml"):
    """[(name, unit, worst is the largest, limit)] of the bench's bias rows, in the configuration's order.

    A row judged at both ends has None for its worst.
    """
    try:
        limits = CROSSINGS.bars(config)
    except SystemExit as error:
        raise TableError(str(error)) from None

    found = []
    for name, row in limits.items():
        if not name.startswith("bias_") or row.figure.endswith(".area_um2"):
            continue
        sides = CROSSINGS.ends(row.own)
        largest = None if len(sides) == 2 else sides == ("max",)
        limit = ", ".join(f"{sign} {bar:g}" for key, sign in (("min", ">="), ("max", "<="))
                          for kind, bar in row.own if kind == key)
        found.append((name, row.unit, largest, limit))
    if not found:
        raise TableError(f"no bias rows in {config}")
    return found


def _crossings():
    """The crossings study, whose bars, reader and worst value this table shares."""
    spec = importlib.util.spec_from_file_location("bias_crossings", ROOT / "studies/bias_crossings/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CROSSINGS = _crossings()


def read(path):
    """{(row, corner): [values of the extracted cell at every point]} of a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    try:
        return CROSSINGS.read_values(path)
    except (KeyError, ValueError) as error:
        raise TableError(f"{path}: {error.__class__.__name__} {error}") from None


def worst(values, largest):
    """The value furthest into the row's bar; a two-sided row gives its range."""
    try:
        if largest is None:
            return (CROSSINGS.worst(values, False), CROSSINGS.worst(values, True))
        return CROSSINGS.worst(values, largest)
    except SystemExit as error:
        raise TableError(str(error)) from None


def cell(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def table(old_path, new_path, config=ROOT / "signoff/ipg.toml", labels=("columns", "dense")):
    old, new = read(old_path), read(new_path)
    if len(labels) != 2 or not all(labels) or labels[0] == labels[1]:
        raise TableError(f"two different layout labels are needed, not {labels}")
    lines = [f".. Written by studies/bias_floorplan/table.py from {Path(old_path).name} and {Path(new_path).name}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit", "     - layout"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, unit, largest, limit in rows(config):
        for label, values in zip(labels, (old, new)):
            missing = [corner for corner in CORNERS if (name, corner) not in values]
            if missing:
                raise TableError(f"{name} has no value at {', '.join(missing)} in the {label} run")
            lines.append(f"   * - {name} ({unit})" if label == labels[0] else "   * -")
            lines.append(f"     - {limit}" if label == labels[0] else "     -")
            lines.append(f"     - {label}")
            lines += [f"     - {cell(worst(values[(name, corner)], largest))}" for corner in CORNERS]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 5):
        print("usage: table.py OLD_VALUES.csv NEW_VALUES.csv [OLD_LABEL NEW_LABEL]", file=sys.stderr)
        return 2
    try:
        labels = tuple(argv[3:5]) if len(argv) == 5 else ("columns", "dense")
        sys.stdout.write(table(argv[1], argv[2], labels=labels))
    except TableError as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
