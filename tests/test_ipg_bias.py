import klayout.db as db
import pytest

from klomp import devices
from klomp.cells import ipg_bias
from klomp.kit import KlompError
from klomp.layout import blocks
from klomp.layout.layers import gds_layer
from klomp.layout.draw import Canvas

# line: cells switched at once, worst kick per cell in fC (switching bench on the extracted cell over the
# PVT grid, VBP at ss 85 C 1.98 V and VBN at fs 85 C 1.98 V)
KICKS = {"VBP_BIG": (14, 5.05), "VBP_SMALL": (6, 5.05), "VBN_BIG": (14, 6.44), "VBN_SMALL": (6, 6.44)}
# capacitance rows of the bias cell in pF
ROWS_PF = {"VBP_BIG": 12.0, "VBP_SMALL": 5.2, "VBN_BIG": 16.8, "VBN_SMALL": 7.2}
# least capacitance of a 20 um / 3 um finger over the PVT grid at each line's bias, 100 MHz (studies/decap_cv)
FINGER_FF = {"VBP": 447.2, "VBN": 448.4}
MARGIN = 1.05


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ipg_bias")
    report = ipg_bias.build(folder / "ipg_bias.gds")
    layout = db.Layout()
    layout.read(str(folder / "ipg_bias.gds"))
    return report, layout


def test_report_names_every_port(cell):
    report, _ = cell
    assert set(report["pins"]) == set(ipg_bias.PORTS)
    assert all(pin["layer"] == "met4" for pin in report["pins"].values())
    assert report["area_um2"] == pytest.approx(report["width_um"] * report["height_um"], abs=0.01)


def test_labels_lie_on_met4(cell):
    _, layout = cell
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(71, 20))).merged()
    names = []
    for text in top.shapes(layout.find_layer(71, 5)).each():
        point = db.Point(text.text.x, text.text.y)
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, text.text_string
        names.append(text.text_string)
    assert sorted(names) == sorted(ipg_bias.PORTS)


def test_gates_drawn_match_the_schematic(cell):
    _, layout = cell
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(65, 20)))
    gates = (poly & diff).merged()
    # diodes, NMOS mirror with its tails, cascodes, PMOS mirror, two pairs, two loads, starving
    # diode, each with its dummies, then the decoupling
    expected = 4 * 10 + 24 + (4 + 18 + 4) + 22 + 2 * 66 + 2 * 6 + 6 + sum(ipg_bias.decoupling_fingers().values())
    assert gates.count() == expected


def test_diode_fingers_have_a_dummy_at_each_end():
    plan = {name: (variant, stripes, gates) for name, variant, stripes, gates, _, _ in ipg_bias.layout_plan()}
    for name in ("psource", "pswitch", "nswitch", "nsink"):
        variant, stripes, gates = plan[name]
        assert variant.fingers == ipg_bias.DIODE_FINGERS + 2
        assert gates[0] == stripes[0] == stripes[1] and gates[-1] == stripes[-1] == stripes[-2], name
        assert len({gate for gate in gates[1:-1]}) == 1


def test_mirror_ratios():
    plan = {name: (stripes, gates) for name, _, stripes, gates, _, _ in ipg_bias.layout_plan()}

    def fingers(name, drain):
        stripes, gates = plan[name]
        active = [index for index in range(len(gates)) if not gates[index] == stripes[index] == stripes[index + 1]]
        return sum(drain in (stripes[index], stripes[index + 1]) for index in active)

    # NMOS: master 2, PMOS diode feed 16, PMOS master 2, a tail 1 each; PMOS: master 4, NMOS diode 32, starving 4
    assert [fingers("nmirror", net) for net in ("nc0", "ncf", "ncp", "tailn", "tailp")] == [2, 16, 2, 1, 1]
    assert [fingers(f"cascode {source}", drain) for source, drain in (("nc0", "nmg"), ("ncf", "pz"), ("ncp", "pm"))] \
        == [2, 16, 2]
    assert [fingers("pmirror", net) for net in ("pm", "nz", "VSTARVE")] == [2, 16, 2]

    # every cascode finger sits over its own copy's drain
    for source, _ in ipg_bias.CASCODES:
        assert fingers(f"cascode {source}", source) == fingers("nmirror", source)


# kit MIM at nominal and at its low corner: fF/um2 and the width added to each side, from the kit's parameter files
MIM_NOMINAL = (2.0, 0.15)
MIM_LOW = (1.78, 0.055)


def mim_pf(plate, constants):
    width, length = plate
    area, delta = constants
    return 2 * area * (width + delta) * (length + delta) / 1000


def least_pf(line, fingers=None):
    """MOS fingers at the grid's least finger and both plates at the MIM's low corner."""
    count = ipg_bias.decoupling_fingers()[line] if fingers is None else fingers
    width, length = ipg_bias.mim_plates_um()[line]
    width -= (ipg_bias.decoupling_fingers()[line] - count) * ipg_bias.DECAP_PITCH
    return count * FINGER_FF[line[:3]] / 1000 + mim_pf((width, length), MIM_LOW)


def test_drawn_capacitance_against_hand_numbers():
    drawn = ipg_bias.drawn_capacitance_pf()
    # 17 and 27 fingers of 20 um x 3 um at 3.9 e0 / 4.148 nm, and two plates at 2.0 fF/um2
    oxide = 60 * 3.9 * 8.854e-3 / 4.148
    assert drawn["VBP_BIG"] == pytest.approx(17 * oxide + 2 * 2.0 * 93.38 * 22.77 / 1000, rel=1e-3)
    assert drawn["VBN_BIG"] == pytest.approx(27 * oxide + 2 * 2.0 * 89.82 * 22.77 / 1000, rel=1e-3)
    assert drawn["nz"] == pytest.approx(5 * oxide, rel=1e-3)


def test_mim_constants_by_hand():
    from klomp.kit import mim_constants
    assert mim_constants(corner="nom") == pytest.approx(MIM_NOMINAL)
    assert mim_constants(corner="low") == pytest.approx(MIM_LOW)
    assert ipg_bias.mim_capacitance_pf(corner="low")["VBN_BIG"] == pytest.approx(
        mim_pf(ipg_bias.mim_plates_um()["VBN_BIG"], MIM_LOW))


@pytest.mark.parametrize("line", sorted(KICKS))
def test_decoupling_holds_the_kick_to_5_mv_with_margin(line):
    cells, kick = KICKS[line]
    need = MARGIN * max(ROWS_PF[line], cells * kick / 5.0)
    assert least_pf(line) >= need

    # one finger fewer, with its plate one pitch shorter, would not hold
    assert least_pf(line, ipg_bias.decoupling_fingers()[line] - 1) < need


def test_plates_drawn_as_the_schematic_sizes_them(cell):
    report, layout = cell
    for line, (width, length) in ipg_bias.mim_plates_um().items():
        assert report["mim_plates_um"][line] == pytest.approx([width, length], abs=1e-3), line
    top = layout.top_cell()
    boxes = {}
    for name in ("capm", "capm2"):
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*gds_layer(name)))).merged()
        boxes[name] = sorted((round(box.width() * 1e-3, 3), round(box.height() * 1e-3, 3))
                             for box in (polygon.bbox() for polygon in region.each()))
    expected = sorted((width, length) for width, length in ipg_bias.mim_plates_um().values())
    assert boxes["capm"] == boxes["capm2"] == expected


def test_big_and_small_lines_decoupled_alike_per_cell():
    for polarity in ("VBP", "VBN"):
        big = least_pf(f"{polarity}_BIG") / 14
        small = least_pf(f"{polarity}_SMALL") / 6
        assert big == pytest.approx(small, rel=0.1)


def test_block_refuses_wrong_net_counts(tmp_path):
    canvas = Canvas("t")
    variant = devices.Variant(devices.IPG_SINK.device, devices.IPG_SINK.w, devices.IPG_SINK.l, 2)
    path = devices.draw([variant])[variant]
    with pytest.raises(KlompError, match="3 stripe nets"):
        blocks.fet_block(canvas, "x", path, 2, ["a", "b"], ["g", "g"], 0, 0)
    with pytest.raises(KlompError, match="sides named"):
        blocks.fet_block(canvas, "x", path, 2, ["a", "b", "a"], ["g", "h"], 0, 0)


def test_slots_refuse_too_many_nets():
    with pytest.raises(KlompError, match="no room for 3"):
        blocks._slots(db.DBox(0, 0, 1, 0.91), 3)
    two = blocks._slots(db.DBox(0, 0, 1, 0.91), 2)
    assert two[0][0] >= two[1][1] + blocks.SPACE2 - 1e-9


def test_tap_contacts_come_in_groups():
    canvas = Canvas("t")
    canvas.tap_strip("ptap", db.DBox(0, 0, 40, 0.41), contact_every=8.0)
    licons = [shape.dbbox() for shape in canvas.top.shapes(canvas.layer("licon")).each()]
    xs = sorted(shape.left for shape in licons)
    gaps = [right - left for left, right in zip(xs, xs[1:])]
    assert max(gaps) > 5 and len(licons) < 40


def test_floorplan_fits_beside_the_array_with_its_ports_facing_it(cell):
    report, layout = cell
    assert 60 <= report["height_um"] <= 80
    edges = {round(pin["box"][2], 3) for pin in report["pins"].values()}
    assert len(edges) == 1
    boundary = layout.top_cell().dbbox()
    assert edges.pop() == pytest.approx(boundary.right, abs=0.01)


def _region(layout, name):
    index = layout.find_layer(*gds_layer(name))
    return db.Region() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_no_plate_edge_crosses_a_device_layer(cell):
    _, layout = cell
    for plate in ("capm", "capm2"):
        plates = _region(layout, plate)
        assert not plates.is_empty()
        for name in ("nwell", "diff", "tap", "poly", "li", "met1"):
            shapes = _region(layout, name)
            crossing = shapes.overlapping(plates) - shapes.inside(plates)
            assert crossing.is_empty(), f"{name} crosses a {plate} edge at {crossing.bbox()}"


def test_no_via2_under_capm_and_no_plain_via3_under_capm2(cell):
    _, layout = cell
    capm, capm2 = _region(layout, "capm"), _region(layout, "capm2")
    assert (_region(layout, "via2") & capm.sized(100)).is_empty()
    assert ((_region(layout, "via3") & capm2) - capm).is_empty()


def test_met5_only_on_the_plates(cell):
    _, layout = cell
    met5 = _region(layout, "met5")
    capm2 = _region(layout, "capm2")
    assert met5.count() == capm2.count() == 4
    assert all(db.Region(polygon).interacting(capm2).count() == 1 for polygon in met5.each())


def test_loops_sense_the_diodes_on_branches_of_their_own():
    assert ipg_bias._routes("pair p", "pz") == ("pz:sense",)
    assert ipg_bias._routes("pair n", "nz") == ("nz:sense",)
    assert set(ipg_bias._routes("pswitch", "pz")) == {"pz", "pz:sense"}
    assert set(ipg_bias._routes("nswitch", "nz")) == {"nz", "nz:sense"}
    assert ipg_bias._routes("cascode ncf", "pz") == ("pz",)
    assert ipg_bias._routes("pmirror", "nz") == ("nz",)


def test_group_areas_fill_the_cell_but_its_margins(cell):
    report, _ = cell
    groups = report["group_area_um2"]
    plated = sum(area for name, area in groups.items() if name.startswith("plated"))
    # 77 fingers at the 3.29 um pitch in two rows about 23.7 um tall, and the junctions and margins
    assert plated == pytest.approx(77 * 3.29 * 23.74, rel=0.15)
    assert 0.9 * report["area_um2"] < sum(groups.values()) < report["area_um2"]
    assert report["area_um2"] <= 12000
