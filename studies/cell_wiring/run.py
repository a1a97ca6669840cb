#!/usr/bin/env python3
"""Effective source and sink wiring of ipg_cell, from signoff's rc-extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from klomp import devices  # noqa: E402
from klomp.cells import ipg_cell  # noqa: E402
from klomp.kit import DEFAULT_KIT, KlompError, magic_tech  # noqa: E402
from klomp.layout.layers import gds_layer  # noqa: E402

NETLIST = ROOT / "build/signoff/ipg/netlists/ipg_cell.spice"

# port, gate of the devices it feeds, the device role in the stack
PATHS = (
    ("VDD", "VBP", "source"),
    ("VSS", "VBN", "sink"),
    ("OUT", "SP", "pswitch"),
    ("OUT", "SN", "nswitch"),
)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def spice_number(text, line):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)[fF]?", text)
    if not found:
        raise ValueError(f"unreadable value {text}: {line}")
    return float(found[1]) * SUFFIX.get(found[2].lower(), 1.0)


def coupling(capacitors, first, second):
    """Total capacitance in farad between two nets."""
    return sum(value for a, b, value in capacitors
               if {net_of(a), net_of(b)} == {first, second})


def read_netlist(text):
    """Resistors (a, b, ohm), devices (drain, gate, source, bulk) and capacitors (a, b, farad) of one flat subcircuit."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    resistors, transistors, capacitors = [], [], []
    for line in lines:
        if line[0] in "*.":
            continue
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise ValueError(f"resistor without a value: {line}")
            value = float(fields[3])
            if not value > 0:
                raise ValueError(f"resistor of {value} ohm: {line}")
            resistors.append((fields[1], fields[2], value))
        elif kind == "X":
            if len(fields) < 6:
                raise ValueError(f"device line too short: {line}")
            transistors.append(tuple(fields[1:5]))
        elif kind == "C":
            if len(fields) < 4:
                raise ValueError(f"capacitor without a value: {line}")
            capacitors.append((fields[1], fields[2], spice_number(fields[3], line)))
        else:
            raise ValueError(f"unexpected line: {line}")
    if not resistors:
        raise ValueError("no resistors: was the cell extracted with parasitics = \"rc\"?")
    return resistors, transistors, capacitors


def net_of(node):
    return node.split("__")[0]


def effective_resistance(resistors, port, terminals):
    """Mean drop at the terminals per ampere when each draws an equal share from the port.

    This is the series resistance that shifts the mean gate drive of devices
    fed in parallel from the port. The worst terminal's drop is returned too.
    """
    if not terminals:
        raise ValueError(f"no device terminals on {port}")
    nodes = sorted({node for a, b, _ in resistors for node in (a, b) if net_of(node) == net_of(port)})
    index = {node: position for position, node in enumerate(nodes)}
    if port not in index:
        raise ValueError(f"port {port} is not a node of the resistor network")
    missing = [node for node in terminals if node not in index and node != port]
    if missing:
        raise ValueError(f"terminals not on the network of {port}: {', '.join(missing)}")
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if net_of(a) != net_of(port) or net_of(b) != net_of(port):
            continue
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    drawn = np.zeros(len(nodes))
    for node in terminals:
        if node != port:
            drawn[index[node]] += 1 / len(terminals)
    free = [position for position in range(len(nodes)) if position != index[port]]
    drop = np.zeros(len(nodes))
    drop[free] = np.linalg.solve(conductance[np.ix_(free, free)], drawn[free])
    drops = [drop[index[node]] if node != port else 0.0 for node in terminals]
    return float(np.mean(drops)), float(np.max(drops))


def path_terminals(transistors, port, gate):
    """Source or drain nodes on the port's net of the devices whose gate is on gate."""
    found = []
    for drain, gate_node, source, _ in transistors:
        if net_of(gate_node) != gate:
            continue
        found += [node for node in (drain, source) if net_of(node) == port]
    return found


def contact_ohms(kit=DEFAULT_KIT):
    """Resistance of one cut of each contact type, from the kit's Magic tech file (milliohm there)."""
    tech = magic_tech(kit)
    text = tech.read_text()
    start = text.find("style ngspice variants ()")
    if start < 0:
        raise KlompError(f"{tech}: no ngspice extraction style")
    values = {}
    for name, milliohm in re.findall(r"^\s*contact\s+(\S+)\s+(\d+)\s*$", text[start:], re.M):
        for type_name in name.split(","):
            values.setdefault(type_name, int(milliohm) / 1000)
    for needed in ("pdc", "ndc", "mcon", "m2c"):
        if needed not in values:
            raise KlompError(f"{tech}: no contact resistance for {needed}")
    return values


def stripe_cuts(path, kit=DEFAULT_KIT):
    """licon and mcon cuts on each source/drain stripe of a drawn device, left to right."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        index = layout.find_layer(*gds_layer(name, "drawing", kit))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    diff, met1 = region("diff"), region("met1").merged()
    stripes = sorted(met1.interacting(diff).each(), key=lambda polygon: polygon.bbox().left)
    counts = []
    for stripe in stripes:
        area = db.Region(stripe)
        counts.append({cut: region(cut).inside(area).count() for cut in ("licon", "mcon")})
    return counts


def share_factor(stripe_fingers):
    """Mean terminal drop over fingers, in units of one stripe's resistance times the total current."""
    fingers = sum(stripe_fingers)
    return sum(count * count for count in stripe_fingers) / fingers ** 2


def hand_contacts(role, port, contacts, kit=DEFAULT_KIT):
    """Contact part of a port's wiring: licon, mcon and via1 cuts of its stripes, shared as drawn."""
    _, variant, _, slots = next(entry for entry in ipg_cell.STACK if entry[0] == role)
    path = devices.draw([variant], kit=kit)[variant]
    cuts = stripe_cuts(path, kit)
    if port not in slots:
        raise KlompError(f"{role} has no stripes on {port}")
    # even stripes carry the net of the device's upper slot, odd ones its lower one
    chosen = list(range(slots.index(port), len(cuts), 2))
    fingers = variant.fingers
    serve = [sum(1 for finger in (index - 1, index) if 0 <= finger < fingers) for index in chosen]
    diff_contact = contacts["pdc"] if variant.device.startswith("pfet") else contacts["ndc"]
    rows = ipg_cell.via_rows(variant.w)
    per_stripe = [diff_contact / cuts[index]["licon"] + contacts["mcon"] / cuts[index]["mcon"] + contacts["m2c"] / rows
                  for index in chosen]
    if len(set(round(value, 6) for value in per_stripe)) != 1:
        raise KlompError(f"{role}: stripes with unequal cuts {per_stripe}")
    return per_stripe[0] * share_factor(serve), per_stripe[0], serve


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="rc-extracted ipg_cell netlist")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        print(f"run.py: no extracted netlist {path} (run signoff with parasitics = \"rc\" first)", file=sys.stderr)
        return 2
    resistors, transistors, capacitors = read_netlist(path.read_text())
    contacts = contact_ohms()

    print("| port | devices | extracted (ohm) | worst finger (ohm) | contacts, hand calculation (ohm) | contact share |")
    print("|---|---|---|---|---|---|")
    for port, gate, role in PATHS:
        terminals = path_terminals(transistors, port, gate)
        if len(terminals) != ipg_cell.FINGERS:
            raise SystemExit(f"run.py: {len(terminals)} terminals of {role} on {port}, not {ipg_cell.FINGERS}")
        mean, worst = effective_resistance(resistors, port, terminals)
        hand, _, _ = hand_contacts(role, port, contacts)
        print(f"| {port} | {role} | {mean:.2f} | {worst:.2f} | {hand:.2f} | {100 * hand / mean:.0f}% |")

    # wiring that couples each gate line to the nodes a turn-on swings
    print()
    print("| gate line | to drain node (fF) | to switch gate (fF) |")
    print("|---|---|---|")
    for line, drain, switch in (("VBP", "px", "SP"), ("VBN", "ny", "SN")):
        print(f"| {line} | {1e15 * coupling(capacitors, line, drain):.2f} | {1e15 * coupling(capacitors, line, switch):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
