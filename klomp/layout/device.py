"""Where a Magic-drawn transistor has its source, drain and gate metal."""

from dataclasses import dataclass

import klayout.db as db

from ..kit import DEFAULT_KIT, KlompError
from .layers import gds_layer


@dataclass
class DeviceMetal:
    """met1 of one device, in the coordinates of its own cell.

    stripes are the source/drain stripes from left to right (even index:
    source, odd: drain); gate_pads are the met1 pads of the poly contacts.
    """

    stripes: list
    gate_pads: list
    diff: db.DBox
    bbox: db.DBox

    def transformed(self, trans):
        return DeviceMetal([s.transformed(trans) for s in self.stripes],
                           [p.transformed(trans) for p in self.gate_pads],
                           self.diff.transformed(trans), self.bbox.transformed(trans))

    def sources(self):
        return self.stripes[0::2]

    def drains(self):
        return self.stripes[1::2]


def _region(layout, cell, name, purpose, kit):
    number, datatype = gds_layer(name, purpose, kit)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def device_metal(path, fingers, kit=DEFAULT_KIT):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    dbu = layout.dbu
    diff = _region(layout, cell, "diff", "drawing", kit)
    poly = _region(layout, cell, "poly", "drawing", kit)
    met1 = _region(layout, cell, "met1", "drawing", kit).merged()
    if diff.is_empty() or met1.is_empty():
        raise KlompError(f"{path} has no diffusion or no met1")
    stripes = met1.interacting(diff)
    pads = met1.not_interacting(diff).interacting(poly)
    stripe_boxes = sorted((p.bbox().to_dtype(dbu) for p in stripes.each()), key=lambda b: b.left)
    pad_boxes = sorted((p.bbox().to_dtype(dbu) for p in pads.each()), key=lambda b: (b.left, b.bottom))
    if len(stripe_boxes) != fingers + 1:
        raise KlompError(f"{path}: {len(stripe_boxes)} source/drain stripes for {fingers} fingers")
    if not pad_boxes:
        raise KlompError(f"{path}: no gate contact pads on met1")
    return DeviceMetal(stripe_boxes, pad_boxes, diff.bbox().to_dtype(dbu), cell.dbbox())
