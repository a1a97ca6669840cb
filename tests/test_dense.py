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


@pytest.mark.parametrize("straps", [
    [Port("n", 1.0, 1.32, 2.0, 0.0), Port("n", 3.0, 3.32, 10.0, 5.0)],
    [Port("n", 3.0, 3.32, 10.0, 5.0), Port("n", 1.0, 1.32, 2.0, 0.0)],
])
def test_lane_needs_a_span_common_to_its_straps(straps):
    # no span reaches both straps, so each gets a lane of its own
    lanes = dense._lanes(dense.Group([Block("a", box(0, 0, 10, 5), straps)]), lambda block, net: (net,),
                         dense.Widths())
    assert [(lane.net, [port.left for port in lane.ports]) for lane in lanes] == [("n", [0.0]), ("n", [5.0])]
    assert lanes[0].x == pytest.approx(1.0) and lanes[1].x == pytest.approx(7.5)


@pytest.mark.parametrize("right, refused", [(0.56, False), (0.555, True)])
def test_strap_too_narrow_for_a_lane_is_refused(right, refused):
    # a 0.36 um lane and 0.1 um at each end
    narrow = Block("a", box(0, 0, 5, 5), [Port("n", 3.0, 3.32, 5.0, 0.0), Port("n", 1.0, 1.32, right, 0.0)])
    if refused:
        with pytest.raises(KlompError, match="a: the n straps share no span"):
            dense._lanes(dense.Group([narrow]), lambda block, net: (net,), dense.Widths())
    else:
        assert len(dense._lanes(dense.Group([narrow]), lambda block, net: (net,), dense.Widths())) == 1


@pytest.mark.parametrize("overlap, count", [(0.56, 1), (0.555, 2)])
def test_straps_share_a_lane_down_to_a_lane_and_its_ends(overlap, count):
    for straps in ([Port("n", 1.0, 1.32, 3.0, 0.0), Port("n", 3.0, 3.32, 6.0, 3.0 - overlap)],
                   [Port("n", 3.0, 3.32, 6.0, 3.0 - overlap), Port("n", 1.0, 1.32, 3.0, 0.0)]):
        lanes = dense._lanes(dense.Group([Block("a", box(0, 0, 6, 5), straps)]), lambda block, net: (net,),
                             dense.Widths())
        assert len(lanes) == count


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


def test_pack_places_the_earliest_window_end_first():
    # b's window ends first, so it goes left of a even given second
    windows = [(0.36, 0.28, 2.72), (0.36, 1.48, 1.82)]
    assert dense._pack(windows, 0.1) == [pytest.approx(2.14), pytest.approx(1.48)]
    assert dense._pack(windows[::-1], 0.1) == [pytest.approx(1.48), pytest.approx(2.14)]
    # two lanes in one window one pitch wide, and just under
    assert dense._pack([(0.36, 0.28, 0.94), (0.36, 0.28, 0.94)], 0.1) == [pytest.approx(0.28), pytest.approx(0.94)]
    assert dense._pack([(0.36, 0.28, 0.935), (0.36, 0.28, 0.935)], 0.1) is None


@pytest.mark.parametrize("order", [1, -1])
def test_lanes_spread_off_their_straps_are_packed(order):
    # spreading from the wanted x puts a at 1.5 and pushes b to 2.16, past its window's end at 1.82
    assert dense._spread([(0.36, 1.5), (0.36, 1.65)], 0.1, 2.9, "c")[1] == pytest.approx(2.16)
    straps = [Port("a", 1.0, 1.32, 3.0, 0.0), Port("b", 2.0, 2.32, 2.1, 1.2)][::order]
    lanes = dense._lanes(dense.Group([Block("c", box(0, 0, 3, 5), straps)]), lambda block, net: (net,),
                         dense.Widths())
    assert [(lane.net, lane.x) for lane in lanes] == [("b", pytest.approx(1.48)), ("a", pytest.approx(2.14))]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("right, refused", [(2.22, False), (2.215, True)])
def test_lanes_that_cannot_be_packed_are_refused(order, right, refused):
    # b's window must reach 1.94, one lane pitch past a's at 1.28
    straps = [Port("a", 1.0, 1.32, 2.0, 1.0), Port("b", 2.0, 2.32, right, 1.0)][::order]
    group = dense.Group([Block("c", box(0, 0, 6, 5), straps)])
    if refused:
        with pytest.raises(KlompError, match=r"c: a b lane was pushed to x = 2.160, off its straps "
                                             r"\(1.280 to 1.935\)"):
            dense._lanes(group, lambda block, net: (net,), dense.Widths())
    else:
        lanes = dense._lanes(group, lambda block, net: (net,), dense.Widths())
        assert [(lane.net, lane.x) for lane in lanes] == [("a", pytest.approx(1.28)), ("b", pytest.approx(1.94))]


def test_lanes_packed_where_a_later_window_goes_first():
    # r and s fit left of p and q (r 1.28, s 2.08, p 3.28, q 3.94), but p and q end first
    straps = [Port("p", 1.0, 1.32, 3.6, 3.0), Port("q", 2.0, 2.32, 4.3, 3.6), Port("r", 3.0, 3.32, 4.7, 1.0),
              Port("s", 4.0, 4.32, 4.8, 1.8)]
    lanes = dense._lanes(dense.Group([Block("c", box(0, 0, 5, 5), straps)]), lambda block, net: (net,),
                         dense.Widths())
    assert [lane.net for lane in lanes] == ["r", "s", "p", "q"]


def test_lanes_of_a_wide_net_may_leave_their_share_on_their_strap():
    # five short straps crowd the left, so the first of v's three lanes lands past a third of its strap
    straps = [Port("v", 5.0, 5.32, 10.0, 0.0)] + [Port(f"u{index}", index, index + 0.32, right, 0.0)
                                                  for index, right in enumerate((0.56, 1.28, 2.28, 3.28, 3.58))]
    lanes = dense._lanes(dense.Group([Block("c", box(0, 0, 10, 6), straps)]), lambda block, net: (net,),
                         dense.Widths(every={"v": 4.0}))
    assert len(lanes) == 8
    for lane in lanes:
        assert all(port.left + 0.28 - 1e-9 <= lane.x <= port.right - 0.28 + 1e-9 for port in lane.ports)


def test_risers_join_each_two_rows_in_turn():
    # n has tracks in all three rows, m in the outer two
    first = block("first", 0, 10, 0, 10, [("n", 2.0), ("m", 4.0)])
    second = block("second", 0, 10, 11, 21, [("n", 13.0)])
    third = block("third", 0, 10, 22, 32, [("n", 24.0), ("m", 26.0)])
    canvas = Canvas("t")
    result = dense.route(canvas, rows([[first]], [[second]], [[third]]), dense.Widths())
    assert sorted((name, found) for name, _, _, found in result["risers"]) == [
        ("m", [0, 2]), ("n", [0, 1]), ("n", [1, 2])]
    spans = sorted((drawn.box.bottom, drawn.box.top) for drawn in shapes(canvas, "n riser", "met3.drawing"))
    tracks = result["tracks"]
    assert spans == [pytest.approx((tracks[(0, "n")] - 0.28, tracks[(1, "n")] + 0.28)),
                     pytest.approx((tracks[(1, "n")] - 0.28, tracks[(2, "n")] + 0.28))]


def test_riser_passes_over_a_lane_below_its_span():
    # q's lane lies under z's lower track, so the riser may take the x over it
    lower = Block("lower", box(0, 0, 10, 10), [Port("z", 2.0, 2.32, 10.0, 0.0), Port("q", 1.0, 1.32, 10.0, 9.0),
                                               Port("a", 3.0, 3.32, 2.0, 0.0)])
    upper = block("upper", 0, 10, 11, 21, [("z", 13.0)])
    result = dense.route(Canvas("t"), rows([[lower]], [[upper]]), dense.Widths(), pins=("a",))
    q = [lane for lane in result["lanes"] if lane.net == "q"][0]
    (_, x, width, found), = result["risers"]
    assert found == [0, 1]
    assert x == pytest.approx(9.72)
    assert x - width / 2 < q.x + q.width / 2 and x + width / 2 > q.x - q.width / 2
    assert q.ports[0].top < result["tracks"][(0, "z")] - 0.28 - dense.SPACE3


def test_riser_runs_on_from_a_lane_of_its_route():
    lower = Block("lower", box(0, 0, 10, 10), [Port("n", 2.0, 2.32, 4.0, 0.0)])
    upper = Block("upper", box(0, 11, 10, 21), [Port("n", 13.0, 13.32, 10.0, 6.0)])
    canvas = Canvas("t")
    result = dense.route(canvas, rows([[lower]], [[upper]]), dense.Widths())
    (_, x, _, found), = result["risers"]
    assert x == pytest.approx(8.0) == [lane.x for lane in result["lanes"] if lane.row == 1][0]
    # one via3 on each track, the upper one the lane's own
    vias = shapes(canvas, "n riser via", "via3.drawing")
    assert len(vias) == 1 and vias[0].box.center().y == pytest.approx(result["tracks"][(0, "n")])
    for index in (0, 1):
        y = result["tracks"][(index, "n")]
        on_track = [drawn for drawn in canvas.drawn if drawn.layer == "via3.drawing"
                    and drawn.box.center().y == pytest.approx(y)]
        assert len(on_track) == (2 if index == 0 else 1)


@pytest.mark.parametrize("keep_out", [(8.0, 10.0), (7.0, 12.0)])
def test_risers_keep_out_of_a_keep_out(keep_out):
    lower = block("lower", 0, 10, 0, 10, [("n", 2.0), ("m", 4.0)])
    upper = block("upper", 0, 10, 11, 21, [("n", 13.0), ("m", 15.0)])
    result = dense.route(Canvas("t"), rows([[lower]], [[upper]]), dense.Widths(), keep_out={0: [keep_out]})
    assert len(result["risers"]) == 2
    for _, x, width, _ in result["risers"]:
        assert x + width / 2 + dense.SPACE3 <= keep_out[0] + 1e-9


def test_keep_out_of_a_row_far_below_leaves_a_riser_alone():
    # the keep-out of row 0 holds 1 um over it, under the riser joining rows 1 and 2
    first = block("first", 0, 10, 0, 10, [("k", 2.0)])
    second = block("second", 0, 10, 11, 21, [("n", 13.0)])
    third = block("third", 0, 10, 22, 32, [("n", 24.0)])
    result = dense.route(Canvas("t"), rows([[first]], [[second]], [[third]]), dense.Widths(),
                         keep_out={0: [(8.0, 10.0)]})
    (_, x, _, found), = result["risers"]
    assert found == [1, 2] and x == pytest.approx(9.72)


@pytest.mark.parametrize("port_row, pin_row", [(0, 1), (1, 0)])
def test_pin_row_without_a_track_is_refused(port_row, pin_row):
    lower = block("lower", 0, 10, 0, 10, [("P", 2.0)] if port_row == 0 else [("Q", 2.0)])
    upper = block("upper", 0, 10, 11, 21, [("P", 13.0)] if port_row == 1 else [("Q", 13.0)])
    with pytest.raises(KlompError, match=f"pin P is to be labelled in row {pin_row}, where it has no track"):
        dense.route(Canvas("t"), rows([[lower]], [[upper]]), dense.Widths(), pins=("P",),
                    pin_rows={"P": pin_row})


@pytest.mark.parametrize("keep_out, refused", [((4.3, 4.6), False), ((4.3, 4.605), True),
                                               ((5.4, 7.0), False), ((5.395, 7.0), True)])
def test_track_entering_a_keep_out_is_refused(keep_out, refused):
    # P's lane at 5.0 gives a track from 4.6 to 5.4
    only = block("only", 0, 10, 0, 10, [("P", 2.0)])
    if refused:
        with pytest.raises(KlompError, match=r"the P track of row 0 \(4.60 to 5.40\) enters a keep-out"):
            dense.route(Canvas("t"), rows([[only]]), dense.Widths(), pins=("P",), keep_out={0: [keep_out]})
    else:
        dense.route(Canvas("t"), rows([[only]]), dense.Widths(), pins=("P",), keep_out={0: [keep_out]})


def test_pin_track_run_out_into_a_keep_out_is_refused():
    only = block("only", 0, 10, 0, 10, [("P", 2.0)])
    with pytest.raises(KlompError, match=r"the P track of row 0 \(4.60 to 12.00\) enters a keep-out"):
        dense.route(Canvas("t"), rows([[only]]), dense.Widths(), pins=("P",), right=12.0,
                    keep_out={0: [(8.0, 9.0)]})


@pytest.mark.parametrize("index", [1, -1])
def test_keep_out_of_a_row_not_there_is_refused(index):
    only = block("only", 0, 10, 0, 10, [("P", 2.0)])
    with pytest.raises(KlompError):
        dense.route(Canvas("t"), rows([[only]]), dense.Widths(), pins=("P",), keep_out={index: [(4.0, 6.0)]})
