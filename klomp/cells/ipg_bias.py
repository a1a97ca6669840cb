"""ipg_bias, the gate-line bias of the impulse generator DAC."""

import klayout.db as db

from .. import devices
from ..kit import DEFAULT_KIT, KlompError, mim_constants, oxide_capacitance
from ..layout import blocks, dense, mim
from ..layout.draw import Canvas, box

PORTS = ("VDD", "VSS", "IBIAS", "VREF", "VBP_BIG", "VBP_SMALL", "VBN_BIG", "VBN_SMALL", "VSTARVE")

# drain stripes of the two mirrors, two fingers each, centre outwards alike
NMOS_DRAINS = ("ncf",) * 4 + ("nc0", "ncp") + ("ncf",) * 4
PMOS_DRAINS = ("nz",) * 4 + ("pm", "VSTARVE") + ("nz",) * 4

# the cascodes over the NMOS mirror: (source, drain stripes), two fingers a stripe
CASCODES = (("nc0", ("nmg",)), ("ncf", ("pz",) * 8), ("ncp", ("pm",)))

# drain stripes of a loop pair, o under the gates on its sensed node, the output under those on VREF
PAIR_PATTERN = ("o", "out", "out", "o") * 8
LOOPS = {"n": {"sense": "nz", "o": "o1", "out": "vbnd", "tail": "tailn"},
         "p": {"sense": "pz", "o": "o2", "out": "vbpd", "tail": "tailp"}}

DIODE_FINGERS = 8

# Decoupling, in two rows of MIM plates over 20 um / 3 um MOS fingers. Each
# plate pair is one line's MIM to its supply; the MOS blocks under a plate
# may belong to other nets. A block is (net, gate on VDD or on the net, fingers).
PLATED_ROWS = (
    (("VBN_SMALL", "VSS", (("VSTARVE", "line", 3), ("VBN_SMALL", "line", 10))),
     ("VBN_BIG", "VSS", (("VBN_BIG", "line", 27),))),
    (("VBP_SMALL", "VDD", (("VBP_SMALL", "VDD", 9),)),
     ("VBP_BIG", "VDD", (("VBP_BIG", "VDD", 17), ("nz", "VDD", 5), ("pz", "VDD", 5)))),
)

# met2 buses under each plated row: (net, centre above the row's bottom, width). The
# supply of a row runs on its blocks' own straps (the VSS stripes of the VBN blocks at
# the top of the diffusion, the VDD gates of the VBP blocks along the bottom).
ROW_BUSES = (
    (("VSS", 21.39, 0.96), ("VBN_SMALL", 4.25, 1.5), ("VBN_BIG", 6.25, 1.0), ("VSTARVE", 9.0, 0.6)),
    (("VDD", 1.21, 1.0), ("VBP_SMALL", 19.25, 1.5), ("VBP_BIG", 17.25, 1.0), ("nz", 13.0, 0.6),
     ("pz", 15.0, 0.6)),
)

DECAP_PITCH = 3.29      # um a finger of the 20 / 3 unit, as Magic draws it
DECAP_ENDS = 0.54       # its end stripes
PLATE_LENGTH = 22.62    # plate height, the block less its tap strips and half of each gap

# The lines run wide from their pins to every decoupling finger, so that the
# wiring's resistance times the line capacitance stays well under a slot.
LINES = ("VBP_BIG", "VBP_SMALL", "VBN_BIG", "VBN_SMALL")
LINE_STRAP = 1.0

# nets that carry a diode's 160 uA from its feed
FEEDS = ("pz", "nz")

LINE_RESISTORS = (("vbpd", "VBP_BIG"), ("vbpd", "VBP_SMALL"), ("vbnd", "VBN_BIG"), ("vbnd", "VBN_SMALL"))
MASTER_RESISTOR = (("IBIAS", "nmg"),)


def decoupling():
    """(net, gate kind, fingers) of every MOS decoupling block, in rows."""
    return [block for row in PLATED_ROWS for _, _, blocks in row for block in blocks]


def decoupling_fingers():
    """Unit fingers on each decoupled net."""
    return {net: fingers for net, _, fingers in decoupling()}


def _jog_columns(gate, supply):
    """Jogs a block needs past its right end: its own net, and its other net unless that is its row's supply."""
    return 1 if (gate == "VDD") == (supply == "VDD") else 2


def mim_plates_um():
    """{line: (w, l)} of each line's capm and capm2, from the pitch of the blocks under it."""
    plates = {}
    for row in PLATED_ROWS:
        supply = row[0][1]
        for line, _, blocks in row:
            width = 0.0
            for index, (net, gate, fingers) in enumerate(blocks):
                width += DECAP_PITCH * fingers + DECAP_ENDS
                if index < len(blocks) - 1:
                    width += mim.jog_gap(_jog_columns(gate, supply))
            plates[line] = (round(width + 2 * mim.PLATE_MARGIN, 3), PLATE_LENGTH)
    return plates


def mim_capacitance_pf(kit=DEFAULT_KIT, corner="nom"):
    """Both MIM plates of each line at the kit's nominal or low MIM corner."""
    area, delta = mim_constants(kit, corner)
    return {line: 2 * area * (w + delta) * (length + delta) / 1000
            for line, (w, length) in mim_plates_um().items()}


def drawn_capacitance_pf(kit=DEFAULT_KIT):
    """Oxide capacitance of each decoupled net's drawn gate area, with its MIM plates at nominal."""
    unit = devices.DECAP.w * devices.DECAP.l * oxide_capacitance(devices.DECAP.device, kit) / 1000
    drawn = {net: fingers * unit for net, fingers in decoupling_fingers().items()}
    for line, value in mim_capacitance_pf(kit).items():
        drawn[line] += value
    return drawn


BENCH_NAMES = {"VBP_BIG": "cpb", "VBP_SMALL": "cps", "VBN_BIG": "cnb", "VBN_SMALL": "cns"}


def spice_params(kit=DEFAULT_KIT):
    """The drawn line capacitances, as .param lines for the bias bench."""
    drawn = drawn_capacitance_pf(kit)
    return "".join(f".param {name}_drawn_pf={drawn[net]:.4g}\n" for net, name in BENCH_NAMES.items())


def _common_source(drains, source, gate):
    """Stripes and gates of a common-source row: a dummy at each end, two fingers on every drain stripe."""
    stripes = [source, source]
    for drain in drains:
        stripes += [drain, source]
    stripes.append(source)
    gates = [source] + [gate] * (2 * len(drains)) + [source]
    return stripes, gates


def _variant(size, fingers, options=()):
    return devices.Variant(size.device, size.w, size.l, fingers, options)



def layout_plan():
    """(name, variant, stripe nets, gate nets, PMOS, gate sides) of every transistor block, bottom up."""
    plan = []

    def row(name, size, drains, source, gate, pmos=False, sides=None):
        stripes, gates = _common_source(drains, source, gate)
        plan.append((name, _variant(size, len(gates)), stripes, gates, pmos, sides))

    # NMOS mirror with a loop tail's finger at each end
    stripes, gates = _common_source(NMOS_DRAINS, "VSS", "nmg")
    stripes = ["tailn", "tailn"] + stripes[1:-1] + ["tailp", "tailp"]
    gates = ["tailn", "nmg"] + gates[1:-1] + ["nmg", "tailp"]
    plan.append(("nmirror", _variant(devices.FEED_N, len(gates)), stripes, gates, False, None))
    for source, drains in CASCODES:
        row(f"cascode {source}", devices.CASCODE_N, drains, source, "IBIAS")

    row("starve", devices.STARVE, ("VSTARVE",) * 2, "VSS", "VSTARVE")

    # loop pairs, gates on the sensed node over the o drains and on VREF over the output drains
    for side, nets in LOOPS.items():
        drains = tuple(nets[kind] for kind in PAIR_PATTERN)
        stripes, gates = _common_source(drains, nets["tail"], None)
        for index, kind in enumerate(PAIR_PATTERN):
            gates[2 * index + 1:2 * index + 3] = [nets["sense"] if kind == "o" else "VREF"] * 2
        plan.append((f"pair {side}", _variant(devices.LOOP_PAIR, len(gates)), stripes, gates, False,
                     {"top": nets["sense"], "bottom": "VREF"}))

    # NMOS diode, then the PMOS half with the loop loads first
    pairs = DIODE_FINGERS // 2
    row("nsink", devices.IPG_SINK, ("ny",) * pairs, "VSS", "vbnd")
    row("nswitch", devices.IPG_NSWITCH, ("nz",) * pairs, "ny", "VDD")
    for side, nets in LOOPS.items():
        row(f"load {side}", devices.LOOP_LOAD, (nets["o"], nets["out"]), "VDD", nets["o"], pmos=True)
    row("pswitch", devices.IPG_PSWITCH, ("pz",) * pairs, "px", "VSS", pmos=True)
    row("psource", devices.IPG_SOURCE, ("px",) * pairs, "VDD", "vbpd", pmos=True)
    row("pmirror", devices.FEED_P, PMOS_DRAINS, "VDD", "pm", pmos=True)
    return plan


def decoupling_plan():
    """{net: (name, variant, stripe nets, gate nets)} of each MOS decoupling block."""
    plan = {}
    for net, gate, fingers in decoupling():
        variant = _variant(devices.DECAP, fingers)
        if gate == "VDD":
            stripes, gates = [net] * (fingers + 1), ["VDD"] * fingers
        else:
            stripes, gates = ["VSS"] * (fingers + 1), [net] * fingers
        plan[net] = (f"decap {net}", variant, stripes, gates)
    return plan


def variants():
    """Every device the cell places."""
    found = [item[1] for item in layout_plan()]
    found += [item[1] for item in decoupling_plan().values()]
    found += [_variant(devices.LINE_RESISTOR, 1), _variant(devices.MASTER_RESISTOR, 1)]
    return list(dict.fromkeys(found))


# A feed's 160 uA and the wire that senses its node meet only at the diode,
# so the loop sees the diode's drain and not the drop along the feed.
SENSED = {"pz": "pswitch", "nz": "nswitch"}
LOOP_PAIRS = {"pz": "pair p", "nz": "pair n"}

# met3 lanes, met4 tracks and risers in um; the supplies and lines get a lane every few um.
# The plated rows' nets land in a narrow margin beside their last junction, which takes
# one lane a net: 1 um for the lines and narrow ones for the rest, which carry no DC.
WIDTHS = dense.Widths(
    lanes={"VDD": 1.0, "VSS": 1.0, "ncf": 0.6, **{feed: 0.6 for feed in FEEDS}, **{line: 1.0 for line in LINES}},
    tracks={"VDD": 2.0, "VSS": 2.0, "ncf": 1.0, **{feed: 1.0 for feed in FEEDS},
            ("VBN_BIG", 0): 2.0, ("VBN_SMALL", 0): 2.0, ("VBP_BIG", 2): 2.0, ("VBP_SMALL", 2): 2.0},
    every={"VDD": 12.0, "VSS": 12.0, **{line: 10.0 for line in LINES}},
    risers={"VDD": 1.0, "VSS": 1.0},
    quiet={"VDD": (0.6, 30.0), "VSS": (0.6, 30.0), **{line: (1.0, None) for line in LINES},
           **{net: (dense.NARROW, None) for net in FEEDS + ("VSTARVE",)}},
    quiet_blocks=("plated",),
)

# rows bottom up, and the row of each port's pin
PIN_ROWS = {"IBIAS": 0, "VBN_BIG": 0, "VBN_SMALL": 0, "VBP_BIG": 2, "VBP_SMALL": 2,
            "VDD": 1, "VSS": 1, "VREF": 1, "VSTARVE": 1}
ROW_GAP = 0.8       # keeps lanes at the tap straps one keep-out from the plates of the next row
LINE_RESISTORS_N = LINE_RESISTORS[2:]
LINE_RESISTORS_P = LINE_RESISTORS[:2]


def _routes(block, net):
    if net in SENSED and block == SENSED[net]:
        return (net, f"{net}:sense")
    if net in SENSED and block == LOOP_PAIRS[net]:
        return (f"{net}:sense",)
    return (net,)


def _margin(buses):
    """Width of the landing margin for a plated row's buses and its tap straps."""
    nets = {net for net, _, _ in buses} | {"VSS"}
    return sum(WIDTHS.block_lane(net, "plated")[0] + dense.SPACE3 for net in nets) + 0.2


def build(out, kit=DEFAULT_KIT):
    plan = {item[0]: item for item in layout_plan()}
    decaps = decoupling_plan()
    paths = devices.draw(variants(), kit=kit)
    canvas = Canvas("ipg_bias", kit)

    def fet(name, gate_height=LINE_STRAP, reach=0.0, sparse=False):
        _, variant, stripes, gates, pmos, sides = plan[name]
        return lambda x, y: blocks.fet_block(canvas, name, paths[variant], variant.fingers, stripes, gates, x, y,
                                             pmos=pmos, gate_sides=sides, gate_height=gate_height, reach=reach,
                                             sparse=sparse)

    def decap(net):
        name, variant, stripes, gates = decaps[net]
        return name, lambda x, y: blocks.fet_block(canvas, name, paths[variant], variant.fingers, stripes, gates,
                                                   x, y, sparse=True, gate_height=LINE_STRAP)

    def resistors(name, size, ends, reach):
        path = paths[_variant(size, 1)]
        return lambda x, y: blocks.resistor_block(canvas, name, path, ends, x, y, reach=reach)

    def flush(names, extra):
        """Blocks whose straps all end at one x, extra um past the widest device."""
        widest = max(_device_width(paths[plan[name][1]]) for name in names)
        return [fet(name, gate_height=blocks.PORT, reach=widest - _device_width(paths[plan[name][1]]) + extra)
                for name in names]

    def plated(index, y):
        segments = [mim.Segment(line, supply, [decap(net) for net, _, _ in under])
                    for line, supply, under in PLATED_ROWS[index]]
        buses = [mim.Bus(*bus) for bus in ROW_BUSES[index]]
        row = mim.plated_row(canvas, f"plated {index}", segments, buses, 0.0, y, lanes=_margin(ROW_BUSES[index]))
        return row, dense.Group([row.block])

    def loops(x, y):
        """The two loop pairs stacked, with the starving diode and both diodes side by side over them."""
        placed = []
        for name in ("pair n", "pair p"):
            block = fet(name, gate_height=blocks.PORT)(x, y)
            placed.append(block)
            y = block.bbox.top + 0.6
        cursor = x
        for name in ("starve", "nsink", "nswitch", "pswitch", "psource"):
            block = fet(name, gate_height=blocks.PORT)(cursor, y)
            placed.append(block)
            cursor = block.bbox.right + 0.6

        # one n-well over the PMOS diode's two blocks
        pmos = [block for block in placed if block.pmos]
        canvas.rect("nwell", box(min(block.well.left for block in pmos),
                                 min(min(block.well.bottom, block.bbox.bottom) for block in pmos),
                                 max(block.well.right for block in pmos), max(block.well.top for block in pmos)),
                    what="PMOS diode n-well")
        return dense.Group(placed)

    # Three rows of 20 um devices. The decoupling of the VBN lines fills the bottom
    # row under their plates and that of the VBP lines the top one, so no net
    # crosses a plated row. The middle row holds the mirrors, loops and diodes,
    # with the NMOS mirror at its right end under the short groups of the plated
    # rows, where its few lanes leave room for the risers.
    lower_row, lower_group = plated(0, 0.0)
    lower = [lower_group] + dense.place_row(canvas, [
        resistors("line resistors n", devices.LINE_RESISTOR, LINE_RESISTORS_N, 4.0),
        fet("cascode ncp"),
    ], lower_row.block.bbox.right + 0.6, 0.0)
    middle_y = max(block.bbox.top for group in lower for block in group.blocks) + ROW_GAP
    middle = dense.place_row(canvas, [fet("pmirror")], 0.0, middle_y)
    middle.append(loops(middle[-1].right + 0.6, middle_y))
    middle += dense.place_row(canvas, [
        fet("cascode ncf"), fet("cascode nc0"), fet("nmirror"),
    ], middle[-1].right + 0.6, middle_y)
    upper_y = max(block.bbox.top for group in middle for block in group.blocks) + ROW_GAP
    upper_row, upper_group = plated(1, upper_y)
    upper = [upper_group] + dense.place_row(canvas, [
        resistors("line resistors p", devices.LINE_RESISTOR, LINE_RESISTORS_P, 4.0),
        flush(("load n", "load p"), 0.5),
        resistors("master resistor", devices.MASTER_RESISTOR, MASTER_RESISTOR, 1.5),
    ], upper_row.block.bbox.right + 0.6, upper_y)
    rows = dense.rows_of([lower, middle, upper])
    plates = lower_row.plates + upper_row.plates
    sized = mim_plates_um()
    for record in plates:
        drawn = (round(record.box.width(), 3), round(record.box.height(), 3))
        if drawn != sized[record.line]:
            raise KlompError(f"the {record.line} plate is drawn {drawn[0]} by {drawn[1]} um, "
                             f"but the schematic gives {sized[record.line][0]} by {sized[record.line][1]}")

    groups = [group for row in rows for group in row.groups]
    left = min(group.left for group in groups) - MARGIN
    right = max(group.right for group in groups) + MARGIN
    bottom = min(row.bottom for row in rows) - MARGIN
    top = max(row.top for row in rows) + MARGIN
    keep_out = {0: mim.keep_outs(lower_row), 2: mim.keep_outs(upper_row)}
    dense.route(canvas, rows, WIDTHS, _routes, pins=PORTS, pin_rows=PIN_ROWS, right=right, keep_out=keep_out)
    mim.check_clearance(canvas, plates)

    outline = box(left, bottom, right, top)
    canvas.rect("prBoundary", outline, purpose="boundary", what="cell boundary")
    canvas.save(out)
    return {
        "cell": "ipg_bias",
        "gds": str(out),
        "area_um2": round(outline.width() * outline.height(), 3),
        "width_um": round(outline.width(), 3),
        "height_um": round(outline.height(), 3),
        "pins": {name: canvas.pin_record(name) for name in PORTS},
        "decoupling_fingers": decoupling_fingers(),
        "mim_plates_um": {record.line: [round(record.box.width(), 3), round(record.box.height(), 3)]
                          for record in plates},
        "group_area_um2": {" + ".join(block.name for block in group.blocks):
                           round((group.right - group.left + 0.6) * (row.top - row.bottom), 1)
                           for row in rows for group in row.groups},
    }


MARGIN = 0.5    # group boxes to the cell's outline


def _device_width(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cell().dbbox().width()
