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
    expected = 4 * 10 + 24 + (4 + 18 + 4) + 42 + 2 * 66 + 2 * 6 + 6 + sum(ipg_bias.decoupling_fingers().values())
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
    assert [fingers("pmirror", net) for net in ("pm", "nz", "VSTARVE")] == [4, 32, 4]

    # every cascode finger sits over its own copy's drain
    for source, _ in ipg_bias.CASCODES:
        assert fingers(f"cascode {source}", source) == fingers("nmirror", source)


def test_drawn_capacitance_against_hand_numbers():
    drawn = ipg_bias.drawn_capacitance_pf()
    # 34 and 43 fingers of 20 um x 3 um at 3.9 e0 / 4.148 nm
    assert drawn["VBP_BIG"] == pytest.approx(34 * 60 * 3.9 * 8.854e-3 / 4.148, rel=1e-3)
    assert drawn["VBN_BIG"] == pytest.approx(43 * 60 * 3.9 * 8.854e-3 / 4.148, rel=1e-3)


@pytest.mark.parametrize("line", sorted(KICKS))
def test_decoupling_holds_the_kick_to_5_mv_with_margin(line):
    cells, kick = KICKS[line]
    fingers = ipg_bias.decoupling_fingers()[line]
    least = fingers * FINGER_FF[line[:3]] / 1000
    assert least >= MARGIN * max(ROWS_PF[line], cells * kick / 5.0)

    # one finger fewer would not hold
    assert (fingers - 1) * FINGER_FF[line[:3]] / 1000 < MARGIN * max(ROWS_PF[line], cells * kick / 5.0)


def test_big_and_small_lines_decoupled_alike_per_cell():
    fingers = ipg_bias.decoupling_fingers()
    for polarity in ("VBP", "VBN"):
        big = fingers[f"{polarity}_BIG"] / 14
        small = fingers[f"{polarity}_SMALL"] / 6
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


def test_no_mim_in_the_bias(cell):
    _, layout = cell
    top = layout.top_cell()
    for name in ("capm", "capm2"):
        index = layout.find_layer(*gds_layer(name))
        assert index is None or db.Region(top.begin_shapes_rec(index)).is_empty(), name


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
    decoupling = sum(area for name, area in groups.items() if name.startswith("decap"))
    # 124 fingers at the 3.29 um pitch, each row about 23.4 um tall
    assert decoupling == pytest.approx(124 * 3.29 * 23.4, rel=0.05)
    assert 0.9 * report["area_um2"] < sum(groups.values()) < report["area_um2"]
