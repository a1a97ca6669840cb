"""ipg_bias, the gate-line bias of the impulse generator DAC."""

import klayout.db as db

from .. import devices
from ..kit import DEFAULT_KIT, oxide_capacitance
from ..layout import blocks, dense
from ..layout.draw import Canvas, box

PORTS = ("VDD", "VSS", "IBIAS", "VREF", "VBP_BIG", "VBP_SMALL", "VBN_BIG", "VBN_SMALL", "VSTARVE")

# drain stripes of the two mirrors, two fingers each, centre outwards alike
NMOS_DRAINS = ("ncf",) * 4 + ("nc0", "ncp") + ("ncf",) * 4
PMOS_DRAINS = ("nz",) * 8 + ("pm", "VSTARVE", "VSTARVE", "pm") + ("nz",) * 8

# the cascodes over the NMOS mirror: (source, drain stripes), two fingers a stripe
CASCODES = (("nc0", ("nmg",)), ("ncf", ("pz",) * 8), ("ncp", ("pm",)))

# drain stripes of a loop pair, o under the gates on its sensed node, the output under those on VREF
PAIR_PATTERN = ("o", "out", "out", "o") * 8
LOOPS = {"n": {"sense": "nz", "o": "o1", "out": "vbnd", "tail": "tailn"},
         "p": {"sense": "pz", "o": "o2", "out": "vbpd", "tail": "tailp"}}

DIODE_FINGERS = 8

# decoupling of the 20 um / 3 um unit: (net, gate on the net or on VDD, fingers of each row)
DECOUPLING = (
    ("VBP_BIG", "VDD", (34,)),
    ("VBP_SMALL", "VDD", (15,)),
    ("VBN_BIG", "line", (43,)),
    ("VBN_SMALL", "line", (19,)),
    ("nz", "VDD", (5,)),
    ("pz", "VDD", (5,)),
    ("VSTARVE", "line", (3,)),
)

# The lines run wide from their pins to every decoupling finger, so that the
# wiring's resistance times the line capacitance stays well under a slot.
LINES = ("VBP_BIG", "VBP_SMALL", "VBN_BIG", "VBN_SMALL")
LINE_STRAP = 1.0

# nets that carry a diode's 160 uA from its feed
FEEDS = ("pz", "nz")

LINE_RESISTORS = (("vbpd", "VBP_BIG"), ("vbpd", "VBP_SMALL"), ("vbnd", "VBN_BIG"), ("vbnd", "VBN_SMALL"))
MASTER_RESISTOR = (("IBIAS", "nmg"),)


def decoupling_fingers():
    """Unit fingers on each decoupled net."""
    return {net: sum(rows) for net, _, rows in DECOUPLING}


def drawn_capacitance_pf(kit=DEFAULT_KIT):
    """Oxide capacitance of each decoupled net's drawn gate area."""
    unit = devices.DECAP.w * devices.DECAP.l * oxide_capacitance(devices.DECAP.device, kit) / 1000
    return {net: fingers * unit for net, fingers in decoupling_fingers().items()}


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
    """{net: [(name, variant, stripe nets, gate nets) of each row]}."""
    plan = {}
    for net, gate, rows in DECOUPLING:
        for index, fingers in enumerate(rows):
            variant = _variant(devices.DECAP, fingers)
            if gate == "VDD":
                stripes, gates = [net] * (fingers + 1), ["VDD"] * fingers
            else:
                stripes, gates = ["VSS"] * (fingers + 1), [net] * fingers
            plan.setdefault(net, []).append((f"decap {net} {index}", variant, stripes, gates))
    return plan


def variants():
    """Every device the cell places."""
    found = [item[1] for item in layout_plan()]
    found += [row[1] for rows in decoupling_plan().values() for row in rows]
    found += [_variant(devices.LINE_RESISTOR, 1), _variant(devices.MASTER_RESISTOR, 1)]
    return list(dict.fromkeys(found))


# A feed's 160 uA and the wire that senses its node meet only at the diode,
# so the loop sees the diode's drain and not the drop along the feed.
SENSED = {"pz": "pswitch", "nz": "nswitch"}
LOOP_PAIRS = {"pz": "pair p", "nz": "pair n"}

# met3 lanes, met4 tracks and risers in um; the supplies and lines get a lane every few um, but
# the supplies only every 30 um over the decoupling, which carries no DC, to keep the extraction small
WIDTHS = dense.Widths(
    lanes={"VDD": 1.0, "VSS": 1.0, "ncf": 0.6, **{feed: 0.6 for feed in FEEDS}, **{line: 1.0 for line in LINES}},
    tracks={"VDD": 2.0, "VSS": 2.0, "ncf": 1.0, **{feed: 1.0 for feed in FEEDS},
            ("VBN_BIG", 0): 2.0, ("VBP_BIG", 1): 2.0, ("VBP_SMALL", 1): 2.0, ("VBN_SMALL", 1): 2.0},
    every={"VDD": 12.0, "VSS": 12.0, **{line: 10.0 for line in LINES}},
    risers={"VDD": 2.0, "VSS": 2.0},
    quiet={"VDD": (0.6, 30.0), "VSS": (0.6, 30.0)},
    quiet_blocks=("decap",),
)

# rows bottom up, and the row of each port's pin
PIN_ROWS = {"IBIAS": 0, "VBN_BIG": 0, "VBP_BIG": 1, "VBP_SMALL": 1, "VBN_SMALL": 1,
            "VDD": 2, "VSS": 2, "VREF": 2, "VSTARVE": 2}
ROW_GAP = 1.0       # between the NMOS rows and the row with the n-wells


def _routes(block, net):
    if net in SENSED and block == SENSED[net]:
        return (net, f"{net}:sense")
    if net in SENSED and block == LOOP_PAIRS[net]:
        return (f"{net}:sense",)
    return (net,)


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

    def decap(net, bottom_tap=True):
        (name, variant, stripes, gates), = decaps[net]
        return lambda x, y: blocks.fet_block(canvas, name, paths[variant], variant.fingers, stripes, gates, x, y,
                                             sparse=True, gate_height=LINE_STRAP, bottom_tap=bottom_tap)

    def resistors(name, size, ends, reach):
        path = paths[_variant(size, 1)]
        return lambda x, y: blocks.resistor_block(canvas, name, path, ends, x, y, reach=reach)

    def flush(names, extra):
        """Blocks whose straps all end at one x, extra um past the widest device."""
        widest = max(_device_width(paths[plan[name][1]]) for name in names)
        return [fet(name, gate_height=blocks.PORT, reach=widest - _device_width(paths[plan[name][1]]) + extra)
                for name in names]

    # Three rows of 20 um devices, about 72 um in all. The lower two are
    # NMOS only and share the tap strip between them; the top one holds the
    # PMOS mirror, the loops and the diodes at the right, next to the pins.
    mirrors = [fet("nmirror"), fet("cascode nc0"), fet("cascode ncf"), fet("cascode ncp"),
               resistors("master resistor", devices.MASTER_RESISTOR, MASTER_RESISTOR, 1.5)]
    lower = dense.place_row(canvas, [decap("VBN_BIG")] + mirrors, 0.0, 0.0)
    tap_pitch = lower[0].blocks[0].bbox.height() - blocks.TAP
    middle = dense.place_row(canvas, [decap(net, bottom_tap=False) for net in ("VBP_SMALL", "VBN_SMALL", "VBP_BIG")],
                             0.0, tap_pitch)
    top_y = max(group.blocks[0].bbox.top for group in middle) + ROW_GAP
    upper = dense.place_row(canvas, [
        decap("nz"), decap("pz"), decap("VSTARVE"), fet("pmirror"),
        [fet("pair n", gate_height=blocks.PORT), fet("pair p", gate_height=blocks.PORT),
         fet("starve", gate_height=blocks.PORT)],
        flush(("nsink", "nswitch", "pswitch", "psource"), 1.5),
        flush(("load n", "load p"), 0.5),
        [resistors("line resistors", devices.LINE_RESISTOR, LINE_RESISTORS, 4.0)],
    ], 0.0, top_y)
    rows = dense.rows_of([lower, middle, upper])

    groups = [group for row in rows for group in row.groups]
    left = min(group.left for group in groups) - 0.5
    right = max(group.right for group in groups) + 0.5
    bottom = min(row.bottom for row in rows) - 0.5
    top = max(row.top for row in rows) + 0.5
    dense.route(canvas, rows, WIDTHS, _routes, pins=PORTS, pin_rows=PIN_ROWS, right=right)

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
        "group_area_um2": {" + ".join(block.name for block in group.blocks):
                           round((group.right - group.left + 0.6) * (row.top - row.bottom), 1)
                           for row in rows for group in row.groups},
    }


def _device_width(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cell().dbbox().width()
