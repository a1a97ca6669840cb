import klayout.db as db
import pytest

from benchrun import run_bench
from klomp.cells import ipg_cell

# 11 fingers, each mirroring the 20 uA of its one-finger diode
HAND_UNIT_CURRENT_UA = 11 * 20.0


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ipg_cell")
    report = ipg_cell.build(folder / "ipg_cell.gds")
    return folder, report


def test_report_names_every_port(cell):
    folder, report = cell
    assert set(report["pins"]) == set(ipg_cell.PORTS)
    assert report["area_um2"] == pytest.approx(report["width_um"] * report["height_um"], abs=0.01)
    assert 50 < report["area_um2"] < 200


def test_labels_lie_on_their_metal(cell):
    folder, report = cell
    layout = db.Layout()
    layout.read(str(folder / "ipg_cell.gds"))
    top = layout.top_cell()
    found = {}
    for layer, (drawing, label) in {"met1": ((68, 20), (68, 5)), "met2": ((69, 20), (69, 5))}.items():
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*drawing))).merged()
        for text in top.shapes(layout.find_layer(*label)).each():
            point = db.Point(text.text.x, text.text.y)
            assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, text.text_string
            found[text.text_string] = layer
    assert found == {name: pin["layer"] for name, pin in report["pins"].items()}


def run_unit_bench(netlist, folder):
    figures, run = run_bench("benches/unit.sp", [netlist], folder)
    assert run.returncode == 0 and "pn_err_pct" in figures, run.stdout[-2000:] + run.stderr[-2000:]
    return figures


def test_unit_current_against_hand_calculation(ipg_cell_netlist, tmp_path):
    figures = run_unit_bench(ipg_cell_netlist, tmp_path)
    assert figures["in_ua"] == pytest.approx(HAND_UNIT_CURRENT_UA, rel=0.1)
    assert figures["ip_ua"] == pytest.approx(HAND_UNIT_CURRENT_UA, rel=0.1)
    assert figures["pn_err_pct"] == pytest.approx(abs(100 * (figures["ip_ua"] / figures["in_ua"] - 1)), abs=1e-3)
