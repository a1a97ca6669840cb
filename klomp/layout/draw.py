"""A layout under construction, in um, that keeps a record of what it drew."""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import DEFAULT_KIT, KlompError
from .layers import gds_layer
from .rules import CUT_ABOVE, CUTS, IMPLANT_ENCLOSURE, NWELL_ENCLOSE_NTAP, STACK, TAP_LICON_ENCLOSURE, WIRES

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


@dataclass
class Drawn:
    what: str
    layer: str
    box: db.DBox


class Canvas:
    def __init__(self, name, kit=DEFAULT_KIT):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.drawn = []
        self._imported = {}

    # layers and shapes

    def layer(self, name, purpose="drawing"):
        number, datatype = gds_layer(name, purpose, self.kit)
        return self.layout.layer(number, datatype)

    def rect(self, name, shape, purpose="drawing", what="shape"):
        if shape.width() <= 0 or shape.height() <= 0:
            raise KlompError(f"empty {name} rectangle {shape} for {what}")
        wire = WIRES.get(name)
        if wire and min(shape.width(), shape.height()) < wire["width"] - 1e-9:
            raise KlompError(f"{name} rectangle {shape} for {what} is under the {wire['width']} um width")
        self.top.shapes(self.layer(name, purpose)).insert(shape)
        self.drawn.append(Drawn(what, f"{name}.{purpose}", shape))
        return shape

    def strap(self, name, start, end, width, what="strap"):
        """A straight wire of the given width between two points on one axis."""
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        if abs(y0 - y1) < 1e-9:
            shape = box(min(x0, x1), y0 - half, max(x0, x1), y0 + half)
        elif abs(x0 - x1) < 1e-9:
            shape = box(x0 - half, min(y0, y1), x0 + half, max(y0, y1))
        else:
            raise KlompError(f"{what}: a strap runs along x or y, not from {start} to {end}")
        return self.rect(name, shape, what=what)

    # cuts and vias

    def cut_array(self, cut, region, what="cut"):
        """As many cuts as fit in region, centred; the boxes drawn."""
        rule = CUTS[cut]
        size, space = rule["size"], rule["space"]
        columns = math.floor((region.width() + space + 1e-9) / (size + space))
        rows = math.floor((region.height() + space + 1e-9) / (size + space))
        if columns < 1 or rows < 1:
            raise KlompError(f"no {cut} fits in {region} for {what}")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        left = snap(region.center().x - span_x / 2)
        bottom = snap(region.center().y - span_y / 2)
        cuts = []
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                cuts.append(self.rect(cut, box(x, y, x + size, y + size), what=what))
        return cuts

    def via(self, cut, region, what="via", enclose_x=None, enclose_y=None):
        """Cuts of one layer in region with landing pads on both metals.

        Pads take the larger enclosure on every side unless enclose_x or
        enclose_y narrows an axis. The rule wants the larger one on both
        sides of at least one axis, so narrow one axis only.
        """
        rule = CUTS[cut]
        if enclose_x is not None and enclose_y is not None:
            raise KlompError(f"{what}: narrow the {cut} pads on one axis only")
        cuts = self.cut_array(cut, region, what)
        bound = db.DBox()
        for item in cuts:
            bound += item
        for side in ("below", "above"):
            layer = rule[side]
            if layer is None:
                continue
            wide = max(rule[f"enc_{side}"], rule[f"enc_{side}_end"])
            grow_x = wide if enclose_x is None else max(enclose_x, rule[f"enc_{side}"])
            grow_y = wide if enclose_y is None else max(enclose_y, rule[f"enc_{side}"])
            pad = box(bound.left - grow_x, bound.bottom - grow_y, bound.right + grow_x, bound.top + grow_y)
            width = WIRES.get(layer, {}).get("width", 0)
            if pad.width() < width:
                pad = box(pad.center().x - width / 2, pad.bottom, pad.center().x + width / 2, pad.top)
            if pad.height() < width:
                pad = box(pad.left, pad.center().y - width / 2, pad.right, pad.center().y + width / 2)
            self.rect(layer, pad, what=what)
        return bound

    def via_stack(self, bottom, top, region, what="via stack"):
        """Vias from layer bottom up to layer top through region; the cut bounds drawn."""
        if bottom not in STACK or top not in STACK or STACK.index(bottom) >= STACK.index(top):
            raise KlompError(f"no via stack from {bottom} to {top}")
        bounds = []
        for layer in STACK[STACK.index(bottom):STACK.index(top)]:
            bounds.append(self.via(CUT_ABOVE[layer], region, what))
        return bounds

    # taps

    def tap_strip(self, kind, region, what=None, contact_every=None):
        """An ntap or ptap strip filling region, contacted up to met1.

        An ntap is given its own n-well around it; the caller merges it with
        the n-well of the devices. With contact_every, the contacts come in
        short groups that far apart, which keeps resistance extraction small.
        """
        if kind not in ("ntap", "ptap"):
            raise KlompError(f"unknown tap kind '{kind}'")
        what = what or kind
        self.rect("tap", region, what=what)
        implant = "nsdm" if kind == "ntap" else "psdm"
        grow = IMPLANT_ENCLOSURE
        self.rect(implant, box(region.left - grow, region.bottom - grow, region.right + grow, region.top + grow),
                  what=what)
        if kind == "ntap":
            grow = NWELL_ENCLOSE_NTAP
            self.rect("nwell", box(region.left - grow, region.bottom - grow, region.right + grow, region.top + grow),
                      what=what)
        inner = box(region.left + TAP_LICON_ENCLOSURE, region.bottom + TAP_LICON_ENCLOSURE,
                    region.right - TAP_LICON_ENCLOSURE, region.top - TAP_LICON_ENCLOSURE)
        windows = [(inner.left, inner.right)]
        if contact_every is not None and inner.width() > 2 * contact_every:
            count = math.ceil(inner.width() / contact_every)
            pitch = (inner.width() - 1.0) / count
            windows = [(inner.left + index * pitch, inner.left + index * pitch + 1.0) for index in range(count + 1)]
        bound = db.DBox()
        for left, right in windows:
            for item in self.cut_array("licon", box(left, inner.bottom, right, inner.top), what):
                bound += item
        li = box(region.left, bound.bottom, region.right, bound.top)
        self.rect("li", li, what=what)
        # half the mcon spacing from the ends, so strips can abut
        half_space = CUTS["mcon"]["space"] / 2
        mbound = db.DBox()
        for left, right in windows:
            mcon_region = box(max(left, region.left + half_space), bound.bottom,
                              min(right, region.right - half_space), bound.top)
            for item in self.cut_array("mcon", mcon_region, what):
                mbound += item
        enclose = CUTS["mcon"]["enc_above_end"]
        rail = box(region.left, mbound.bottom - enclose, region.right, mbound.top + enclose)
        self.rect("met1", rail, what=what)
        return rail

    # labels

    def label(self, layer, text, shape, what=None):
        """A port: a pin rectangle and a text on the layer's label purpose."""
        self.rect(layer, shape, purpose="pin", what=what or f"pin {text}")
        centre = shape.center()
        self.top.shapes(self.layer(layer, "label")).insert(db.DText(text, db.DTrans(centre.x, centre.y)))
        self.drawn.append(Drawn(what or f"label {text}", f"{layer}.label", db.DBox(centre, centre)))
        return centre

    def pin_record(self, name):
        """Layer and box of the pin drawn for port name, for a cell's report."""
        for drawn in self.drawn:
            if drawn.what == f"pin {name}":
                shape = drawn.box
                return {"layer": drawn.layer.split(".")[0],
                        "box": [round(v, 3) for v in (shape.left, shape.bottom, shape.right, shape.top)]}
        raise KlompError(f"port {name} was not drawn")

    # instances

    def import_gds(self, path):
        """The top cell of a GDS file, copied into this layout once."""
        path = Path(path)
        if path in self._imported:
            return self._imported[path]
        if not path.is_file():
            raise KlompError(f"no such layout {path}")
        source = db.Layout()
        source.read(str(path))
        tops = source.top_cells()
        if len(tops) != 1:
            raise KlompError(f"{path} has {len(tops)} top cells, not one")
        cell = self.layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        self._imported[path] = cell
        return cell

    def place(self, path, x=0.0, y=0.0, mirror_x=False, what=None):
        """Place the GDS at (x, y), optionally mirrored about the x axis; its box in the top cell."""
        cell = self.import_gds(path)
        trans = db.DCplxTrans(1.0, 0.0, mirror_x, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed = cell.dbbox().transformed(trans)
        self.drawn.append(Drawn(what or f"instance {cell.name}", "instance", placed))
        return placed

    # results

    def bbox(self):
        return self.top.dbbox()

    def save(self, path):
        path = Path(path)
        temporary = path.with_name("." + path.name)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(temporary), options)
        temporary.replace(path)
        return path
