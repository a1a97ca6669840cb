"""ipg_cell, the unit current cell of the impulse generator DAC."""

from dataclasses import dataclass

import klayout.db as db

from .. import devices
from ..kit import DEFAULT_KIT, KlompError
from ..layout.device import device_metal
from ..layout.draw import Canvas, box
from ..layout.rules import (CUTS, NWELL_ENCLOSE_NTAP, NWELL_ENCLOSE_PDIFF, NWELL_SPACE_NDIFF,
                            TAP_LICON_ENCLOSURE, WIRES)

FINGERS = 11
PORTS = ("VDD", "VSS", "OUT", "VBP", "VBN", "SP", "SN")


def _fingers(size):
    return devices.Variant(size.device, size.w, size.l, FINGERS)


# From the top down. Each device has two met2 strap slots across its
# stripes: the net of its upper slot and of its lower one.
STACK = (
    ("source", _fingers(devices.IPG_SOURCE), "VBP", ("VDD", "px")),
    ("pswitch", _fingers(devices.IPG_PSWITCH), "SP", ("px", "OUT")),
    ("nswitch", _fingers(devices.IPG_NSWITCH), "SN", ("OUT", "ny")),
    ("sink", _fingers(devices.IPG_SINK), "VBN", ("ny", "VSS")),
)

# finger sizes the benches read, for the cell's replicas and the feed mirrors
BENCH_SIZES = (
    ("src", devices.IPG_SOURCE),
    ("psw", devices.IPG_PSWITCH),
    ("nsw", devices.IPG_NSWITCH),
    ("sink", devices.IPG_SINK),
    ("feedn", devices.FEED_N),
    ("cascn", devices.CASCODE_N),
    ("feedp", devices.FEED_P),
    ("unitfeedp", devices.UNIT_BENCH_FEED_P),
)


def spice_params():
    """The .param deck of BENCH_SIZES that the benches include."""
    return "".join(f".param {name}_w={size.w:g} {name}_l={size.l:g}\n" for name, size in BENCH_SIZES)


VIA = CUTS["via"]
VIA_PAD = VIA["size"] + 2 * VIA["enc_below"]        # met1 pad of a stripe via, across the stripe
STRAP_END = VIA["size"] / 2 + VIA["enc_above_end"]  # met2 strap past its end via's centre
TAP = CUTS["licon"]["size"] + 2 * TAP_LICON_ENCLOSURE    # tap strip height, one licon row
GAP = 0.40           # between device boxes
WELL_GAP = 0.90      # between the PMOS and NMOS device boxes
TAP_GAP = 0.30       # device box to tap strip
SIDE = 0.20          # device or gate joiner to cell edge
JOINER = 0.20        # width of the met1 that joins a device's gate pads


def slot_height(rows):
    """A met2 strap slot holding rows of via1 with their end enclosure."""
    return rows * VIA["size"] + (rows - 1) * VIA["space"] + 2 * VIA["enc_above_end"]


def via_rows(diff_height):
    """The most via1 rows a slot can hold while two slots fit the stripes met2 spacing apart."""
    rows = 0
    while 2 * slot_height(rows + 1) + WIRES["met2"]["space"] <= diff_height + 1e-9:
        rows += 1
    if rows == 0:
        raise KlompError(f"no room for two strap slots on a {diff_height:g} um stripe")
    return rows


@dataclass
class Placed:
    role: str
    gate: str
    slots: tuple
    metal: object


def _gate_rows(metal):
    """The pad rows above and below the stripes, as boxes spanning each row."""
    rows = {}
    top = metal.diff.top
    for pad in metal.gate_pads:
        key = "top" if pad.bottom > top - 1e-6 else "bottom"
        rows.setdefault(key, []).append(pad)
    spans = {}
    for key, pads in rows.items():
        span = pads[0]
        for pad in pads[1:]:
            span = span + pad
        spans[key] = span
    return spans


def build(out, kit=DEFAULT_KIT):
    variants = [variant for _, variant, _, _ in STACK]
    paths = devices.draw(variants, kit=kit)
    canvas = Canvas("ipg_cell", kit)

    # device stack, top down, centred on x = 0
    metals = [device_metal(paths[variant], variant.fingers, kit) for _, variant, _, _ in STACK]
    y = 0.0
    placed = []
    for index, ((role, variant, gate, slots), metal) in enumerate(zip(STACK, metals)):
        if index:
            y -= WELL_GAP if role == "nswitch" else GAP
        centre = y - metal.bbox.top
        canvas.place(paths[variant], 0.0, centre, what=role)
        placed.append(Placed(role, gate, slots, metal.transformed(db.DTrans(0.0, centre))))
        y = centre + metal.bbox.bottom

    # gate pads joined by met1 rows and a joiner on the left
    joiner_right = min(p.metal.stripes[0].center().x for p in placed) - VIA_PAD / 2 - WIRES["met1"]["space"]
    joiner_left = joiner_right - JOINER
    gate_joiners = {}
    for item in placed:
        rows = _gate_rows(item.metal)
        if set(rows) != {"top", "bottom"}:
            raise KlompError(f"{item.role}: gate pads not found above and below the stripes")
        for row in rows.values():
            canvas.rect("met1", box(joiner_left, row.bottom, row.right, row.top), what=f"{item.gate} row")
        joiner = box(joiner_left, rows["bottom"].bottom, joiner_right, rows["top"].top)
        canvas.rect("met1", joiner, what=f"{item.gate} joiner")
        gate_joiners[item.gate] = joiner

    # source and drain straps
    straps = {}
    for item in placed:
        stripes = item.metal.stripes
        slot = slot_height(via_rows(item.metal.diff.height()))
        upper = (item.metal.diff.top - slot, item.metal.diff.top)
        lower = (item.metal.diff.bottom, item.metal.diff.bottom + slot)
        # even stripes carry the upper net, odd ones the lower net
        for parity, (bottom, top), net in ((0, upper, item.slots[0]), (1, lower, item.slots[1])):
            chosen = stripes[parity::2]
            for stripe in chosen:
                canvas.via("via", box(stripe.left, bottom, stripe.right, top), what=f"{net} via",
                           enclose_x=VIA["enc_below"])
            left = chosen[0].center().x - STRAP_END
            right = chosen[-1].center().x + STRAP_END
            middle = (bottom + top) / 2
            strap = canvas.strap("met2", (left, middle), (right, middle), top - bottom, what=f"{net} strap")
            straps.setdefault(net, []).append(strap)

    # plates joining the straps of one net
    plates = {}
    for net, boxes in straps.items():
        if len(boxes) == 2:
            left = max(b.left for b in boxes)
            right = min(b.right for b in boxes)
            plate = box(left, min(b.bottom for b in boxes), right, max(b.top for b in boxes))
            canvas.rect("met2", plate, what=f"{net} plate")
            plates[net] = plate

    # tap strips and rails
    cell_left = joiner_left - SIDE
    cell_right = max(max(p.metal.bbox.right for p in placed), max(b.right for bs in straps.values() for b in bs)) + SIDE
    cell_left = min(cell_left, -cell_right)
    cell_right = max(cell_right, -cell_left)
    top_device = placed[0].metal.bbox.top
    bottom_device = placed[-1].metal.bbox.bottom
    ntap = box(cell_left, top_device + TAP_GAP, cell_right, top_device + TAP_GAP + TAP)
    ptap = box(cell_left, bottom_device - TAP_GAP - TAP, cell_right, bottom_device - TAP_GAP)
    vdd_rail = canvas.tap_strip("ntap", ntap, what="VDD rail")
    vss_rail = canvas.tap_strip("ptap", ptap, what="VSS rail")

    # supply plates from the outer straps to the cell edge, where a mirrored
    # neighbour's plate and rail merge with them
    edge = {"VDD": ntap.top, "VSS": ptap.bottom}
    for net, rail in (("VDD", vdd_rail), ("VSS", vss_rail)):
        strap = straps[net][0]
        if net == "VDD":
            plate = box(strap.left, strap.bottom, strap.right, edge[net])
            canvas.rect("met1", box(rail.left, rail.bottom, rail.right, edge[net]), what=f"{net} rail to edge")
        else:
            plate = box(strap.left, edge[net], strap.right, strap.top)
            canvas.rect("met1", box(rail.left, edge[net], rail.right, rail.top), what=f"{net} rail to edge")
        canvas.rect("met2", plate, what=f"{net} plate")
        # the via pads take the end enclosure all round, so they stay inside the strap
        inset = VIA["enc_above_end"]
        canvas.via("via", box(strap.left + inset, rail.bottom, strap.right - inset, rail.top), what=f"{net} rail via")
        plates[net] = plate

    # n-well over the PMOS half, up to the tap strip
    pdiff_bottom = placed[1].metal.diff.bottom - NWELL_ENCLOSE_PDIFF
    ndiff_top = placed[2].metal.diff.top + NWELL_SPACE_NDIFF
    if pdiff_bottom < ndiff_top:
        raise KlompError("no room for the n-well edge between the PMOS and NMOS devices")
    well_bottom = (pdiff_bottom + ndiff_top) / 2
    grow = NWELL_ENCLOSE_NTAP
    canvas.rect("nwell", box(cell_left - grow, well_bottom, cell_right + grow, ntap.top + grow), what="PMOS n-well")

    # boundary and ports
    boundary = box(cell_left, ptap.bottom, cell_right, ntap.top)
    canvas.rect("prBoundary", boundary, purpose="boundary", what="cell boundary")
    canvas.label("met1", "VDD", vdd_rail)
    canvas.label("met1", "VSS", vss_rail)
    canvas.label("met2", "OUT", plates["OUT"])
    for gate, joiner in gate_joiners.items():
        canvas.label("met1", gate, joiner)

    canvas.save(out)
    return {
        "cell": "ipg_cell",
        "gds": str(out),
        "area_um2": round(boundary.width() * boundary.height(), 3),
        "width_um": round(boundary.width(), 3),
        "height_um": round(boundary.height(), 3),
        "pins": {name: canvas.pin_record(name) for name in PORTS},
    }

