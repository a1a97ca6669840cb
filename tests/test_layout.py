import klayout.db as db
import pytest

from klomp.kit import KlompError
from klomp.layout.draw import Canvas, box
from klomp.layout.layers import gds_layer


def shapes(canvas, layer, purpose="drawing"):
    index = canvas.layer(layer, purpose)
    return sorted((tuple(round(v, 4) for v in (s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top))
                   for s in canvas.top.shapes(index).each()))


def test_layer_numbers_from_kit():
    assert gds_layer("met1") == (68, 20)
    assert gds_layer("li") == (67, 20)
    assert gds_layer("met2", "pin") == (69, 16)
    with pytest.raises(KlompError, match="met9"):
        gds_layer("met9")


def test_single_via_against_hand_coordinates():
    canvas = Canvas("t")
    canvas.via("via", box(0, 0, 0.15, 0.15))
    assert shapes(canvas, "via") == [(0.0, 0.0, 0.15, 0.15)]
    assert shapes(canvas, "met1") == [(-0.085, -0.085, 0.235, 0.235)]
    assert shapes(canvas, "met2") == [(-0.085, -0.085, 0.235, 0.235)]


def test_via_narrowed_on_one_axis():
    canvas = Canvas("t")
    canvas.via("via", box(0, 0, 0.15, 0.15), enclose_x=0.055)
    assert shapes(canvas, "met1") == [(-0.055, -0.085, 0.205, 0.235)]
    with pytest.raises(KlompError, match="one axis"):
        canvas.via("via", box(1, 1, 1.15, 1.15), enclose_x=0.055, enclose_y=0.055)


def test_cut_array_is_centred():
    canvas = Canvas("t")
    cuts = canvas.cut_array("via", box(0, 0, 0.5, 0.15))
    assert [(round(c.left, 4), round(c.right, 4)) for c in cuts] == [(0.015, 0.165), (0.335, 0.485)]


def test_cut_array_just_too_small():
    canvas = Canvas("t")
    assert len(canvas.cut_array("via", box(0, 0, 0.15, 0.15))) == 1
    with pytest.raises(KlompError, match="no via fits"):
        canvas.cut_array("via", box(0, 0, 0.145, 0.15))


def test_via_stack_li_to_met2():
    canvas = Canvas("t")
    canvas.via_stack("li", "met2", box(0, 0, 0.5, 0.5))
    assert shapes(canvas, "mcon") == [(0.165, 0.165, 0.335, 0.335)]
    assert len(shapes(canvas, "via")) == 4
    with pytest.raises(KlompError, match="no via stack"):
        canvas.via_stack("met2", "li", box(0, 0, 0.5, 0.5))


def test_wire_width_limit():
    canvas = Canvas("t")
    canvas.rect("met1", box(0, 0, 0.14, 1))
    with pytest.raises(KlompError, match="width"):
        canvas.rect("met1", box(0, 0, 0.135, 1))


def test_label_on_metal(tmp_path):
    canvas = Canvas("t")
    canvas.rect("met2", box(0, 0, 2, 0.4))
    canvas.label("met2", "OUT", box(0, 0, 2, 0.4))
    path = canvas.save(tmp_path / "t.gds")
    layout = db.Layout()
    layout.read(str(path))
    texts = [(s.text_string, s.text_dpos.x, s.text_dpos.y)
             for s in layout.top_cell().shapes(layout.find_layer(69, 5)).each()]
    assert texts == [("OUT", 1.0, 0.2)]
    pins = [s.dbox for s in layout.top_cell().shapes(layout.find_layer(69, 16)).each()]
    assert pins == [db.DBox(0, 0, 2, 0.4)]


def test_ntap_strip_has_its_well():
    canvas = Canvas("t")
    rail = canvas.tap_strip("ntap", box(0, 0, 3, 0.41))
    assert shapes(canvas, "nwell") == [(-0.18, -0.18, 3.18, 0.59)]
    assert shapes(canvas, "tap") == [(0.0, 0.0, 3.0, 0.41)]
    assert rail.left == 0 and rail.right == 3
    with pytest.raises(KlompError, match="tap kind"):
        canvas.tap_strip("dtap", box(0, 0, 3, 0.41))


def test_place_mirrored(tmp_path):
    part = Canvas("part")
    part.rect("met1", box(0, 1, 1, 2))
    path = part.save(tmp_path / "part.gds")
    canvas = Canvas("t")
    placed = canvas.place(path, 5, 0, mirror_x=True)
    assert placed == db.DBox(5, -2, 6, -1)
    with pytest.raises(KlompError, match="no such layout"):
        canvas.place(tmp_path / "missing.gds")


def test_strap_along_each_axis():
    canvas = Canvas("t")
    assert canvas.strap("met2", (0, 1), (3, 1), 0.32) == box(0, 0.84, 3, 1.16)
    assert canvas.strap("met1", (2, 0), (2, -1), 0.2) == box(1.9, -1, 2.1, 0)
    with pytest.raises(KlompError, match="along x or y"):
        canvas.strap("met1", (0, 0), (1, 1), 0.2)
    with pytest.raises(KlompError, match="width"):
        canvas.strap("met1", (0, 0), (1, 0), 0.13)


def test_pin_record_reads_the_drawn_pin():
    canvas = Canvas("t")
    canvas.label("met2", "OUT", box(0, 0, 1, 0.5))
    assert canvas.pin_record("OUT") == {"layer": "met2", "box": [0.0, 0.0, 1.0, 0.5]}
    with pytest.raises(KlompError, match="port VDD was not drawn"):
        canvas.pin_record("VDD")
