"""Device blocks whose nets leave on horizontal met2 straps.

A block is one Magic device (or a few resistors) with its source/drain
stripes, gate pads and tap strip wired to met2 straps, one net a strap, each
at a height of its own and running to the block's right edge.
"""

from dataclasses import dataclass, field

import klayout.db as db

from ..kit import KlompError
from .device import device_metal
from .draw import box
from .layers import gds_layer
from .rules import CUTS, NWELL_ENCLOSE_NTAP, NWELL_ENCLOSE_PDIFF, TAP_LICON_ENCLOSURE, WIRES

VIA = CUTS["via"]
PORT = VIA["size"] + 2 * VIA["enc_above_end"]       # met2 port height, one via row
SPACE2 = WIRES["met2"]["space"]
TAP = CUTS["licon"]["size"] + 2 * TAP_LICON_ENCLOSURE
TAP_GAP = 0.30         # device box to tap strip
EDGE = 0.30            # device box to the block's right edge
MAX_VIA_ROWS = 3       # keeps every strap under the 3 um of wide-metal spacing
TAP_CONTACTS = 8.0     # um between contact groups along a tap strip
MCON_EVERY = 2.0       # um between the li-to-met1 contact rows kept on decoupling stripes
TALL = 12.0            # stripes taller than this get a tap strip on both sides


@dataclass
class Port:
    net: str
    bottom: float
    top: float
    right: float
    left: float = None


@dataclass
class Block:
    name: str
    bbox: db.DBox
    ports: list
    pmos: bool = False
    well: db.DBox = None


def _slot_height(rows):
    return rows * VIA["size"] + (rows - 1) * VIA["space"] + 2 * VIA["enc_above_end"]


def _slots(diff, count):
    """count met2 bands inside the stripes' height, from the top, as (bottom, top)."""
    rows = 0
    while rows < MAX_VIA_ROWS and count * _slot_height(rows + 1) + (count - 1) * SPACE2 <= diff.height() + 1e-9:
        rows += 1
    if rows == 0:
        raise KlompError(f"no room for {count} strap slots on a {diff.height():g} um stripe")
    height = _slot_height(rows)
    free = diff.height() - count * height
    step = height + (free / (count - 1) if count > 1 else 0)
    return [(diff.top - index * step - height, diff.top - index * step) for index in range(count)]


def fet_block(canvas, name, path, fingers, stripe_nets, gate_nets, x, y, pmos=False, gate_sides=None, sparse=False,
              gate_height=PORT, reach=0.0, bottom_tap=True):
    """A device of `fingers` gates with its bbox's lower left at (x, y) after the tap.

    stripe_nets gives the net of every source/drain stripe, gate_nets the net of
    every finger. A finger whose gate and both stripes share one net is a
    dummy, and its gate pad is tied to its outer stripe in met1. gate_sides maps
    'top' and 'bottom' to the gate net whose pads are joined on that side; by
    default the one gate net of the active fingers is taken out on both sides.
    gate_height is the height of the gate straps, taller for a low-resistance line.
    reach runs the straps that much further right, to make room for lanes over them.
    Without bottom_tap the strip under an NMOS device is left to the row below,
    whose top strip must lie at y.
    """
    if len(stripe_nets) != fingers + 1 or len(gate_nets) != fingers:
        raise KlompError(f"{name}: {fingers} fingers need {fingers + 1} stripe nets and {fingers} gate nets")
    local = device_metal(path, fingers, canvas.kit)
    dummies = [index for index in range(fingers)
               if gate_nets[index] == stripe_nets[index] == stripe_nets[index + 1]]
    active = sorted({gate_nets[index] for index in range(fingers) if index not in dummies})
    if gate_sides is None:
        if len(active) != 1:
            raise KlompError(f"{name}: gates on {', '.join(active)} need their sides named")
        gate_sides = {"top": active[0], "bottom": active[0]}

    # vertical order: tap under an NMOS device, over a PMOS one, and on both sides of a tall one
    tops = [pad.bottom + gate_height for pad in local.gate_pads if pad.bottom > local.diff.top]
    bottoms = [pad.top - gate_height for pad in local.gate_pads if pad.top < local.diff.bottom]
    extent = box(local.bbox.left, min([local.bbox.bottom] + bottoms), local.bbox.right, max([local.bbox.top] + tops))
    box_height = extent.height()
    both = local.diff.height() > TALL
    if pmos:
        device_bottom = y + (TAP + TAP_GAP if both else 0.0)
        tap_bottoms = [device_bottom + box_height + TAP_GAP] + ([y] if both else [])
    else:
        device_bottom = y + TAP + TAP_GAP
        tap_bottoms = ([y] if bottom_tap else []) + ([device_bottom + box_height + TAP_GAP] if both else [])
    dx = x - local.bbox.left
    dy = device_bottom - extent.bottom
    if sparse:
        _prune_mcons(canvas, path, local, len(set(stripe_nets)))
    canvas.place(path, dx, dy, what=name)
    metal = local.transformed(db.DTrans(dx, dy))
    right = metal.bbox.right + EDGE + reach
    ports = []

    # source and drain straps, one band a net
    nets = list(dict.fromkeys(stripe_nets))
    for net, (bottom, top) in zip(nets, _slots(metal.diff, len(nets))):
        chosen = [stripe for stripe, owner in zip(metal.stripes, stripe_nets) if owner == net]
        for stripe in chosen:
            canvas.via("via", box(stripe.left, bottom, stripe.right, top), what=f"{name} {net} via",
                       enclose_x=VIA["enc_below"])
        left = chosen[0].center().x - VIA["size"] / 2 - VIA["enc_above_end"]
        canvas.rect("met2", box(left, bottom, right, top), what=f"{name} {net} strap")
        ports.append(Port(net, bottom, top, right, left))

    # gate pads, one net a side
    diff = metal.diff
    pads = {"top": [], "bottom": []}
    for pad in metal.gate_pads:
        side = "top" if pad.bottom > diff.top else "bottom"
        finger = min(range(fingers), key=lambda index: abs(
            (metal.stripes[index].center().x + metal.stripes[index + 1].center().x) / 2 - pad.center().x))
        pads[side].append((finger, pad))
    for side, net in gate_sides.items():
        chosen = [pad for finger, pad in pads[side] if gate_nets[finger] == net and finger not in dummies]
        if not chosen:
            continue
        if side == "top":
            bottom, top = chosen[0].bottom, chosen[0].bottom + gate_height
        else:
            bottom, top = chosen[0].top - gate_height, chosen[0].top
        for pad in chosen:
            canvas.rect("met1", box(pad.left, bottom, pad.right, top), what=f"{name} {net} gate tab")
            half = VIA["size"] / 2
            inset = max(0.0, pad.width() / 2 - half - VIA["enc_below_end"])
            middle = pad.center().x
            canvas.via("via", box(middle - half - inset, bottom + VIA["enc_above_end"], middle + half + inset,
                                  top - VIA["enc_above_end"]), what=f"{name} {net} gate via",
                       enclose_x=VIA["enc_below"])
        left = chosen[0].center().x - VIA["size"] / 2 - VIA["enc_below"]
        canvas.rect("met2", box(left, bottom, right, top), what=f"{name} {net} gate strap")
        ports.append(Port(net, bottom, top, right, left))

    # pads left alone still need the met1 area rule
    used = set()
    for side, net in gate_sides.items():
        used |= {(side, finger) for finger, _ in pads[side] if gate_nets[finger] == net and finger not in dummies}
    tied = set()
    for finger in dummies:
        for side in ("top", "bottom"):
            if any(index == finger for index, _ in pads[side]):
                tied.add((side, finger))
                break
    for side in ("top", "bottom"):
        for finger, pad in pads[side]:
            if (side, finger) in used or (side, finger) in tied:
                continue
            if side == "top":
                canvas.rect("met1", box(pad.left, pad.bottom, pad.right, pad.bottom + PORT), what=f"{name} pad tab")
            else:
                canvas.rect("met1", box(pad.left, pad.top - PORT, pad.right, pad.top), what=f"{name} pad tab")

    # dummy gates tied to their outer stripe
    for finger in dummies:
        outer = metal.stripes[0] if finger == 0 else metal.stripes[-1]
        if finger not in (0, fingers - 1):
            raise KlompError(f"{name}: dummy finger {finger} is not at an end")
        for side in ("top", "bottom"):
            found = [pad for index, pad in pads[side] if index == finger]
            if not found:
                continue
            pad = found[0]
            if side == "top":
                canvas.rect("met1", box(outer.left, outer.top, outer.right, pad.top), what=f"{name} dummy riser")
            else:
                canvas.rect("met1", box(outer.left, pad.bottom, outer.right, outer.bottom), what=f"{name} dummy riser")
            canvas.rect("met1", box(min(outer.left, pad.left), pad.bottom, max(outer.right, pad.right), pad.top),
                        what=f"{name} dummy tie")
            break

    # tap strips and their ports
    left = metal.bbox.left
    supply = "VDD" if pmos else "VSS"
    strips = []
    for tap_bottom in tap_bottoms:
        strip = box(left, tap_bottom, metal.bbox.right, tap_bottom + TAP)
        strips.append(strip)
        rail = canvas.tap_strip("ntap" if pmos else "ptap", strip, what=f"{name} tap", contact_every=TAP_CONTACTS)
        middle = (rail.bottom + rail.top) / 2
        bottom, top = middle - PORT / 2, middle + PORT / 2
        if rail.height() < PORT:
            canvas.rect("met1", box(rail.left, bottom, rail.right, top), what=f"{name} tap rail")
        canvas.via("via", box(rail.left + 0.2, bottom + VIA["enc_above_end"], rail.right - 0.2,
                              top - VIA["enc_above_end"]), what=f"{name} tap via", enclose_y=VIA["enc_below"])
        canvas.rect("met2", box(rail.left + 0.2, bottom, right, top), what=f"{name} tap strap")
        ports.append(Port(supply, bottom, top, right, rail.left + 0.2))

    placed = extent.transformed(db.DTrans(dx, dy))
    low = min([placed.bottom] + [strip.bottom for strip in strips])
    high = max([placed.top] + [strip.top for strip in strips])
    outline = box(left, low, right, high)
    well = None
    if pmos:
        grow = max(NWELL_ENCLOSE_PDIFF, NWELL_ENCLOSE_NTAP)
        well_bottom = low - grow if both else metal.diff.bottom - NWELL_ENCLOSE_PDIFF
        well = box(left - grow, well_bottom, metal.bbox.right + grow, high + grow)
        canvas.rect("nwell", well, what=f"{name} n-well")
    _check_ports(name, ports)
    return Block(name, outline, ports, pmos, well)


def _prune_mcons(canvas, path, local, nets, every=MCON_EVERY):
    """Keep a device's li-to-met1 contacts in its strap bands and one row every `every` um.

    For decoupling, which carries no DC current, so that Magic's resistance
    extraction does not mesh every contact of a hundred tall fingers. The rows
    kept hold the li run of each stripe short, because the channel charge
    flows through it.
    """
    pruned = canvas.__dict__.setdefault("pruned", set())
    if path in pruned:
        return
    cell = canvas.import_gds(path)
    bands = _slots(local.diff, nets)
    index = canvas.layer("mcon")
    dbu = canvas.layout.dbu
    doomed = []
    for shape in cell.shapes(index).each():
        centre = shape.dbbox().center()
        if centre.y < local.diff.bottom or centre.y > local.diff.top:
            continue
        if any(bottom <= centre.y <= top for bottom, top in bands):
            continue
        if (centre.y - local.diff.bottom) % every < CUTS["mcon"]["size"] + CUTS["mcon"]["space"]:
            continue
        doomed.append(shape)
    for shape in doomed:
        cell.shapes(index).erase(shape)
    pruned.add(path)


def resistor_block(canvas, name, path, ends, x, y, pitch=2.2, reach=0.0):
    """Poly resistors side by side, each (top net, bottom net) in ends, ports staggered on their pads."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    index = layout.find_layer(*gds_layer("met1", "drawing", canvas.kit))
    met1 = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    pads = sorted((shape.bbox().to_dtype(layout.dbu) for shape in met1.each()), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise KlompError(f"{path}: {len(pads)} met1 pads, not a resistor's two")
    outline = cell.dbbox()
    count = len(ends)
    step = PORT + SPACE2
    reach = count * step + 0.2
    right = x + (count - 1) * pitch + outline.width() + EDGE + reach
    ports = []
    for index, (top_net, bottom_net) in enumerate(ends):
        dx = x + index * pitch - outline.left
        dy = y + reach - outline.bottom
        canvas.place(path, dx, dy, what=f"{name} {index}")
        upper, lower = (pad.moved(dx, dy) for pad in (pads[1], pads[0]))
        for pad, net, sense in ((upper, top_net, 1), (lower, bottom_net, -1)):
            # the pad is carried away from the body so every resistor's port has its own height
            if sense > 0:
                bottom = upper.bottom + 0.1 + index * step
                extent = box(pad.left - 0.05, pad.bottom, pad.right + 0.05, bottom + PORT)
            else:
                bottom = lower.top - 0.1 - PORT - index * step
                extent = box(pad.left - 0.05, bottom, pad.right + 0.05, pad.top)
            canvas.rect("met1", extent, what=f"{name} {net} pad")
            middle = pad.center().x
            half = VIA["size"] / 2
            canvas.via("via", box(middle - half, bottom + VIA["enc_above_end"], middle + half,
                                  bottom + VIA["enc_above_end"] + VIA["size"]), what=f"{name} {net} via",
                       enclose_x=VIA["enc_below"])
            canvas.rect("met2", box(middle - half - VIA["enc_below"], bottom, right, bottom + PORT),
                        what=f"{name} {net} strap")
            ports.append(Port(net, bottom, bottom + PORT, right, middle - half - VIA["enc_below"]))
    top = y + 2 * reach + outline.height()
    _check_ports(name, ports)
    return Block(name, box(x, y, right, top), ports)


def _check_ports(name, ports):
    spans = sorted(ports, key=lambda port: port.bottom)
    for lower, upper in zip(spans, spans[1:]):
        if upper.bottom < lower.top + SPACE2 - 1e-9:
            raise KlompError(f"{name}: ports {lower.net} and {upper.net} overlap in height")


@dataclass
class Column:
    blocks: list = field(default_factory=list)
    left: float = 0.0


def stack(canvas, builders, x, y, gap=1.2):
    """Blocks placed bottom up from (x, y); n-wells of neighbouring PMOS blocks merged."""
    column = Column(left=x)
    for build in builders:
        block = build(x, y)
        column.blocks.append(block)
        y = block.bbox.top + gap
    run = []
    for block in column.blocks + [None]:
        if block is not None and block.pmos:
            run.append(block)
            continue
        if len(run) > 1:
            well = run[0].well
            for member in run[1:]:
                well = well + member.well
            canvas.rect("nwell", box(well.left, well.bottom, well.right, well.top), what="merged n-well")
        run = []
    return column
