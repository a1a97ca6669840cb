import re
import subprocess
import sys

import klayout.db as db
import pytest

from benchrun import ROOT
from klomp.cells import ipg_cell, ipg_tile
from klomp.kit import KlompError
from test_schematic import spice_lines

LABELS = {"met1": ((68, 20), (68, 5)), "met2": ((69, 20), (69, 5))}
SUFFIXES = ("LL", "LR", "UL", "UR")


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ipg_tile")
    unit = ipg_cell.build(folder / "ipg_cell.gds")
    report = ipg_tile.build(folder / "ipg_tile.gds")
    layout = db.Layout()
    layout.read(str(folder / "ipg_tile.gds"))
    return unit, report, layout


def unit_boundary(layout):
    unit = layout.cell("ipg_cell")
    return db.Region(unit.begin_shapes_rec(layout.find_layer(235, 4))).bbox().to_dtype(layout.dbu)


def symbol_ports(path):
    return re.findall(r"^B 5 .*\{name=(\S+) dir=\w+\}", path.read_text(), re.MULTILINE)


# layout

def test_report_names_every_port(tile):
    unit, report, _ = tile
    assert list(report["pins"]) == list(ipg_tile.PORTS)
    assert list(ipg_tile.PORTS) == symbol_ports(ROOT / "xschem/ipg_tile.sym")

    # two unit widths by two unit heights
    assert report["width_um"] == pytest.approx(2 * unit["width_um"], abs=1e-3)
    assert report["height_um"] == pytest.approx(2 * unit["height_um"], abs=1e-3)
    assert report["area_um2"] == pytest.approx(4 * unit["area_um2"], abs=0.01)


def test_four_units_two_mirrored(tile):
    _, report, layout = tile
    top = layout.top_cell()
    outline = unit_boundary(layout)
    assert top.name == "ipg_tile"

    placed = []
    for instance in top.each_inst():
        assert instance.cell.name == "ipg_cell"
        trans = instance.dcplx_trans
        assert trans.angle == 0 and trans.mag == 1
        placed.append((round(trans.disp.x, 3), round(trans.disp.y, 3), trans.is_mirror()))
    width, mirror_y = round(outline.width(), 3), round(2 * outline.top, 3)
    assert sorted(placed) == sorted([(0, 0, False), (width, 0, False), (0, mirror_y, True), (width, mirror_y, True)])
    assert sorted(placed) == sorted((item["x"], item["y"], item["mirror_x"]) for item in report["instances"].values())

    # the unit stays a subcell, so the top holds no device layers
    for layer in ((65, 20), (66, 20), (64, 20)):
        assert top.shapes(layout.find_layer(*layer)).is_empty(), layer


def test_labels_lie_on_their_metal(tile):
    _, report, layout = tile
    top = layout.top_cell()
    trans = {suffix: db.DCplxTrans(1, 0, item["mirror_x"], item["x"], item["y"])
             for suffix, item in report["instances"].items()}
    outline = unit_boundary(layout)
    found = {}
    for layer, (drawing, label) in LABELS.items():
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*drawing))).merged()
        for text in top.shapes(layout.find_layer(*label)).each():
            name = text.text_string
            point = db.Point(text.text.x, text.text.y)
            assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, name
            found.setdefault(name, set()).add(layer)

            # a port of one unit lies inside that unit
            suffix = name.rpartition("_")[2]
            if suffix in trans:
                assert outline.transformed(trans[suffix]).contains(point.to_dtype(layout.dbu)), name
    assert found == {name: {pin["layer"]} for name, pin in report["pins"].items()}


def test_supplies_carry_every_unit_pin(tile):
    _, report, _ = tile
    for name in ipg_tile.SHARED:
        assert len(report["pins"][name]["boxes"]) == 4, name
    for name in set(ipg_tile.PORTS) - set(ipg_tile.SHARED):
        assert len(report["pins"][name]["boxes"]) == 1, name


def test_unit_without_boundary_fails(tmp_path, monkeypatch):
    build = ipg_cell.build

    def without_boundary(out, kit):
        report = build(out, kit=kit)
        layout = db.Layout()
        layout.read(str(out))
        layout.top_cell().shapes(layout.find_layer(235, 4)).clear()
        layout.write(str(out))
        return report

    monkeypatch.setattr(ipg_tile.ipg_cell, "build", without_boundary)
    with pytest.raises(KlompError, match="prBoundary"):
        ipg_tile.build(tmp_path / "ipg_tile.gds")


def test_unit_missing_a_pin_fails(tmp_path, monkeypatch):
    build = ipg_cell.build

    def without_sn(out, kit):
        report = build(out, kit=kit)
        del report["pins"]["SN"]
        return report

    monkeypatch.setattr(ipg_tile.ipg_cell, "build", without_sn)
    with pytest.raises(KlompError, match="SN_LL"):
        ipg_tile.build(tmp_path / "ipg_tile.gds")


# schematic

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    top = tmp_path_factory.mktemp("ipg_tile_netlist")
    # run from elsewhere, since xschem must still find the unit's symbol beside the tile
    result = subprocess.run([str(ROOT / "xschem/netlist.sh"), str(ROOT / "xschem/ipg_tile.sch"), str(top)],
                            cwd=top, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return top / "ipg_tile.spice"


def subckts(path):
    found, name = {}, None
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and line[0].isalpha():
            found[name]["lines"].append(words)
    return found


def test_tile_ports_in_symbol_order(netlist):
    found = subckts(netlist)
    assert found["ipg_tile"]["ports"] == symbol_ports(ROOT / "xschem/ipg_tile.sym")
    assert found["ipg_cell"]["ports"] == list(ipg_cell.PORTS)


def test_four_units_wired_as_the_ports_say(netlist):
    instances = subckts(netlist)["ipg_tile"]["lines"]
    assert all(words[-1] == "ipg_cell" for words in instances)
    wired = sorted(words[1:-1] for words in instances)
    expected = sorted([ipg_tile.port_name(port, suffix) for port in ipg_cell.PORTS] for suffix in SUFFIXES)
    assert wired == expected


# command line

def klomp(arguments, folder):
    return subprocess.run([sys.executable, "-m", "klomp.cli", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=300)


def test_unknown_cell_lists_the_tile(tmp_path):
    run = klomp(["cell", "ipg_tile_3x3", "-o", str(tmp_path / "x.gds")], tmp_path)

    assert run.returncode == 2
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert "ipg_tile_3x3" in lines[0] and "ipg_cell, ipg_tile" in lines[0]
    assert list(tmp_path.iterdir()) == []


def test_tile_into_missing_folder(tmp_path):
    out = tmp_path / "missing" / "ipg_tile.gds"

    run = klomp(["cell", "ipg_tile", "-o", str(out)], tmp_path)

    assert run.returncode == 2
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert "missing" in lines[0]
    assert list(tmp_path.iterdir()) == []
