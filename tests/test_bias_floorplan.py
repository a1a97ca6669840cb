import importlib.util

import pytest

from benchrun import ROOT

spec = importlib.util.spec_from_file_location("bias_floorplan_table", ROOT / "studies/bias_floorplan/table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

STUDY = ROOT / "studies/bias_floorplan"
HEADER = "row,where,value,unit,netlist\n"


def values_file(path, lines):
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def config(path, rows):
    text = "".join(f'[[spec]]\nname = "{name}"\nfigure = "bias.{name}"\n{bars}\nunit = "mV"\n\n'
                   for name, bars in rows)
    path.write_text(text)
    return path


def every_corner(row, value, points=("",)):
    return [f"{row},{corner}{point},{value},mV,layout" for corner in table.CORNERS for point in points]


def test_committed_table_is_the_generators():
    made = table.table(STUDY / "columns_59816c5.csv", STUDY / "dense.csv")
    assert (STUDY / "table.rst").read_text() == made


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_point_is_the_largest_or_least_by_the_bar(values):
    assert table.worst(list(values), True) == 3.0
    assert table.worst(list(values), False) == 1.0
    assert table.worst(list(values), None) == (1.0, 3.0)


def test_table_takes_the_worst_of_a_corners_points(tmp_path):
    rows = config(tmp_path / "c.toml", [("bias_low", "max = 5"), ("bias_high", "min = 5"), ("bias_other", "max = 1")])
    points = (" ibias_scale=0.9", " ibias_scale=1.1")
    lines = []
    for row in ("bias_low", "bias_high"):
        lines += [f"{row},{corner}{point},{value},mV,layout" for corner in table.CORNERS
                  for point, value in zip(points, (2.5, 1.5) if corner == "tt" else (1.5, 2.5))]
    lines += every_corner("bias_other", 0.5)
    old = values_file(tmp_path / "old.csv", lines)
    lines = table.table(old, old, rows).splitlines()

    def cells(row):
        start = lines.index(f"   * - {row} (mV)") + 3
        return [line.split("- ")[1] for line in lines[start:start + len(table.CORNERS)]]

    # tt has its larger value first, the other corners last
    assert cells("bias_low")[:2] == ["2.5", "2.5"]
    assert cells("bias_high")[:2] == ["1.5", "1.5"]
    assert lines[lines.index("   * - bias_low (mV)") + 1] == "     - <= 5"


@pytest.mark.parametrize("lines, message", [
    (None, "no values file"),
    (["row,value,unit,netlist", "bias_low,1.0,mV,layout"], "KeyError 'where'"),
    (["bias_low,tt,1.0,mV"], "wrong number of fields"),
    (["bias_low,tt,nan-ish,mV,layout"], "could not convert"),
])
def test_garbled_or_missing_values_fail(tmp_path, lines, message):
    path = tmp_path / "values.csv"
    if lines is not None:
        text = "\n".join(lines) + "\n"
        path.write_text(text if lines[0].startswith("row,") else HEADER + text)
    with pytest.raises(table.TableError, match=message):
        table.read(path)


def test_schematic_values_and_non_finite_worst_are_refused(tmp_path):
    path = values_file(tmp_path / "v.csv", ["bias_low,tt,1.0,mV,layout", "bias_low,tt,9.0,mV,schematic"])
    assert table.read(path) == {("bias_low", "tt"): [1.0]}
    for largest in (True, False, None):
        with pytest.raises(table.TableError, match="not all finite"):
            table.worst([1.0, float("nan")], largest)


def test_a_corner_without_a_value_fails(tmp_path):
    rows = config(tmp_path / "c.toml", [("bias_low", "max = 5")])
    full = values_file(tmp_path / "full.csv", every_corner("bias_low", 1.0))
    short = values_file(tmp_path / "short.csv", every_corner("bias_low", 1.0)[:-1])
    with pytest.raises(table.TableError, match="bias_low has no value at ff_cold_high in the dense run"):
        table.table(full, short, rows)
    with pytest.raises(table.TableError, match="in the columns run"):
        table.table(short, full, rows)


def test_command_line_reports_a_bad_file(tmp_path, capsys):
    assert table.main(["table.py", str(tmp_path / "none.csv"), str(tmp_path / "none.csv")]) == 1
    assert "no values file" in capsys.readouterr().err
    assert table.main(["table.py"]) == 2


def test_labels_name_the_layouts(tmp_path):
    rows = tmp_path / "rows.toml"
    rows.write_text('[[spec]]\nname = "bias_low"\nfigure = "bias.low_mv"\nmin = 50\nunit = "mV"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "\n".join(
        f"bias_low,{corner},60,mV,layout" for corner in table.CORNERS) + "\n")
    made = table.table(values, values, rows, labels=("dense", "plates"))
    assert "     - dense" in made and "     - plates" in made and "columns" not in made
    for labels in (("dense", "dense"), ("dense", ""), ("dense",)):
        with pytest.raises(table.TableError, match="two different layout labels"):
            table.table(values, values, rows, labels=labels)


def test_committed_plates_table_is_current():
    made = table.table(STUDY / "dense.csv", STUDY / "plates_6e1d4ab.csv", labels=("dense", "plates"))
    assert (STUDY / "table_plates.rst").read_text() == made
