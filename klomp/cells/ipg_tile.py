"""ipg_tile, two columns by two rows of ipg_cell placed as the DAC array places them."""

import tempfile
from pathlib import Path

import klayout.db as db

from ..kit import DEFAULT_KIT, KlompError
from ..layout.draw import Canvas, box
from . import ipg_cell

# position suffix, column, mirrored (upper row)
POSITIONS = (("LL", 0, False), ("LR", 1, False), ("UL", 0, True), ("UR", 1, True))

# The rows share the ntap strip and the columns abut their rails, so VDD is
# one piece of met1. VSS is two rails, one for each row, which only the
# substrate joins inside the tile. Nothing else touches across a junction,
# so every other port stays the unit's own.
SHARED = ("VDD", "VSS")
OWN = ("OUT", "VBP", "VBN", "SP", "SN")
PORTS = SHARED + tuple(f"{name}_{suffix}" for name in OWN for suffix, _, _ in POSITIONS)


def port_name(unit_port, suffix):
    return unit_port if unit_port in SHARED else f"{unit_port}_{suffix}"


def _boundary(canvas, cell):
    shapes = db.Region(cell.begin_shapes_rec(canvas.layer("prBoundary", "boundary")))
    if shapes.is_empty():
        raise KlompError(f"{cell.name} has no prBoundary")
    return shapes.bbox().to_dtype(canvas.layout.dbu)


def build(out, kit=DEFAULT_KIT):
    canvas = Canvas("ipg_tile", kit)

    # unit cell, drawn once and kept as a subcell
    with tempfile.TemporaryDirectory(prefix="ipg_tile.") as folder:
        unit_path = Path(folder) / "ipg_cell.gds"
        unit = ipg_cell.build(unit_path, kit=kit)
        unit_cell = canvas.import_gds(unit_path)
        outline = _boundary(canvas, unit_cell)

        # lower row as drawn, upper row mirrored about the shared top edge
        instances = {}
        for suffix, column, mirrored in POSITIONS:
            x = column * outline.width()
            y = 2 * outline.top if mirrored else 0.0
            canvas.place(unit_path, x, y, mirror_x=mirrored, what=f"ipg_cell {suffix}")
            instances[suffix] = {"x": round(x, 3), "y": round(y, 3), "mirror_x": mirrored}

    # the unit's pins, carried up as the tile's ports
    pins = {}
    for suffix, _, _ in POSITIONS:
        where = instances[suffix]
        trans = db.DCplxTrans(1.0, 0.0, where["mirror_x"], where["x"], where["y"])
        for unit_port, pin in unit["pins"].items():
            name = port_name(unit_port, suffix)
            shape = db.DBox(*pin["box"]).transformed(trans)
            shape = box(shape.left, shape.bottom, shape.right, shape.top)
            canvas.label(pin["layer"], name, shape, what=f"pin {name} {suffix}")
            entry = pins.setdefault(name, {"layer": pin["layer"], "boxes": []})
            entry["boxes"].append([round(v, 3) for v in (shape.left, shape.bottom, shape.right, shape.top)])
    missing = [name for name in PORTS if name not in pins]
    if missing or len(pins) != len(PORTS):
        raise KlompError(f"the ipg_cell pins give no port {', '.join(missing)}" if missing
                         else f"the ipg_cell pins give ports beyond {' '.join(PORTS)}")

    # boundary
    boundary = box(outline.left, outline.bottom, outline.left + 2 * outline.width(), 2 * outline.top - outline.bottom)
    canvas.rect("prBoundary", boundary, purpose="boundary", what="tile boundary")

    canvas.save(out)
    return {
        "cell": "ipg_tile",
        "gds": str(out),
        "area_um2": round(boundary.width() * boundary.height(), 3),
        "width_um": round(boundary.width(), 3),
        "height_um": round(boundary.height(), 3),
        "pins": {name: pins[name] for name in PORTS},
        "instances": instances,
    }
