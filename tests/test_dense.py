import pytest

from klomp.kit import KlompError
from klomp.layout import dense
from klomp.layout.blocks import Block, Port
from klomp.layout.draw import Canvas, box


def block(name, left, right, bottom, top, ports):
    """A block of the given box whose ports are (net, bottom) straps 0.32 um tall across it."""
    return Block(name, box(left, bottom, right, top),
                 [Port(net, y, y + 0.32, right, left) for net, y in ports])


def rows(*groups_by_row):
    return dense.rows_of([[dense.Group(list(blocks)) for blocks in row] for row in groups_by_row])


def shapes(canvas, what, layer=None):
    return [drawn for drawn in canvas.drawn if drawn.what == what and layer in (None, drawn.layer)]


def test_spread_keeps_met3_spacing_and_stays_inside():
    xs = dense._spread([(0.36, 1.0), (0.36, 1.0), (1.0, 1.2)], 0.0, 5.0, "x")
    gaps = [(xs[1] - 0.18) - (xs[0] + 0.18), (xs[2] - 0.5) - (xs[1] + 0.18)]
    assert min(gaps) >= dense.SPACE3 - 1e-9
    assert xs[0] - 0.18 >= 0 and xs[2] + 0.5 <= 5.0


def test_spread_refuses_one_lane_too_many():
    # four 0.36 um lanes need 4 * 0.36 + 3 * 0.3 = 2.34 um
    assert len(dense._spread([(0.36, 0.0)] * 4, 0.0, 2.345, "x")) == 4
    with pytest.raises(KlompError, match="4 lanes need more than the 2.30 um"):
        dense._spread([(0.36, 0.0)] * 4, 0.0, 2.30, "x")


def test_free_x_takes_the_rightmost_gap_that_clears():
    # a 1 um riser fits right of (0, 1) and left of (3, 4) only between 1.8 and 2.2
    for busy in ([(0.0, 1.0), (3.0, 4.0)], [(3.0, 4.0), (0.0, 1.0)]):
        assert dense._free_x(busy, 1.0, 10.0, 0.0) == pytest.approx(10.0)
        assert dense._free_x(busy, 1.0, 2.9, 0.0) == pytest.approx(2.2)
    # a gap of 1.5 um holds no 1 um lane with 0.3 um on each side
    assert dense._free_x([(0.0, 1.0), (2.5, 4.0)], 1.0, 3.0, 0.5) is None


def test_tracks_refuse_a_row_one_track_too_full():
    widths = dense.Widths()
    row = dense.Row([], 0.0, 1.0 + 3 * 0.36 + 2 * 0.3)
    assert len(dense._tracks(row, 0, {"a", "b", "c"}, widths, "r")) == 3
    with pytest.raises(KlompError, match="3 tracks need 1.68 um, the row has 1.67"):
        dense._tracks(dense.Row([], 0.0, 2.67), 0, {"a", "b", "c"}, widths, "r")


def test_tracks_are_apart_and_wide_ones_take_their_width():
    widths = dense.Widths(tracks={"VSS": 2.0})
    places = dense._tracks(dense.Row([], 0.0, 10.0), 0, {"VSS", "a", "b"}, widths, "r")
    spans = sorted((y - widths.track(name) / 2, y + widths.track(name) / 2) for name, y in places.items())
    assert all(upper[0] - lower[1] >= dense.SPACE4 - 1e-9 for lower, upper in zip(spans, spans[1:]))
    assert spans[0][0] >= 0.5 and spans[-1][1] <= 9.5


def test_lane_needs_a_span_common_to_its_straps():
    low = Block("a", box(0, 0, 10, 5), [Port("n", 1.0, 1.32, 2.0, 0.0), Port("n", 3.0, 3.32, 10.0, 5.0)])
    with pytest.raises(KlompError, match="the n straps share no span"):
        dense._lanes(dense.Group([low]), lambda block, net: (net,), dense.Widths())


def test_sensed_route_meets_the_feed_only_at_its_device():
    # a feed f runs from a source block to the device, and a sensing block reads it there
    source = block("source", 0, 10, 0, 10, [("f", 2.0)])
    device = block("device", 11, 21, 0, 10, [("f", 2.0)])
    sensor = block("sensor", 22, 32, 0, 10, [("f", 2.0)])
    routes = {"device": ("f", "f:sense"), "sensor": ("f:sense",)}
    canvas = Canvas("t")
    result = dense.route(canvas, rows([[source], [device], [sensor]]), dense.Widths(),
                         lambda name, net: routes.get(name, (net,)))
    lanes = {lane.ports[0].left: lane.routes for lane in result["lanes"]}
    assert lanes == {0: ("f",), 11: ("f", "f:sense"), 22: ("f:sense",)}
    assert set(result["tracks"]) == {(0, "f"), (0, "f:sense")}
    assert len(shapes(canvas, "f:sense track via", "via3.drawing")) == 2
    assert len(shapes(canvas, "f track via", "via3.drawing")) == 2


def test_routes_in_two_rows_meet_on_a_riser_clear_of_the_lanes():
    lower = block("lower", 0, 10, 0, 10, [("n", 2.0), ("m", 4.0)])
    upper = block("upper", 0, 10, 11, 21, [("n", 13.0), ("m", 15.0)])
    canvas = Canvas("t")
    result = dense.route(canvas, rows([[lower]], [[upper]]), dense.Widths())
    assert {name for name, *_ in result["risers"]} == {"n", "m"}
    taken = [(lane.x - lane.width / 2, lane.x + lane.width / 2) for lane in result["lanes"]]
    for _, x, width, found in result["risers"]:
        assert found == [0, 1]
        assert all(x + width / 2 + dense.SPACE3 <= low + 1e-9 or x - width / 2 - dense.SPACE3 >= high - 1e-9
                   for low, high in taken)


def test_pins_run_to_the_right_edge_on_their_row():
    lower = block("lower", 0, 10, 0, 10, [("P", 2.0)])
    upper = block("upper", 0, 10, 11, 21, [("P", 13.0)])
    canvas = Canvas("t")
    result = dense.route(canvas, rows([[lower]], [[upper]]), dense.Widths(), pins=("P",), pin_rows={"P": 0},
                         right=30.0)
    pin = shapes(canvas, "pin P")[0].box
    assert pin.right == pytest.approx(30.0)
    assert pin.center().y == pytest.approx(result["tracks"][(0, "P")])


@pytest.mark.parametrize("pins, pin_rows, message", [
    (("Q",), {}, "pin Q has no port"),
    (("P",), {"P": 2}, "pin row 2 of P"),
    (("P",), {"R": 0}, "pin row 0 of R"),
])
def test_pins_refuse_what_is_not_there(pins, pin_rows, message):
    only = block("only", 0, 10, 0, 10, [("P", 2.0)])
    with pytest.raises(KlompError, match=message):
        dense.route(Canvas("t"), rows([[only]]), dense.Widths(), pins=pins, pin_rows=pin_rows)


def test_lane_pushed_off_its_straps_is_refused():
    # a's 1 um lane comes first and spacing pushes b's past the end of b's short strap
    crowded = Block("c", box(0, 0, 6, 5), [Port("a", 1.0, 1.32, 1.6, 0.0), Port("b", 2.0, 2.32, 1.5, 0.5)])
    widths = dense.Widths(lanes={"a": 1.0})
    with pytest.raises(KlompError, match=r"a b lane was pushed to x = 1.780, off its straps \(0.780 to 1.220\)"):
        dense._lanes(dense.Group([crowded]), lambda block, net: (net,), widths)
    # with room for b first, both fit
    roomy = Block("c", box(0, 0, 6, 5), [Port("a", 1.0, 1.32, 6.0, 0.0), Port("b", 2.0, 2.32, 6.0, 0.0)])
    assert len(dense._lanes(dense.Group([roomy]), lambda block, net: (net,), dense.Widths())) == 2
