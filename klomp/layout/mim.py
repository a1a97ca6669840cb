"""MIM plates over rows of MOS decoupling, and the buses that carry their nets out.

Each plate is a capm over met3 with a capm2 over met4 of the same size, both
between a line (met4, the middle electrode) and its supply (met3 and met5).
A run of MOS decoupling blocks sits under each plate. Their nets leave on met2
buses that run under the plates to a landing margin on the right, where the
router's lanes pick them up. Between two plates, and after the last, a
junction joins each plate to its buses outside the keep-out of its neighbours.
"""

from dataclasses import dataclass, field

import klayout.db as db

from ..kit import KlompError
from .blocks import EDGE, TAP, Block, Port
from .draw import box
from .rules import CUTS, MIM, WIRES

KEEP = MIM["keep_out"]
PLATE_MARGIN = 0.15    # device box to the plate's edge, inside the gap to the tap strips
ISLAND = 1.6           # met4 island under the met5 pad, square
LINE_ISLAND = 1.0      # met3 island of the line
JUNCTION = KEEP + ISLAND   # plate edge to the junction's last metal
MET5_ROOM = 0.4        # added to the keep-out after a junction, for the met5 spacing
SMALLEST_PLATE = 2.0   # one via4 inside its enclosure, with a met5 pad of met5's width
COLUMN = 0.60          # met1 jog width, two vias across
COLUMN_PITCH = 0.80
COLUMN_START = 0.50    # device box to the first jog's centre
VIA = CUTS["via"]
SPACE2 = WIRES["met2"]["space"]


@dataclass
class Segment:
    """MOS blocks under one plate: (name, builder(x, y) -> Block) in order, and the plate's nets."""
    line: str
    supply: str
    blocks: list


@dataclass
class Bus:
    net: str
    centre: float      # above the row's bottom
    width: float


@dataclass
class Plate:
    name: str
    line: str
    supply: str
    box: db.DBox


@dataclass
class PlatedRow:
    block: Block
    plates: list
    junctions: list = field(default_factory=list)
    margin: tuple = ()


def plate(canvas, region, line, supply, name):
    """capm and capm2 over region, line on met4 and supply on met3 and met5."""
    if min(region.width(), region.height()) < SMALLEST_PLATE - 1e-9:
        raise KlompError(f"{name}: a plate of {region.width():.2f} by {region.height():.2f} um is under "
                         f"the {SMALLEST_PLATE} um that holds a via4 with its met5")
    grow = MIM["bottom_enclose"]
    outer = box(region.left - grow, region.bottom - grow, region.right + grow, region.top + grow)
    canvas.rect("met3", outer, what=f"{name} plate {supply} met3")
    canvas.rect("capm", region, what=f"{name} plate capm")
    inset = MIM["via3_enclose"]
    canvas.cut_array("via3", box(region.left + inset, region.bottom + inset, region.right - inset,
                                 region.top - inset), what=f"{name} plate capm contact")
    canvas.rect("met4", outer, what=f"{name} plate {line} met4")
    canvas.rect("capm2", region, what=f"{name} plate capm2")
    inset = MIM["via4_enclose"]
    cuts = canvas.cut_array("via4", box(region.left + inset, region.bottom + inset, region.right - inset,
                                        region.top - inset), what=f"{name} plate capm2 contact")
    bound = db.DBox()
    for cut in cuts:
        bound += cut
    pad = CUTS["via4"]["enc_above"]
    grow_x = max(pad, (WIRES["met5"]["width"] - bound.width()) / 2)
    grow_y = max(pad, (WIRES["met5"]["width"] - bound.height()) / 2)
    canvas.rect("met5", box(bound.left - grow_x, bound.bottom - grow_y, bound.right + grow_x, bound.top + grow_y),
                what=f"{name} plate {supply} met5")
    return Plate(name, line, supply, region)


def junction(canvas, plate, supply_bus, line_bus, bounds):
    """Joins a plate on its right to its two buses, each given as (bottom, top); the x where it ends.

    The supply's met3 runs out to a via2 on its bus and to a met4 island that
    carries the met5 plate down. The line's met4 runs out to a met3 island with
    a via2 on its bus. Both islands sit one keep-out from the plate.
    """
    edge = plate.box.right
    name = plate.name
    island_left = edge + KEEP
    right = island_left + ISLAND

    # supply: met3 out to its bus and to the island, met5 down through it
    middle = (supply_bus[0] + supply_bus[1]) / 2
    low, high = middle - ISLAND / 2, middle + ISLAND / 2
    if not (bounds[0] - 1e-6 <= low and high <= bounds[1] + 1e-6):
        raise KlompError(f"{name}: the {plate.supply} bus at {middle:.2f} leaves no room for its island")
    canvas.rect("met3", box(edge, low, right, high), what=f"{name} plate {plate.supply} met3")
    canvas.via("via2", box(island_left + 0.15, supply_bus[0] + 0.1, right - 0.15, supply_bus[1] - 0.1),
               what=f"{name} plate {plate.supply} via2")
    island = box(island_left, low, right, high)
    canvas.rect("met4", island, what=f"{name} plate {plate.supply} island")
    canvas.via("via3", box(island_left + 0.15, low + 0.15, right - 0.15, high - 0.15),
               what=f"{name} plate {plate.supply} island via3")
    centre = island.center()
    half = CUTS["via4"]["size"] / 2
    canvas.via("via4", box(centre.x - half, centre.y - half, centre.x + half, centre.y + half),
               what=f"{name} plate {plate.supply} island via4")
    canvas.rect("met5", box(edge - 2.0, low, right, high), what=f"{name} plate {plate.supply} met5")

    # line: met4 out to its island, down to its bus
    space = WIRES["met3"]["space"]
    if not (line_bus[1] <= low - space + 1e-6 or line_bus[0] >= high + space - 1e-6):
        raise KlompError(f"{name}: the {plate.line} and {plate.supply} buses are too close for a junction")
    if not (bounds[0] - 1e-6 <= line_bus[0] and line_bus[1] <= bounds[1] + 1e-6):
        raise KlompError(f"{name}: the {plate.line} bus is outside its plate")
    canvas.rect("met4", box(edge, line_bus[0], island_left + LINE_ISLAND, line_bus[1]),
                what=f"{name} plate {plate.line} met4")
    canvas.rect("met3", box(island_left, line_bus[0], island_left + LINE_ISLAND, line_bus[1]),
                what=f"{name} plate {plate.line} island")
    canvas.via("via2", box(island_left + 0.1, line_bus[0] + 0.1, island_left + LINE_ISLAND - 0.1,
                           line_bus[1] - 0.1), what=f"{name} plate {plate.line} island via2")
    canvas.via("via3", box(island_left + 0.1, line_bus[0] + 0.1, island_left + LINE_ISLAND - 0.1,
                           line_bus[1] - 0.1), what=f"{name} plate {plate.line} island via3")
    return right


def _is_tap(port, block):
    return port.top <= block.bbox.bottom + TAP + 1e-6 or port.bottom >= block.bbox.top - TAP - 1e-6


def jog_gap(columns):
    """Device box to the next device box in a row under one plate, for a block with that many jogs."""
    return COLUMN_START + COLUMN_PITCH * (columns - 1) + COLUMN / 2 + 0.3 + SPACE2


def _on_bus(port, bus, y):
    return abs(port.bottom - (y + bus.centre - bus.width / 2)) < 1e-6 and \
        abs(port.top - (y + bus.centre + bus.width / 2)) < 1e-6


def _jogs(canvas, block, device_right, buses, y, name):
    """met1 columns past the block's right end joining each net's straps to its bus; their count and reach.

    A net with a strap already on its bus needs none, and its other straps stay
    joined through the block's own gates or stripes.
    """
    by_net = {}
    for port in block.ports:
        if _is_tap(port, block):
            continue
        by_net.setdefault(port.net, []).append(port)
    x = device_right + COLUMN_START
    count = 0
    for net in sorted(by_net):
        if net not in buses:
            raise KlompError(f"{name}: {block.name} has {net} on its straps but the row has no {net} bus")
        bus = buses[net]
        if any(_on_bus(port, bus, y) for port in by_net[net]):
            continue
        spans = [(port.bottom, port.top) for port in by_net[net]]
        spans.append((y + bus.centre - bus.width / 2, y + bus.centre + bus.width / 2))
        for bottom, top in spans:
            canvas.rect("met2", box(device_right, bottom, x + COLUMN / 2, top), what=f"{name} {net} jog strap")
            inset = COLUMN / 2 - VIA["enc_below"]
            canvas.via("via", box(x - inset, bottom + VIA["enc_above_end"], x + inset, top - VIA["enc_above_end"]),
                       what=f"{name} {net} jog via", enclose_x=VIA["enc_below"])
        low = min(bottom for bottom, _ in spans)
        high = max(top for _, top in spans)
        canvas.rect("met1", box(x - COLUMN / 2, low, x + COLUMN / 2, high), what=f"{name} {net} jog")
        x += COLUMN_PITCH
        count += 1
    return count, (x - COLUMN_PITCH + COLUMN / 2 if count else device_right)


def plated_row(canvas, name, segments, buses, x, y, lanes=0.0):
    """MOS blocks under plates from (x, y), their buses and junctions, and a landing margin lanes um wide.

    Every MOS block must carry both tap strips, so the plates' lower and upper
    edges fall in the gaps beside them. Returns the row as one Block whose
    ports are the buses and tap straps over the margin.
    """
    buses = {bus.net: bus for bus in buses}
    placed = []
    plates = []
    ends = []
    cursor = x
    height = None
    for index, segment in enumerate(segments):
        first = None
        for block_name, build in segment.blocks:
            block = build(cursor, y)
            if height is None:
                height = block.bbox.height()
            if abs(block.bbox.height() - height) > 1e-6 or abs(block.bbox.bottom - y) > 1e-6:
                raise KlompError(f"{name}: {block_name} is not a full-height block with both tap strips")
            device_right = block.bbox.right - EDGE
            first = first if first is not None else block.bbox.left
            placed.append((block, device_right))
            count, reach = _jogs(canvas, block, device_right, buses, y, f"{name} {block_name}")
            cursor = device_right + jog_gap(max(count, 1))
        region = box(first - PLATE_MARGIN, y + TAP + PLATE_MARGIN, device_right + PLATE_MARGIN,
                     y + height - TAP - PLATE_MARGIN)
        if reach > region.right + KEEP - 0.3:
            raise KlompError(f"{name}: the jogs of {segment.line} reach into its junction's islands")
        record = plate(canvas, region, segment.line, segment.supply, f"{name} {segment.line}")
        plates.append(record)
        for net in (segment.supply, segment.line):
            if net not in buses:
                raise KlompError(f"{name}: the plate of {segment.line} needs a {net} bus")
        supply, line = buses[segment.supply], buses[segment.line]
        end = junction(canvas, record,
                       (y + supply.centre - supply.width / 2, y + supply.centre + supply.width / 2),
                       (y + line.centre - line.width / 2, y + line.centre + line.width / 2),
                       (y + TAP, y + height - TAP))
        ends.append(end)
        if index < len(segments) - 1:
            cursor = end + KEEP + MET5_ROOM + PLATE_MARGIN
    margin_left = ends[-1] + 0.6
    right = margin_left + lanes
    for block, _ in placed:
        if block.bbox.left < x - 1e-6:
            raise KlompError(f"{name}: {block.name} starts left of the row")

    # buses from the first block of each net, tap straps along the whole row
    starts = {}
    for block, _ in placed:
        for port in block.ports:
            if not _is_tap(port, block):
                starts.setdefault(port.net, block.bbox.right)
    ports = []
    for net, bus in buses.items():
        if net not in starts:
            raise KlompError(f"{name}: no block has the {net} bus's net")
        bottom, top = y + bus.centre - bus.width / 2, y + bus.centre + bus.width / 2
        for block, _ in placed:
            if block.bbox.right <= starts[net] - 1e-6:
                continue
            for port in block.ports:
                if port.net != net and port.bottom < top + SPACE2 - 1e-6 and port.top > bottom - SPACE2 + 1e-6:
                    raise KlompError(f"{name}: the {net} bus runs through the {port.net} strap of {block.name}")
        canvas.rect("met2", box(starts[net] - EDGE, bottom, right, top), what=f"{name} {net} bus")
        ports.append(Port(net, bottom, top, right, margin_left))
    taps = {}
    for block, _ in placed:
        for port in block.ports:
            if _is_tap(port, block):
                key = round(port.bottom, 3)
                low, high, left = taps.get(key, (port.bottom, port.top, port.left))
                taps[key] = (low, high, min(left, port.left))
    for low, high, left in taps.values():
        canvas.rect("met2", box(left, low, right, high), what=f"{name} tap strap")
        ports.append(Port("VSS", low, high, right, margin_left))
    outline = box(x - PLATE_MARGIN - MIM["bottom_enclose"], y, right, y + height)
    return PlatedRow(Block(name, outline, ports), plates, ends, (margin_left, right))


def keep_outs(row):
    """x intervals of a plated row, one a plate with its junction, that no other met3 or met4 may enter."""
    return [(record.box.left - KEEP, max(record.box.right + KEEP, end) + WIRES["met3"]["space"])
            for record, end in zip(row.plates, row.junctions)]


def check_clearance(canvas, plates):
    """Raise if any met3 or met4 not drawn as part of a plate comes within that plate's keep-out.

    A plate's own metal, its junction included, is left out for that plate only,
    so the junctions of one plate are checked against its neighbours.
    """
    near = []
    for drawn in canvas.drawn:
        layer = drawn.layer.split(".")[0]
        if layer not in ("met3", "met4"):
            continue
        shape = drawn.box
        for record in plates:
            if drawn.what.startswith(f"{record.name} plate "):
                continue
            grown = record.box.enlarged(KEEP - 1e-6, KEEP - 1e-6)
            if shape.overlaps(grown):
                near.append(f"{drawn.what} ({layer} at {shape}) within {KEEP} um of {record.name}")
    if near:
        raise KlompError("met3 or met4 too near a plate: " + "; ".join(near[:5]))
