"""ipg_bias, the gate-line bias of the impulse generator DAC."""

from .. import devices
from ..kit import DEFAULT_KIT, oxide_capacitance
from ..layout import blocks
from ..layout.draw import Canvas, box

PORTS = ("VDD", "VSS", "IBIAS", "VBP_BIG", "VBP_SMALL", "VBN_BIG", "VBN_SMALL", "VSTARVE")

# drain stripes of the two mirrors, two fingers each, centre outwards alike
NMOS_DRAINS = ("vbpd",) * 4 + ("IBIAS", "pm") + ("vbpd",) * 4
PMOS_DRAINS = ("nz",) * 4 + ("pm", "VSTARVE") + ("nz",) * 4

# the loop pair's drain stripes: o1 under gates on nz, vbnd under gates on vref
PAIR_DRAINS = ("o1", "vbnd", "vbnd", "o1") * 4

DIODE_FINGERS = 8

# decoupling of the 20 um / 3 um unit: (net, gate on the net or on VDD, fingers of each row)
DECOUPLING = (
    ("VBP_BIG", "VDD", (13, 13)),
    ("VBP_SMALL", "VDD", (11,)),
    ("VBN_BIG", "line", (14, 13, 13)),
    ("VBN_SMALL", "line", (9, 8)),
    ("nz", "VDD", (5,)),
    ("VSTARVE", "line", (3,)),
)

# The lines run wide from their pins to every decoupling finger, so that the
# wiring's resistance times the line capacitance stays well under a slot.
LINES = ("VBP_BIG", "VBP_SMALL", "VBN_BIG", "VBN_SMALL")
LINE_STRAP = 1.0

# nets that carry a diode's 160 uA between the columns
FEEDS = ("vbpd", "nz")

LINE_RESISTORS = (("vbpd", "VBP_BIG"), ("vbpd", "VBP_SMALL"), ("vbnd", "VBN_BIG"), ("vbnd", "VBN_SMALL"))
DIVIDER = (("VDD", "d1"), ("d1", "d2"), ("d2", "vref"), ("vref", "d4"), ("d4", "VSS"))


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

    # NMOS mirror with the loop tail's finger at its end
    stripes, gates = _common_source(NMOS_DRAINS, "VSS", "IBIAS")
    stripes = stripes[:-1] + ["tail", "tail"]
    gates = gates[:-1] + ["IBIAS", "tail"]
    plan.append(("nmirror", _variant(devices.FEED_N, len(gates)), stripes, gates, False, None))

    row("starve", devices.STARVE, ("VSTARVE",) * 2, "VSS", "VSTARVE")

    # loop pair, gates on nz over the o1 drains and on vref over the vbnd drains
    stripes, gates = _common_source(PAIR_DRAINS, "tail", None)
    for index, drain in enumerate(PAIR_DRAINS):
        gates[2 * index + 1:2 * index + 3] = ["nz" if drain == "o1" else "vref"] * 2
    plan.append(("pair", _variant(devices.LOOP_PAIR, len(gates)), stripes, gates, False,
                 {"top": "nz", "bottom": "vref"}))

    # NMOS diode, then the PMOS half with the loop load first
    pairs = DIODE_FINGERS // 2
    row("nsink", devices.IPG_SINK, ("ny",) * pairs, "VSS", "vbnd")
    row("nswitch", devices.IPG_NSWITCH, ("nz",) * pairs, "ny", "VDD")
    row("load", devices.LOOP_LOAD, ("o1", "vbnd"), "VDD", "o1", pmos=True)
    row("pswitch", devices.IPG_PSWITCH, ("vbpd",) * pairs, "px", "VSS", pmos=True)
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
    found += [_variant(devices.LINE_RESISTOR, 1), _variant(devices.DIVIDER_RESISTOR, 1)]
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

    # The mirrors get a column of their own, so that the diodes' 160 uA runs
    # only a few um of met2 to their channel.
    active = {name: fet(name, variant, stripes, gates, pmos, sides)
              for name, variant, stripes, gates, pmos, sides in plan}
    mirrors = ("nmirror", "pmirror")
    # The line resistors sit in the diodes' column, so that the diodes' 160 uA
    # to and from the mirrors never runs between a diode and its lines.
    groups = [
        [active["nmirror"], resistors("divider", devices.DIVIDER_RESISTOR, DIVIDER), active["pmirror"]],
        [resistors("line resistors", devices.LINE_RESISTOR, LINE_RESISTORS)] + rows("VSTARVE")
        + [build for name, build in active.items() if name not in mirrors],
        rows("VBP_BIG", "VBP_SMALL"),
        rows("VBN_BIG"),
        rows("VBN_SMALL", "nz"),
    ]

    # columns left to right, each followed by its channel
    columns = []
    x = 0.0
    # wide trunks where DC flows, and on the lines in the decoupling's channels
    for index, group in enumerate(groups):
        column = blocks.stack(canvas, group, x, 0.0, wide=blocks.SUPPLIES + FEEDS if index < 2 else LINES)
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

