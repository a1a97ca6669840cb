"""ipg_bias, the gate-line bias of the impulse generator DAC."""

from .. import devices
from ..kit import DEFAULT_KIT, oxide_capacitance
from ..layout import blocks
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
    ("VBP_BIG", "VDD", (17, 17)),
    ("VBP_SMALL", "VDD", (15,)),
    ("VBN_BIG", "line", (15, 14, 14)),
    ("VBN_SMALL", "line", (10, 9)),
    ("nz", "VDD", (5,)),
    ("pz", "VDD", (5,)),
    ("VSTARVE", "line", (3,)),
)

# The lines run wide from their pins to every decoupling finger, so that the
# wiring's resistance times the line capacitance stays well under a slot.
LINES = ("VBP_BIG", "VBP_SMALL", "VBN_BIG", "VBN_SMALL")
LINE_STRAP = 1.0

# nets that carry a diode's 160 uA between the columns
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


def build(out, kit=DEFAULT_KIT):
    plan = layout_plan()
    decaps = decoupling_plan()
    paths = devices.draw(variants(), kit=kit)
    canvas = Canvas("ipg_bias", kit)

    def fet(name, variant, stripes, gates, pmos=False, sides=None, sparse=False, gate_height=blocks.PORT):
        return lambda x, y: blocks.fet_block(canvas, name, paths[variant], variant.fingers, stripes, gates,
                                             x, y, pmos=pmos, gate_sides=sides, sparse=sparse, gate_height=gate_height)

    def resistors(name, size, ends):
        path = paths[_variant(size, 1)]
        return lambda x, y: blocks.resistor_block(canvas, name, path, ends, x, y)

    def rows(*nets):
        return [fet(*row, sparse=True, gate_height=LINE_STRAP) for net in nets for row in decaps[net]]

    # The mirrors get a column of their own, and the diodes the narrow column
    # beside it, so that a diode's 160 uA and its supply current run only a
    # few um of met2 to their channel. The loops sit beyond the diodes, so
    # that no DC flows between a diode and the point where its loop senses it.
    active = {name: fet(name, variant, stripes, gates, pmos, sides)
              for name, variant, stripes, gates, pmos, sides in plan}
    mirrors = ("nmirror",) + tuple(f"cascode {source}" for source, _ in CASCODES)
    diodes = ("nsink", "nswitch", "pswitch", "psource")
    groups = [
        [active[name] for name in mirrors]
        + [resistors("master resistor", devices.MASTER_RESISTOR, MASTER_RESISTOR), active["pmirror"]],
        [active[name] for name in diodes],
        [resistors("line resistors", devices.LINE_RESISTOR, LINE_RESISTORS)] + rows("VSTARVE")
        + [build for name, build in active.items() if name not in mirrors + diodes + ("pmirror",)],
        rows("VBP_BIG", "VBP_SMALL"),
        rows("VBN_BIG"),
        rows("VBN_SMALL", "nz", "pz"),
    ]

    # columns left to right, each followed by its channel
    columns = []
    x = 0.0
    # wide trunks where DC flows, and on the lines in the decoupling's channels
    for index, group in enumerate(groups):
        column = blocks.stack(canvas, group, x, 0.0, wide=blocks.SUPPLIES + FEEDS if index < 3 else LINES)
        columns.append(column)
        nets = {port.net for block in column.blocks for port in block.ports}
        x = max(block.bbox.right for block in column.blocks) + 0.6 + 1.0
        x += blocks.channel_width(nets, column.wide)
    blocks.route(canvas, columns, set(PORTS), LINES + FEEDS)

    outline = blocks.outline(columns)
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
    }

