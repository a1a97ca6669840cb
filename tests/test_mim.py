import klayout.db as db
import pytest

from klomp import devices
from klomp.kit import KlompError
from klomp.layout import blocks, mim
from klomp.layout.blocks import Block, Port
from klomp.layout.draw import Canvas, box
from klomp.layout.rules import CUTS, MIM

KEEP = MIM["keep_out"]
HEIGHT = 23.74          # a 20 / 3 decoupling block with both tap strips, as fet_block draws it
BOUNDS = (0.41, 23.33)  # that block's height less its tap strips


def region(canvas, layer):
    return db.Region(canvas.top.begin_shapes_rec(canvas.layer(layer))).merged()


def boxes(canvas, layer):
    return sorted((polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in region(canvas, layer).each()),
                  key=lambda item: (item.left, item.bottom))


def single(canvas, layer):
    found = boxes(canvas, layer)
    assert len(found) == 1, f"{layer}: {found}"
    assert region(canvas, layer).count() == 1 and region(canvas, layer).is_box()
    return found[0]


def cut_bound(canvas, layer, inside):
    bound = db.DBox()
    for cut in boxes(canvas, layer):
        assert cut.inside(inside)
        bound += cut
    return bound


def fake(name, ports, width=5.0, height=HEIGHT, shift=(0.0, 0.0)):
    """A builder of a block that draws nothing, its ports (net, bottom, top) across it and both tap straps."""
    def build(x, y):
        x, y = x + shift[0], y + shift[1]
        straps = [Port(net, y + bottom, y + top, x + width, x + 0.1) for net, bottom, top in ports]
        straps += [Port("VSS", y + 0.045, y + 0.365, x + width, x + 0.2),
                   Port("VSS", y + height - 0.365, y + height - 0.045, x + width, x + 0.2)]
        return Block(name, box(x, y, x + width, y + height), straps)
    return name, build


# the supply on its own strap and the line jogged from a gate strap
PLAIN = (("S", 20.91, 21.87), ("L", 22.03, 23.03))
BUSES = [mim.Bus("S", 21.39, 0.96), mim.Bus("L", 4.0, 1.0)]


# plates

def test_plate_encloses_its_capacitor_on_met3_and_met4():
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0, 6, 5), "L", "S", "p")
    assert record.box == box(0, 0, 6, 5)
    capm = single(canvas, "capm")
    assert single(canvas, "capm2") == capm == box(0, 0, 6, 5)
    grow = MIM["bottom_enclose"]
    assert grow == 0.14
    for layer in ("met3", "met4"):
        assert single(canvas, layer) == box(-grow, -grow, 6 + grow, 5 + grow)


@pytest.mark.parametrize("cut, inset", [("via3", 0.14), ("via4", 0.20)])
def test_plate_contacts_keep_their_inset_and_fill_it(cut, inset):
    canvas = Canvas("t")
    mim.plate(canvas, box(0, 0, 6.3, 4.7), "L", "S", "p")
    inner = box(inset, inset, 6.3 - inset, 4.7 - inset)
    bound = cut_bound(canvas, cut, inner)
    pitch = CUTS[cut]["size"] + CUTS[cut]["space"]
    for gap in (bound.left, bound.bottom, 6.3 - bound.right, 4.7 - bound.top):
        assert inset - 1e-9 <= gap < inset + pitch


def test_plate_met5_covers_the_via4_array():
    canvas = Canvas("t")
    mim.plate(canvas, box(0, 0, 6, 5), "L", "S", "p")
    bound = cut_bound(canvas, "via4", box(0, 0, 6, 5))
    pad = CUTS["via4"]["enc_above"]
    assert single(canvas, "met5") == box(bound.left - pad, bound.bottom - pad, bound.right + pad, bound.top + pad)


# capm's own width rule is 1.0 um, but a plate must also hold one via4 with a met5 pad of met5's width
@pytest.mark.parametrize("width, height", [(1.995, 5.0), (5.0, 1.995)])
def test_plate_refuses_a_side_under_the_smallest(width, height):
    with pytest.raises(KlompError, match="under the 2.0 um that holds a via4"):
        mim.plate(Canvas("t"), box(0, 0, width, height), "L", "S", "p")


@pytest.mark.parametrize("width, height", [(2.0, 5.0), (5.0, 2.0)])
def test_plate_at_the_smallest_is_drawn(width, height):
    canvas = Canvas("t")
    mim.plate(canvas, box(0, 0, width, height), "L", "S", "p")
    assert single(canvas, "capm2") == box(0, 0, width, height)


# junctions

@pytest.fixture(scope="module")
def joined():
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0.56, 7, 23.18), "L", "S", "p")
    end = mim.junction(canvas, record, (20.91, 21.87), (3.5, 4.5), BOUNDS)
    return canvas, record, end


def test_junction_ends_one_keep_out_and_an_island_past_the_plate(joined):
    _, _, end = joined
    assert end == pytest.approx(7 + 1.34 + 1.6)


def test_junction_islands_sit_exactly_one_keep_out_from_the_plate(joined):
    canvas, record, _ = joined
    dbu = canvas.layout.dbu
    islands = {layer: [item.bbox().to_dtype(dbu) for item in region(canvas, layer).each()
                       if not item.bbox().to_dtype(dbu).overlaps(record.box)]
               for layer in ("met3", "met4")}
    assert len(islands["met3"]) == 1 and len(islands["met4"]) == 1
    supply, line = islands["met4"][0], islands["met3"][0]
    assert supply == box(7 + KEEP, 21.39 - 0.8, 7 + KEEP + 1.6, 21.39 + 0.8)
    assert line == box(7 + KEEP, 3.5, 7 + KEEP + mim.LINE_ISLAND, 4.5)
    for island in (supply, line):
        assert island.left - record.box.right == pytest.approx(KEEP, abs=1e-9)


def test_junction_islands_carry_their_cuts(joined):
    canvas, _, _ = joined
    supply = box(7 + KEEP, 20.59, 7 + KEEP + 1.6, 22.19)
    line = box(7 + KEEP, 3.5, 7 + KEEP + mim.LINE_ISLAND, 4.5)
    for layer, island in (("via3", supply), ("via4", supply), ("via2", supply), ("via2", line), ("via3", line)):
        assert any(cut.inside(island) for cut in boxes(canvas, layer)), f"no {layer} in {island}"
    met5 = region(canvas, "met5")
    assert met5.count() == 1
    assert met5.bbox().to_dtype(canvas.layout.dbu).contains(supply.center())


@pytest.mark.parametrize("supply_bus", [(0.71, 1.71), (22.03, 23.03)])
def test_junction_takes_a_supply_island_just_at_the_bounds(supply_bus):
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0.56, 7, 23.18), "L", "S", "p")
    mim.junction(canvas, record, supply_bus, (11.5, 12.5), BOUNDS)


@pytest.mark.parametrize("supply_bus", [(0.705, 1.705), (22.035, 23.035)])
def test_junction_refuses_a_supply_island_past_the_bounds(supply_bus):
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0.56, 7, 23.18), "L", "S", "p")
    with pytest.raises(KlompError, match="S bus at .* leaves no room for its island"):
        mim.junction(canvas, record, supply_bus, (11.5, 12.5), BOUNDS)


# the supply island reaches 0.8 um either side of its bus's centre, and a 1 um line bus must keep met3's
# and met4's 0.3 um from it: centres 1.6 um apart
@pytest.mark.parametrize("line_middle, refused", [(13.6, False), (13.595, True), (10.4, False), (10.405, True)])
def test_junction_keeps_line_and_supply_buses_apart(line_middle, refused):
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0.56, 7, 23.18), "L", "S", "p")
    line_bus = (round(line_middle - 0.5, 3), round(line_middle + 0.5, 3))
    if refused:
        with pytest.raises(KlompError, match="L and S buses are too close"):
            mim.junction(canvas, record, (11.5, 12.5), line_bus, BOUNDS)
    else:
        mim.junction(canvas, record, (11.5, 12.5), line_bus, BOUNDS)


@pytest.mark.parametrize("line_bus", [(12.8, 14.8), (9.2, 11.2)])
def test_junction_refuses_a_wide_line_bus_against_the_supply_island(line_bus):
    # centres 1.8 um apart, but a 2 um line bus puts its met3 and met4 on the supply island's edge
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0.56, 7, 23.18), "L", "S", "p")
    with pytest.raises(KlompError, match="too close"):
        mim.junction(canvas, record, (11.5, 12.5), line_bus, BOUNDS)


@pytest.mark.parametrize("line_bus, refused", [((0.41, 1.41), False), ((0.405, 1.405), True),
                                               ((22.33, 23.33), False), ((22.335, 23.335), True)])
def test_junction_keeps_the_line_bus_inside_the_bounds(line_bus, refused):
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0.56, 7, 23.18), "L", "S", "p")
    if refused:
        with pytest.raises(KlompError, match="L bus is outside its plate"):
            mim.junction(canvas, record, (11.5, 12.5), line_bus, BOUNDS)
    else:
        mim.junction(canvas, record, (11.5, 12.5), line_bus, BOUNDS)


# clearance

@pytest.mark.parametrize("gap, flagged", [(1.33, True), (1.34, False), (1.35, False)])
@pytest.mark.parametrize("side", ["right", "above"])
def test_clearance_flags_met3_inside_the_keep_out(gap, flagged, side):
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0, 5, 5), "L", "S", "p")
    shape = box(5 + gap, 1, 5 + gap + 0.3, 4) if side == "right" else box(1, 5 + gap, 4, 5 + gap + 0.3)
    canvas.rect("met3", shape, what="S lane")
    if flagged:
        with pytest.raises(KlompError, match=r"S lane \(met3 at .* within 1.34 um of p"):
            mim.check_clearance(canvas, [record])
    else:
        mim.check_clearance(canvas, [record])


@pytest.mark.parametrize("gap, flagged", [(1.33, True), (1.35, False)])
def test_clearance_flags_met4_left_and_below_inside_the_keep_out(gap, flagged):
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0, 5, 5), "L", "S", "p")
    canvas.rect("met4", box(-gap - 0.3, -gap - 0.3, -gap, 4), what="S track")
    if flagged:
        with pytest.raises(KlompError, match=r"S track \(met4 at"):
            mim.check_clearance(canvas, [record])
    else:
        mim.check_clearance(canvas, [record])


@pytest.mark.parametrize("shape", [box(5.5, 1, 5.8, 4), box(-10, 6.2, 20, 6.5), box(2, -3, 2.3, 8)])
def test_clearance_flags_metal_wholly_or_partly_in_the_keep_out(shape):
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0, 5, 5), "L", "S", "p")
    canvas.rect("met3", shape, what="S lane")
    with pytest.raises(KlompError, match="met3 or met4 too near a plate"):
        mim.check_clearance(canvas, [record])


def test_clearance_leaves_the_plates_own_metal_and_other_layers(joined):
    canvas, record, _ = joined
    mim.check_clearance(canvas, [record])
    canvas = Canvas("t")
    record = mim.plate(canvas, box(0, 0, 5, 5), "L", "S", "p")
    canvas.rect("met2", box(5.5, 1, 5.8, 4), what="S bus")
    canvas.rect("met5", box(-10, 6, 20, 8), what="S rail")
    mim.check_clearance(canvas, [record])


def test_clearance_checks_every_plate():
    canvas = Canvas("t")
    first = mim.plate(canvas, box(0, 0, 5, 5), "L", "S", "first")
    second = mim.plate(canvas, box(20, 0, 25, 5), "M", "S", "second")
    canvas.rect("met3", box(19.0, 1, 19.3, 4), what="S lane")
    mim.check_clearance(canvas, [first])
    with pytest.raises(KlompError, match="of second"):
        mim.check_clearance(canvas, [first, second])


# jogs and rows of fake blocks

def test_jog_gap_by_hand():
    # first jog 0.5 from the device, 0.8 apart, half a 0.6 column, then 0.3 and a met2 space to the next device
    assert mim.jog_gap(1) == pytest.approx(0.5 + 0.3 + 0.3 + 0.14)
    assert mim.jog_gap(2) == pytest.approx(2.04)
    assert mim.jog_gap(3) == pytest.approx(2.84)


def plain_row(lanes=2.0):
    canvas = Canvas("t")
    segments = [mim.Segment("L", "S", [fake("a", PLAIN)]),
                mim.Segment("M", "S", [fake("b", (("S", 20.91, 21.87), ("L", 22.03, 23.03), ("M", 0.71, 1.71))),
                                       fake("c", (("S", 20.91, 21.87), ("M", 7.5, 8.5)))])]
    buses = BUSES + [mim.Bus("M", 8.0, 1.0)]
    return canvas, mim.plated_row(canvas, "row", segments, buses, 0.0, 0.0, lanes=lanes)


def test_row_places_blocks_one_jog_gap_apart_and_plates_over_them():
    _, row = plain_row()
    first, second = row.plates
    # a: x 0 to 5, one jog; the next plate one junction, a keep-out, met5 room and a margin on
    assert first.box == box(-0.15, 0.56, 4.85, 23.18)
    assert row.junctions[0] == pytest.approx(4.85 + 2.94)
    start = 4.85 + 2.94 + 1.34 + 0.4 + 0.15
    # b has two nets to jog (L and M), c none, its M strap being on the bus
    c_left = start + 4.7 + mim.jog_gap(2)
    assert second.box == box(start - 0.15, 0.56, c_left + 4.7 + 0.15, 23.18)
    assert row.junctions[1] == pytest.approx(c_left + 4.85 + 2.94)


def test_row_jogs_only_straps_off_their_bus():
    canvas, _ = plain_row()
    columns = [item for item in boxes(canvas, "met1") if item.width() == pytest.approx(mim.COLUMN)]
    assert len(boxes(canvas, "met1")) == len(columns) == 3
    # a's L, then b's L and M, from their gate straps to their buses
    assert [(round(item.bottom, 3), round(item.top, 3)) for item in columns] == [
        (3.5, 23.03), (3.5, 23.03), (0.71, 8.5)]


def test_row_keep_outs_by_hand():
    _, row = plain_row()
    # a plate's left edge less a keep-out, to its junction's end and a met3 space
    c_left = 9.68 + 4.7 + 2.04
    assert mim.keep_outs(row) == [pytest.approx((-0.15 - 1.34, 4.85 + 2.94 + 0.3)),
                                  pytest.approx((9.53 - 1.34, c_left + 4.85 + 2.94 + 0.3))]
    assert mim.keep_outs(row) == [pytest.approx((-1.49, 8.09)), pytest.approx((8.19, 24.51))]


def test_row_ports_are_buses_and_tap_straps_over_the_margin():
    canvas, row = plain_row(lanes=2.0)
    left, right = row.margin
    assert left == pytest.approx(row.junctions[-1] + 0.6) and right == pytest.approx(left + 2.0)
    assert sorted((port.net, round(port.bottom, 3), round(port.top, 3)) for port in row.block.ports) == [
        ("L", 3.5, 4.5), ("M", 7.5, 8.5), ("S", 20.91, 21.87), ("VSS", 0.045, 0.365), ("VSS", 23.375, 23.695)]
    met2 = region(canvas, "met2")
    dbu = canvas.layout.dbu
    for port in row.block.ports:
        assert (port.left, port.right) == pytest.approx((left, right))
        span = db.Region(box(port.left, port.bottom, port.right, port.top).to_itype(dbu))
        assert (span - met2).is_empty()
    assert row.block.bbox == box(-0.29, 0, right, HEIGHT)


@pytest.mark.parametrize("heights", [(HEIGHT, HEIGHT - 0.005), (HEIGHT - 0.005, HEIGHT), (HEIGHT, HEIGHT + 0.005)])
def test_row_refuses_a_block_of_another_height(heights):
    segments = [mim.Segment("L", "S", [fake("a", PLAIN, height=heights[0]), fake("b", PLAIN, height=heights[1])])]
    with pytest.raises(KlompError, match="b is not a full-height block"):
        mim.plated_row(Canvas("t"), "row", segments, BUSES, 0.0, 0.0)


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_row_refuses_a_block_off_the_rows_bottom(shift):
    segments = [mim.Segment("L", "S", [fake("a", PLAIN, shift=(0.0, shift))])]
    with pytest.raises(KlompError, match="a is not a full-height block"):
        mim.plated_row(Canvas("t"), "row", segments, BUSES, 0.0, 0.0)


def test_row_refuses_a_block_left_of_the_row():
    segments = [mim.Segment("L", "S", [fake("a", PLAIN, shift=(-0.005, 0.0))])]
    with pytest.raises(KlompError, match="a starts left of the row"):
        mim.plated_row(Canvas("t"), "row", segments, BUSES, 0.0, 0.0)
    segments = [mim.Segment("L", "S", [fake("a", PLAIN, shift=(0.005, 0.0))])]
    mim.plated_row(Canvas("t"), "row", segments, BUSES, 0.0, 0.0)


def test_row_refuses_a_strap_without_a_bus():
    segments = [mim.Segment("L", "S", [fake("a", PLAIN + (("Q", 10.0, 11.0),))])]
    with pytest.raises(KlompError, match="a has Q on its straps but the row has no Q bus"):
        mim.plated_row(Canvas("t"), "row", segments, BUSES, 0.0, 0.0)


def test_row_refuses_a_bus_without_a_block():
    segments = [mim.Segment("L", "S", [fake("a", PLAIN)])]
    with pytest.raises(KlompError, match="no block has the Z bus's net"):
        mim.plated_row(Canvas("t"), "row", segments, BUSES + [mim.Bus("Z", 10.0, 1.0)], 0.0, 0.0)


def test_row_refuses_a_segment_without_its_supply_bus():
    segments = [mim.Segment("L", "T", [fake("a", PLAIN)])]
    with pytest.raises(KlompError, match=r"\bT\b"):
        mim.plated_row(Canvas("t"), "row", segments, BUSES, 0.0, 0.0)


def test_row_refuses_jogs_that_reach_the_junction():
    # one jog ends 0.8 past the last device, two 1.6, past the 1.19 to the islands less a met3 space
    buses = BUSES + [mim.Bus("P", 8.0, 1.0)]
    one = [mim.Segment("L", "S", [fake("a", PLAIN + (("P", 14.0, 15.0),)), fake("b", PLAIN)])]
    mim.plated_row(Canvas("t"), "row", one, buses, 0.0, 0.0)
    two = [mim.Segment("L", "S", [fake("a", PLAIN), fake("b", PLAIN + (("P", 14.0, 15.0),))])]
    with pytest.raises(KlompError, match="the jogs of L reach into its junction's islands"):
        mim.plated_row(Canvas("t"), "row", two, buses, 0.0, 0.0)


def test_row_refuses_a_bus_through_another_nets_strap():
    # the S bus starts at a and runs on under b, whose M strap lies at its height
    buses = BUSES + [mim.Bus("M", 8.0, 1.0)]
    clear = [mim.Segment("L", "S", [fake("a", PLAIN), fake("b", (("M", 18.0, 18.96),))])]
    mim.plated_row(Canvas("t"), "row", clear, buses, 0.0, 0.0)
    crossed = [mim.Segment("L", "S", [fake("a", PLAIN), fake("b", (("M", 20.91, 21.87),))])]
    with pytest.raises(KlompError):
        mim.plated_row(Canvas("t"), "row", crossed, buses, 0.0, 0.0)


# a small row of real decoupling

@pytest.fixture(scope="module")
def decap_row():
    variants = {fingers: devices.Variant(devices.DECAP.device, devices.DECAP.w, devices.DECAP.l, fingers)
                for fingers in (2, 3)}
    paths = devices.draw(list(variants.values()))
    canvas = Canvas("t")

    def decap(name, fingers, stripe, gate):
        return name, lambda x, y: blocks.fet_block(canvas, name, paths[variants[fingers]], fingers,
                                                   [stripe] * (fingers + 1), [gate] * fingers, x, y, sparse=True,
                                                   gate_height=1.0)

    segments = [mim.Segment("A", "VSS", [decap("decap A", 2, "VSS", "A")]),
                mim.Segment("B", "VSS", [decap("decap B", 3, "VSS", "B"), decap("decap C", 2, "VSS", "C")])]
    buses = [mim.Bus("VSS", 21.39, 0.96), mim.Bus("A", 4.0, 1.0), mim.Bus("B", 5.5, 1.0), mim.Bus("C", 7.0, 0.6)]
    row = mim.plated_row(canvas, "plated", segments, buses, 0.0, 0.0, lanes=3.0)
    return canvas, row


def test_decap_row_is_full_height_with_two_plates(decap_row):
    canvas, row = decap_row
    assert row.block.bbox.height() == pytest.approx(HEIGHT)
    assert [record.line for record in row.plates] == ["A", "B"]
    assert boxes(canvas, "capm") == boxes(canvas, "capm2") == [record.box for record in row.plates]
    mim.check_clearance(canvas, row.plates)


@pytest.mark.parametrize("layer", ["nwell", "diff", "tap", "poly", "li", "met1"])
def test_decap_row_plate_edges_cross_no_device_layer(decap_row, layer):
    canvas, _ = decap_row
    for plate_layer in ("capm", "capm2"):
        plates = region(canvas, plate_layer)
        shapes = region(canvas, layer)
        crossing = shapes.overlapping(plates) - shapes.overlapping(plates).inside(plates)
        assert crossing.is_empty(), f"{layer} across a {plate_layer} edge: {list(crossing.each())[:3]}"


def test_decap_row_has_the_device_layers_under_its_plates(decap_row):
    canvas, _ = decap_row
    for layer in ("diff", "poly", "li", "met1"):
        assert not region(canvas, layer).inside(region(canvas, "capm")).is_empty()


def test_decap_row_has_no_via2_under_capm_nor_via3_under_capm2_alone(decap_row):
    canvas, _ = decap_row
    assert (region(canvas, "via2") & region(canvas, "capm")).is_empty()
    assert (region(canvas, "via3") & (region(canvas, "capm2") - region(canvas, "capm"))).is_empty()
    assert not (region(canvas, "via2")).is_empty()


@pytest.mark.parametrize("gap, flagged", [(1.33, True), (1.35, False)])
def test_clearance_checks_a_junction_against_the_next_plate(gap, flagged):
    canvas = Canvas("t")
    first = mim.plate(canvas, box(0, 0.56, 7, 23.18), "L", "S", "a")
    end = mim.junction(canvas, first, (20.91, 21.87), (3.5, 4.5), BOUNDS)
    second = mim.plate(canvas, box(end + gap, 0.56, end + gap + 7, 23.18), "M", "S", "b")
    if flagged:
        with pytest.raises(KlompError, match="a plate S island .* within 1.34 um of b"):
            mim.check_clearance(canvas, [first, second])
    else:
        mim.check_clearance(canvas, [first, second])
