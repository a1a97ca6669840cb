import importlib.util
import math
import tomllib

import numpy as np
import pytest

from benchrun import ROOT


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


decap = load("decap_cv", "studies/decap_cv/run.py")
loops = load("bias_loops_study", "studies/bias_loops/run.py")
crossings = load("bias_crossings", "studies/bias_crossings/run.py")
floorplan = load("bias_floorplan_table", "studies/bias_floorplan/table.py")

UA = 1e-6
POINT = ("tt", 27, 1.8)


# decap_cv: line levels

def write_sweep(path, gate, pmos, nmos):
    np.savetxt(path, np.column_stack([gate, pmos, gate, nmos]))
    return path


def full_sweep():
    gate = np.arange(round(1.8 / decap.STEP) + 1) * decap.STEP
    pmos = 220 * UA + 300 * UA * (0.76432 - gate)
    nmos = 220 * UA + 500 * UA * (gate - 0.92345)
    return gate, pmos, nmos


def test_levels_between_samples(tmp_path):
    data = write_sweep(tmp_path / "sweep.txt", *full_sweep())
    assert decap.sweep_levels(data, POINT) == pytest.approx((0.76432, 0.92345), abs=1e-9)


def test_crossing_interpolates_by_hand():
    gate = np.array([0.0, 1.0, 2.0])
    assert decap.crossing(gate, np.array([100, 300, 400]) * UA, False, "rising") == pytest.approx(0.6)
    assert decap.crossing(gate, np.array([400, 300, 100]) * UA, True, "falling") == pytest.approx(1.4)


def test_crossing_on_a_sample():
    gate = np.array([0.0, 1.0, 2.0])
    assert decap.crossing(gate, np.array([100e-6, 220e-6, 300e-6]), False, "on") == pytest.approx(1.0)


@pytest.mark.parametrize("current, falling, near, level", [
    ([100, 150, 150 - 1.1e-3, 300, 400], False, 0.1, None),
    ([100, 150, 150 - 0.9e-3, 300, 400], False, None, 0.2 + (220 - 149.9991) / (300 - 149.9991) * 0.1),
    ([400, 300, 150, 150 + 1.1e-3, 100], True, 0.2, None),
    ([400, 300, 150, 150 + 0.9e-3, 100], True, None, 0.1 + 80 / 150 * 0.1),
], ids=["rising_past", "rising_inside", "falling_past", "falling_inside"])
def test_crossing_monotonic_tolerance(current, falling, near, level):
    gate = np.linspace(0, 0.4, 5)
    current = np.array(current) * UA
    if near is None:
        assert decap.crossing(gate, current, falling, "wiggle") == pytest.approx(level)
    else:
        with pytest.raises(RuntimeError, match=f"not monotonic near {near:.3f} V"):
            decap.crossing(gate, current, falling, "wiggle")


@pytest.mark.parametrize("current, times", [
    ([100, 150, 200, 210], 0),
    ([300, 350, 400, 410], 0),
    ([100, 220.0004, 219.9998, 219.999], 2),
], ids=["below", "above", "twice"])
def test_crossing_count_must_be_one(current, times):
    gate = np.linspace(0, 0.3, 4)
    with pytest.raises(RuntimeError, match=f"crosses 220 uA {times} times"):
        decap.crossing(gate, np.array(current) * UA, False, "count")


def test_short_sweep_fails(tmp_path):
    gate, pmos, nmos = (column[:-1] for column in full_sweep())
    data = write_sweep(tmp_path / "sweep.txt", gate, pmos, nmos)
    with pytest.raises(RuntimeError, match="a table of 1800 by 4, not 1801 by 4"):
        decap.sweep_levels(data, POINT)


def test_sweep_without_repeated_column_fails(tmp_path):
    gate, pmos, nmos = full_sweep()
    data = tmp_path / "sweep.txt"
    np.savetxt(data, np.column_stack([gate, pmos, nmos]))
    with pytest.raises(RuntimeError, match="1801 by 3, not 1801 by 4"):
        decap.sweep_levels(data, POINT)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(RuntimeError, match="wrote no data"):
        decap.sweep_levels(tmp_path / "sweep.txt", POINT)


@pytest.mark.filterwarnings("ignore::UserWarning")
@pytest.mark.parametrize("text, error", [("", RuntimeError), ("0 1 0 x\n", ValueError)], ids=["empty", "garbled"])
def test_garbled_sweep_fails(tmp_path, text, error):
    data = tmp_path / "sweep.txt"
    data.write_text(text)
    with pytest.raises(error):
        decap.sweep_levels(data, POINT)


# decap_cv: least finger and finger counts

LOW, HIGH = ("ss", -40, 1.62), ("ff", 85, 1.98)


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)], ids=["low_first", "high_first"])
def test_least_finger_in_both_orders(order):
    values = {LOW: {"vbp_ff": 480.0, "vbn_ff": 470.0}, HIGH: {"vbp_ff": 540.0, "vbn_ff": 450.0}}
    results = {point: values[point] for point in order}
    assert decap.least_points(results) == {"vbp_ff": LOW, "vbn_ff": HIGH}


def test_least_finger_without_input_fails():
    with pytest.raises(ValueError):
        decap.least_points({})
    with pytest.raises(KeyError):
        decap.least_points({LOW: {"vbp_ff": 480.0}})


def test_fingers_by_hand():
    # 14 cells at 6.20 fC need 17.36 pF, over the 16.8 pF row
    needed_pf, fingers = decap.finger_count(14, 16.8, 6.20, 450.0)
    assert needed_pf == pytest.approx(17.36)
    assert fingers == 41


@pytest.mark.parametrize("row_pf, kick_fc, needed_pf", [(20.0, 6.20, 20.0), (12.0, 6.20, 17.36)],
                         ids=["row", "kick"])
def test_fingers_take_greater_need(row_pf, kick_fc, needed_pf):
    assert decap.finger_count(14, row_pf, kick_fc, 500.0)[0] == pytest.approx(needed_pf)


@pytest.mark.parametrize("scale, fingers", [(1 + 1e-9, 40), (1 - 1e-9, 41)], ids=["at", "past"])
def test_fingers_at_boundary(scale, fingers):
    least_ff = 1.05 * 17360 / 40 * scale
    assert decap.finger_count(14, 16.8, 6.20, least_ff)[1] == fingers


@pytest.mark.parametrize("least", [0.0, -450.0, float("nan")])
def test_fingers_without_capacitance_fail(least):
    with pytest.raises(ValueError, match="finger capacitance"):
        decap.finger_count(14, 16.8, 6.20, least)


def test_crossing_next_to_a_nan_fails():
    gate = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    current = np.array([300, 250, math.nan, 200, 150]) * 1e-6
    with pytest.raises(RuntimeError, match="not finite"):
        decap.crossing(gate, current, True, "nan case")


def test_line_rows_match_signoff():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/ipg.toml").read_text())["spec"]}
    for line, _, _, row_pf in decap.LINES:
        assert rows[f"bias_{line.lower()}_cap"]["min"] == row_pf


# decap_cv: finite values

@pytest.mark.parametrize("kind", ["vbp_ff", "vbn_ff"])
@pytest.mark.parametrize("place", [0, -1], ids=["nan_first", "nan_last"])
def test_least_finger_of_nan_fails(kind, place):
    points = [LOW, POINT, HIGH]
    results = {point: {"vbp_ff": 500.0 + index, "vbn_ff": 450.0 + index} for index, point in enumerate(points)}
    results[points[place]][kind] = math.nan
    with pytest.raises(RuntimeError, match=f"finger of nan fF \\({kind}\\)"):
        decap.least_points(results)


def finger_output(ip_ua="220.0", in_ua="220.0", c_vbp_ff="5.340000e+02", c_vbn_ff="4.542000e+02"):
    return (f"Circuit: one decoupling finger\nip_ua = {ip_ua}\nin_ua = {in_ua}\n"
            f"c_vbp_ff = {c_vbp_ff}\nc_vbn_ff = {c_vbn_ff}\n")


def test_finger_values_read_from_run():
    assert decap.finger_values(finger_output(), POINT) == (534.0, 454.2)


@pytest.mark.parametrize("current, fails", [
    (220 * (1 - 1.01e-4), True), (220 * (1 - 0.99e-4), False), (220 * (1 + 0.99e-4), False),
    (220 * (1 + 1.01e-4), True),
], ids=["low_past", "low_inside", "high_inside", "high_past"])
def test_finger_unit_current_tolerance(current, fails):
    for output in (finger_output(ip_ua=repr(current)), finger_output(in_ua=repr(current))):
        if fails:
            with pytest.raises(RuntimeError, match="not 220 uA"):
                decap.finger_values(output, POINT)
        else:
            assert decap.finger_values(output, POINT) == (534.0, 454.2)
        assert decap.finger_values(output, POINT, check=False) == (534.0, 454.2)


@pytest.mark.parametrize("output, message", [
    (finger_output(ip_ua="nan"), "'ip_ua = nan'"),
    (finger_output(in_ua="-nan"), "'in_ua = -nan'"),
    (finger_output(c_vbn_ff="inf"), "'c_vbn_ff = inf'"),
    (finger_output(c_vbp_ff="5.34e+02x"), "'c_vbp_ff = 5.34e\\+02x'"),
    (finger_output().replace("in_ua = 220.0\n", ""), "printed \\['c_vbn_ff', 'c_vbp_ff', 'ip_ua'\\] only"),
    (finger_output() + "c_vbp_ff = 5.0e+02\n", "c_vbp_ff more than once"),
    ("", "printed \\[\\] only"),
], ids=["nan_current", "minus_nan_current", "inf_capacitance", "garbled", "missing", "twice", "empty"])
def test_bad_finger_run_fails(output, message):
    for check in (True, False):
        with pytest.raises(RuntimeError, match=message):
            decap.finger_values(output, POINT, check)


# decap_cv: MIM share

def test_least_fingers_match_readme():
    lines = (ROOT / "studies/decap_cv/README.md").read_text().splitlines()
    start = lines.index("| process | temp (C) | VBP 1.62 V | VBP 1.8 V | VBP 1.98 V | VBN 1.62 V | VBN 1.8 V "
                        "| VBN 1.98 V |")
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([float(cell) for cell in line.strip("|").split("|")[2:]])
    assert len(rows) == 15
    assert min(row[column] for row in rows for column in range(3)) == decap.LEAST_FF["vbp_ff"]
    assert min(row[column] for row in rows for column in range(3, 6)) == decap.LEAST_FF["vbn_ff"]


def low_rows(least_ff=None):
    return decap.mim_rows(least_ff or decap.LEAST_FF, decap.mim_constants(corner="low"))


def test_mim_by_hand():
    # 2.0 fF/um2 x 10.15 um x 20.15 um
    assert decap.mim_ff((10.0, 20.0), (2.0, 0.15)) == pytest.approx(409.045)

    # VBN_SMALL's plate of 45.39 um over 3 + 10 fingers, one finger of its own fewer and more
    assert decap.plate_at((45.39, 22.62), 10, 9) == pytest.approx((42.10, 22.62))
    assert decap.plate_at((45.39, 22.62), 10, 11) == pytest.approx((48.68, 22.62))
    assert decap.plate_at((45.39, 22.62), 10, 10) == (45.39, 22.62)


@pytest.mark.parametrize("line", ["VBN_SMALL", "VBN_BIG", "VBP_SMALL", "VBP_BIG"])
@pytest.mark.parametrize("step", [-1, 1], ids=["fewer", "more"])
def test_plate_at_follows_the_cell(monkeypatch, line, step):
    drawn = decap.ipg_bias.mim_plates_um()[line]
    fingers = decap.ipg_bias.decoupling_fingers()[line]
    rows = tuple(tuple((name, supply, tuple((net, gate, count + step if net == line else count)
                                              for net, gate, count in blocks)) for name, supply, blocks in row)
                 for row in decap.ipg_bias.PLATED_ROWS)
    monkeypatch.setattr(decap.ipg_bias, "PLATED_ROWS", rows)
    assert decap.plate_at(drawn, fingers, fingers + step) == pytest.approx(decap.ipg_bias.mim_plates_um()[line],
                                                                             abs=1e-9)


@pytest.mark.parametrize("fingers", [0, -1])
def test_plate_without_fingers_fails(fingers):
    with pytest.raises(ValueError, match=f"a block of {fingers} fingers"):
        decap.plate_at((45.39, 22.62), 10, fingers)


def test_blocks_under_the_plates():
    assert decap.plate_blocks("VBN_SMALL") == [("VSTARVE", 3), ("VBN_SMALL", 10)]
    assert decap.plate_blocks("VBN_BIG") == [("VBN_BIG", 27)]
    assert decap.plate_blocks("VBP_SMALL") == [("VBP_SMALL", 9)]
    assert decap.plate_blocks("VBP_BIG") == [("VBP_BIG", 17), ("nz", 5), ("pz", 5)]


PAIR = ("VBN_BIG", "VSS", (("VBN_BIG", "line", 27),))


@pytest.mark.parametrize("line, rows, message", [
    ("VSTARVE", None, "draws 0 plate pairs for VSTARVE"),
    ("VBN_BIG", ((PAIR,), (PAIR,)), "draws 2 plate pairs for VBN_BIG"),
    ("VBN_BIG", ((("VBN_BIG", "VSS", (("nz", "VDD", 5),)),),), "over 0 blocks of its own"),
    ("VBN_BIG", ((("VBN_BIG", "VSS", (("VBN_BIG", "line", 20), ("VBN_BIG", "line", 7))),),),
     "over 2 blocks of its own"),
], ids=["no_plate", "two_plates", "no_own_block", "two_own_blocks"])
def test_odd_plates_fail(line, rows, message):
    with pytest.raises(RuntimeError, match=message):
        decap.plate_blocks(line, rows)


@pytest.mark.parametrize("corner", ["low", "nom"])
def test_mim_of_drawn_plates_matches_cell(corner):
    constants = decap.mim_constants(corner=corner)
    cell = decap.ipg_bias.mim_capacitance_pf(corner=corner)
    for line, plate in decap.ipg_bias.mim_plates_um().items():
        assert 2 * decap.mim_ff(plate, constants) / 1e3 == pytest.approx(cell[line], rel=1e-12)


def test_mim_fingers_by_hand():
    # 500 fF a finger and two plates of 2 fF/um2 x 10 n um x 10 um give 900 fF a finger, and 9 pF with
    # the margin needs 9450 fF, so 11 fingers
    assert decap.fingers_with_mim(9.0, 500.0, (2.0, 0.0), lambda fingers: (10.0 * fingers, 10.0)) == 11

    # VBP_BIG: 17 fingers give 7602.4 + 2 x 1.78 x 93.285 x 22.675 = 15133 fF against 1.05 x 14140 = 14847 fF,
    # and 16 give 7155.2 + 2 x 1.78 x 89.995 x 22.675 = 14420 fF
    def plate(count):
        return decap.plate_at((93.23, 22.62), 17, count)

    assert decap.total_ff(17, 447.2, (1.78, 0.055), plate) == pytest.approx(15132.645)
    assert decap.total_ff(16, 447.2, (1.78, 0.055), plate) == pytest.approx(14419.866)
    assert decap.fingers_with_mim(14.14, 447.2, (1.78, 0.055), plate) == 17


@pytest.mark.parametrize("scale, fingers", [(1 - 1e-9, 10), (1 + 1e-9, 11)], ids=["at", "past"])
def test_mim_fingers_at_boundary(scale, fingers):
    needed_pf = 9000 / 1.05 / 1e3 * scale
    assert decap.fingers_with_mim(needed_pf, 500.0, (2.0, 0.0), lambda count: (10.0 * count, 10.0)) == fingers


@pytest.mark.parametrize("needed_pf, least_ff, density, plate, message", [
    (9.0, 0.0, (2.0, 0.0), (10.0, 10.0), "finger capacitance"),
    (9.0, -500.0, (2.0, 0.0), (10.0, 10.0), "finger capacitance"),
    (9.0, math.nan, (2.0, 0.0), (10.0, 10.0), "finger capacitance"),
    (0.0, 500.0, (2.0, 0.0), (10.0, 10.0), "need"),
    (-9.0, 500.0, (2.0, 0.0), (10.0, 10.0), "need"),
    (math.nan, 500.0, (2.0, 0.0), (10.0, 10.0), "need"),
    (9.0, 500.0, (0.0, 0.0), (10.0, 10.0), "plate"),
    (9.0, 500.0, (math.nan, 0.0), (10.0, 10.0), "plate"),
    (9.0, 500.0, (2.0, math.nan), (10.0, 10.0), "plate"),
    (9.0, 500.0, (2.0, 0.0), (0.0, 10.0), "plate"),
    (9.0, 500.0, (2.0, 0.0), (10.0, -10.0), "plate"),
    (9.0, 500.0, (2.0, 0.0), (math.nan, 10.0), "plate"),
], ids=["zero_finger", "negative_finger", "nan_finger", "zero_need", "negative_need", "nan_need", "zero_density",
        "nan_density", "nan_edge", "zero_width", "negative_length", "nan_width"])
def test_mim_fingers_of_bad_input_fail(needed_pf, least_ff, density, plate, message):
    with pytest.raises(ValueError, match=message):
        decap.fingers_with_mim(needed_pf, least_ff, density, lambda fingers: plate)


def test_drawn_lines_hold_the_rule():
    rows = low_rows()
    assert [(row["line"], row["fingers"], row["least"]) for row in rows] == [
        ("VBP_BIG", 17, 17), ("VBP_SMALL", 9, 9), ("VBN_BIG", 27, 27), ("VBN_SMALL", 10, 10)]
    for row in rows:
        assert row["fewer"] < 1.05 * row["need"] <= row["total"], row["line"]
    assert decap.drawn_misses(rows) == []


def vbn_small_boundary(fingers):
    """The VBN finger (fF) at which exactly that many VBN_SMALL fingers meet the rule with its drawn plate."""
    plate = decap.plate_at(decap.ipg_bias.mim_plates_um()["VBN_SMALL"], 10, fingers)
    return (1.05 * 6 * 6.44 / 5 * 1e3 - 2 * decap.mim_ff(plate, decap.mim_constants(corner="low"))) / fingers


@pytest.mark.parametrize("fingers, scale, miss", [
    (10, 1 + 1e-9, None),
    (10, 1 - 1e-9, "VBN_SMALL is drawn with 10 fingers, but the rule gives 11"),
    (9, 1 - 1e-9, None),
    (9, 1 + 1e-9, "VBN_SMALL is drawn with 10 fingers, but the rule gives 9"),
], ids=["ten_hold", "ten_short", "nine_short", "nine_hold"])
def test_drawn_count_just_past_the_rule(fingers, scale, miss):
    least_ff = {"vbp_ff": decap.LEAST_FF["vbp_ff"], "vbn_ff": vbn_small_boundary(fingers) * scale}
    misses = [text for text in decap.drawn_misses(low_rows(least_ff)) if text.startswith("VBN_SMALL")]
    assert misses == ([miss] if miss else [])


def test_mim_share_lists_every_miss(capsys):
    # At 400 fF a finger, VBN_BIG needs 1.05 x 18032 = 18934 fF, which 28 fingers miss
    # (11200 + 2 x 1.78 x 93.015 x 22.675 = 18708 fF) and 29 meet (11600 + 7774 = 19374 fF).
    with pytest.raises(RuntimeError) as failure:
        decap.mim_share({"vbp_ff": 400.0, "vbn_ff": 400.0})
    assert str(failure.value).splitlines() == [
        "VBP_BIG is drawn with 17 fingers, but the rule gives 18",
        "VBP_SMALL is drawn with 9 fingers, but the rule gives 10",
        "VBN_BIG is drawn with 27 fingers, but the rule gives 29",
        "VBN_SMALL is drawn with 10 fingers, but the rule gives 11",
    ]
    printed = capsys.readouterr().out
    assert "VBN_SMALL" in printed and "ngspice" not in printed


@pytest.mark.parametrize("least_ff, error", [
    ({"vbp_ff": 447.2}, KeyError),
    ({"vbp_ff": 447.2, "vbn_ff": math.nan}, ValueError),
    ({"vbp_ff": 447.2, "vbn_ff": -448.4}, ValueError),
], ids=["missing", "nan", "negative"])
def test_mim_rows_of_bad_finger_fail(least_ff, error):
    with pytest.raises(error):
        low_rows(least_ff)


MIM_TABLE = ("| line | need (pF) | 1.05 x need (pF) | fingers | blocks under the plate | plate w x l (um) "
             "| MOS at the least finger (pF) | MIM at cap_low (pF) | total (pF) | margin (%) | n - 1 fingers (pF) |")


def test_mim_table_matches_readme():
    lines = (ROOT / "studies/decap_cv/README.md").read_text().splitlines()
    start = lines.index(MIM_TABLE)
    table = lines[start + 2:start + 6]
    expected = []
    for row in low_rows():
        under = " + ".join(f"{net} {fingers}" for net, fingers in row["under"])
        expected.append(f"| {row['line']} | {row['need']:.2f} | {1.05 * row['need']:.2f} | {row['fingers']} | "
                        f"{under} | {row['plate'][0]:.2f} x {row['plate'][1]:.2f} | {row['mos']:.2f} | "
                        f"{row['mim']:.2f} | {row['total']:.2f} | {(row['total'] / row['need'] - 1) * 100:.1f} | "
                        f"{row['fewer']:.2f} |")
    assert table == expected


def test_mim_in_ngspice(tmp_path):
    # VBN_BIG's drawn plate, by AC at 100 MHz at the kit's low and nominal MIM
    plate = decap.ipg_bias.mim_plates_um()["VBN_BIG"]
    assert plate == (89.67, 22.62)
    simulated = {}
    for section, corner in decap.MIM_SECTIONS.items():
        simulated[section] = decap.mim_simulated_ff(section, plate, tmp_path)
        expected = decap.mim_ff(plate, decap.mim_constants(corner=corner))
        assert simulated[section] == pytest.approx([expected, expected], rel=0.01)
    assert simulated["tt"][0] / simulated["ll"][0] == pytest.approx(1.1295, abs=0.001)


# bias_loops: worst over the grid

A, B = ("tt", 27, 1.8, 1.0, 0), ("ss", -40, 1.62, 0.9, 0.05)


@pytest.mark.parametrize("order", [(A, B), (B, A)], ids=["a_first", "b_first"])
def test_loops_worst_in_both_orders(order):
    results = {A: dict.fromkeys(loops.FIGURES, 1.0), B: dict.fromkeys(loops.FIGURES, 2.0)}
    for name, direction in loops.FIGURES.items():
        value, point = loops.worst(results, list(order), name)
        assert (value, point) == ((2.0, B) if direction == "max" else (1.0, A)), name


def test_loops_directions():
    assert loops.FIGURES["p_line_err_pct"] == "max"
    assert loops.FIGURES["feed_margin_mv"] == "min"


def test_loops_worst_without_input_fails():
    with pytest.raises(ValueError):
        loops.worst({}, [], "p_line_err_pct")
    with pytest.raises(KeyError):
        loops.worst({A: {}}, [A], "p_line_err_pct")


# bias_loops: figures of one run

def printed(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_figures_read_from_run():
    values = {name: index + 0.5 for index, name in enumerate(loops.FIGURES)}
    stdout = "Circuit: bias bench\n" + printed(values)
    assert loops.read_figures(A, 0, stdout, stdout) == values


@pytest.mark.parametrize("returncode, stdout, message", [
    (0, "", f"{len(loops.FIGURES)} figures missing"),
    (0, printed({name: 1.0 for name in loops.FIGURES if name != "p_loop_pm_deg"}), "1 figures missing"),
    (0, printed({name: 1.0 for name in loops.FIGURES}).replace("p_loop_pm_deg = 1.0", "p_loop_pm_deg = 1.0 deg"),
     "1 figures missing"),
    (1, printed({name: 1.0 for name in loops.FIGURES}), "ngspice exit 1"),
    (0, printed({name: 1.0 for name in loops.FIGURES}).replace("p_loop_pm_deg = 1.0", "p_loop_pm_deg = nan"),
     "p_loop_pm_deg = nan"),
], ids=["no_figures", "one_missing", "trailing_word", "exit", "nan"])
def test_bad_run_fails(returncode, stdout, message):
    with pytest.raises(RuntimeError, match=message):
        loops.read_figures(A, returncode, stdout, stdout)


def test_garbled_figure_fails():
    stdout = printed({name: 1.0 for name in loops.FIGURES}).replace("p_loop_pm_deg = 1.0", "p_loop_pm_deg = 6o")
    with pytest.raises(RuntimeError, match="p_loop_pm_deg = 6o"):
        loops.read_figures(A, 0, stdout, stdout)


def test_figure_printed_twice_fails():
    stdout = printed({name: 1.0 for name in loops.FIGURES}) + "\np_line_err_pct = 3.0\n"
    with pytest.raises(RuntimeError, match="more than once: p_line_err_pct"):
        loops.read_figures(A, 0, stdout, stdout)


def test_bar_of_the_wrong_kind_fails(tmp_path, monkeypatch):
    limits = tmp_path / "ipg.toml"
    limits.write_text('[[spec]]\nname = "odd"\nfigure = "bias.p_line_err_pct"\nmin = 1\n')
    monkeypatch.setattr(loops, "LIMITS", limits)
    with pytest.raises(RuntimeError, match="odd holds p_line_err_pct to a min"):
        loops.bars()


# bias_loops: the ibias_scale override

BENCH = "* bias bench\n.param ibias_scale=1 vref_lift=0\nVdd vdd 0 {vdd}\n.end\n"


def test_override_follows_default():
    lines = loops.deck(BENCH, ("ss", -40, 1.62, 1.1, 0.05), ["/tmp/ipg_bias.spice"]).splitlines()
    assert lines[0] == "* bias bench"
    assert lines[1].startswith(".lib ") and lines[1].endswith(" ss")
    assert lines[2] == ".temp -40"
    assert lines[4] == ".include /tmp/ipg_bias.spice"
    assert lines[5:8] == [loops.DEFAULT_PARAMS, ".param ibias_scale=1.1 vref_lift=0.05", "Vdd vdd 0 1.62"]


def test_override_in_real_bench():
    lines = loops.deck(loops.BENCH.read_text(), ("tt", 27, 1.8, 0.9, 0), []).splitlines()
    assert lines[lines.index(loops.DEFAULT_PARAMS) + 1] == ".param ibias_scale=0.9 vref_lift=0"


@pytest.mark.parametrize("bench", [BENCH.replace(loops.DEFAULT_PARAMS + "\n", ""),
                                   BENCH.replace("Vdd", loops.DEFAULT_PARAMS + "\nVdd")], ids=["none", "two"])
def test_override_needs_one_default(bench):
    with pytest.raises(RuntimeError, match="exactly one line"):
        loops.deck(bench, A, [])


def scaled_results(ratio):
    results = {}
    for point in loops.GRID:
        if point[3] in (1.0, 1.1):
            results[point] = {"bias_idd_ua": 400.0 * (ratio if point[3] == 1.1 else 1.0)}
    return results


@pytest.mark.parametrize("ratio, fails", [
    (1.0499, True), (1.0501, False), (1.1, False), (1.1499, False), (1.1501, True),
], ids=["below", "low_inside", "nominal", "high_inside", "above"])
def test_override_current_ratio(ratio, fails):
    if fails:
        with pytest.raises(RuntimeError, match="did not take"):
            loops.check_override(scaled_results(ratio))
    else:
        loops.check_override(scaled_results(ratio))


def test_override_check_on_one_corner():
    results = scaled_results(1.1)
    results[("ff", 85, 1.98, 1.1, 0.05)]["bias_idd_ua"] = 400.0
    with pytest.raises(RuntimeError, match="did not take"):
        loops.check_override(results)


def test_override_check_without_point_fails():
    results = scaled_results(1.1)
    del results[("ff", 85, 1.98, 1.1, 0.05)]
    with pytest.raises(KeyError):
        loops.check_override(results)


# bias_loops: bars

def test_loops_bars_from_signoff():
    limits = loops.bars()
    assert limits["p_line_err_pct"] == 2
    assert limits["pn_line_pct"] == 2
    assert limits["feed_margin_mv"] == 50


@pytest.mark.parametrize("first, second", [(5, 2), (2, 5)], ids=["loose_first", "tight_first"])
def test_loops_tightest_bar_in_both_orders(tmp_path, monkeypatch, first, second):
    rows = [("p_line_err_pct", "max", first), ("p_line_err_pct", "max", second),
            ("feed_margin_mv", "min", first * 10), ("feed_margin_mv", "min", second * 10),
            ("kick_n_fc", "max", 1)]
    text = "".join(f'[[spec]]\nname = "bias_{index}"\nfigure = "bias.{name}"\n{kind} = {bar}\n'
                   for index, (name, kind, bar) in enumerate(rows))
    monkeypatch.setattr(loops, "LIMITS", tmp_path / "limits.toml")
    loops.LIMITS.write_text(text)
    assert loops.bars() == {"p_line_err_pct": 2, "feed_margin_mv": 50}


# bias_crossings: worst and bars

@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]], ids=["rising", "falling"])
def test_crossings_worst_in_both_orders(values):
    assert crossings.worst(values, True) == 3.0
    assert crossings.worst(values, False) == 1.0


def test_crossings_bars_from_signoff():
    limits = crossings.bars()
    assert limits["bias_p_line"].bars == (("max", 5.0), ("max", 2.0))
    assert limits["bias_p_line"].own == (("max", 5.0),)
    assert limits["bias_p_budget"].bars == (("max", 5.0), ("max", 2.0))
    assert limits["bias_feed_headroom"].bars == (("min", 50.0),)
    assert all(row in limits for row, _ in crossings.COLUMNS)


# bias_crossings: table and misses

CROSSING = {"name": "x_ss_m40_1v98", "process": "ss", "temp": -40, "vdd": 1.98}


def passing(limits):
    """A value of every column well inside its bars."""
    found = {}
    for row, _ in crossings.COLUMNS:
        bars = [bar for _, bar in limits[row].bars]
        found[(row, CROSSING["name"])] = [min(bars) / 2 if crossings.ends(limits[row].bars) == ("max",)
                                          else max(bars) * 2]
    return found


def test_crossing_inside_bars():
    limits = crossings.bars()
    table, misses = crossings.tabulate([CROSSING], passing(limits), limits, "")
    assert misses == []
    assert table[0]["crossing"] == "x_ss_m40_1v98"
    assert table[0]["res"] == "typical"
    assert list(table[0])[5:] == [heading for _, heading in crossings.COLUMNS]


@pytest.mark.parametrize("row, value, misses", [
    ("bias_p_line", 1.999, []),
    ("bias_p_line", 2.0, []),
    ("bias_p_line", 2.001, ["x_ss_m40_1v98 bias_p_line 2.001 against max 2"]),
    ("bias_p_line", 5.001, ["x_ss_m40_1v98 bias_p_line 5.001 against max 5",
                            "x_ss_m40_1v98 bias_p_line 5.001 against max 2"]),
    ("bias_feed_headroom", 50.01, []),
    ("bias_feed_headroom", 50.0, []),
    ("bias_feed_headroom", 49.99, ["x_ss_m40_1v98 bias_feed_headroom 49.99 against min 50"]),
], ids=["max_inside", "max_at", "max_past_tight", "max_past_both", "min_inside", "min_at", "min_past"])
def test_crossing_misses(row, value, misses):
    limits = crossings.bars()
    found = passing(limits)
    found[(row, CROSSING["name"])] = [value]
    assert crossings.tabulate([CROSSING], found, limits, "")[1] == misses


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_crossing_takes_worst_of_its_values(order):
    limits = crossings.bars()
    found = passing(limits)
    found[("bias_p_line", CROSSING["name"])] = [0.3, 2.2][::order]
    found[("bias_feed_headroom", CROSSING["name"])] = [49.0, 90.0][::order]
    table, misses = crossings.tabulate([CROSSING], found, limits, "")
    assert table[0]["P line (%)"] == 2.2
    assert table[0]["feed headroom (mV)"] == 49.0
    assert misses == ["x_ss_m40_1v98 bias_p_line 2.2 against max 2",
                      "x_ss_m40_1v98 bias_feed_headroom 49 against min 50"]


@pytest.mark.parametrize("values", [None, []], ids=["absent", "empty"])
def test_crossing_without_value_fails(values):
    limits = crossings.bars()
    found = passing(limits)
    del found[("bias_nloop_phase", CROSSING["name"])]
    if values is not None:
        found[("bias_nloop_phase", CROSSING["name"])] = values
    with pytest.raises(SystemExit, match="no value of bias_nloop_phase at x_ss_m40_1v98.*signoff log:\ntail"):
        crossings.tabulate([CROSSING], found, limits, "tail")


# bias studies: the bars and worst ends of signoff rows

CURRENT = 'figure = "bias.bias_idd_ua"\nmax = 450\n'


def limits_with(tmp_path, current):
    """signoff/ipg.toml with the bars of bias_current replaced."""
    text = (ROOT / "signoff/ipg.toml").read_text()
    assert text.count(CURRENT) == 1
    path = tmp_path / "ipg.toml"
    path.write_text(text.replace(CURRENT, f'figure = "bias.bias_idd_ua"\n{current}\n'))
    return path


def judge_current(tmp_path, current, values):
    limits = crossings.bars(limits_with(tmp_path, current))
    found = passing(limits)
    found[("bias_current", CROSSING["name"])] = values
    table, misses = crossings.tabulate([CROSSING], found, limits, "")
    return table[0]["current (uA)"], misses


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
@pytest.mark.parametrize("current, values, worst, misses", [
    ("min = 380", [370.0, 400.0], 370.0, ["x_ss_m40_1v98 bias_current 370 against min 380"]),
    ("min = 380", [379.9, 400.0], 379.9, ["x_ss_m40_1v98 bias_current 379.9 against min 380"]),
    ("min = 380", [380.0, 400.0], 380.0, []),
    ("max = 450", [370.0, 400.0], 400.0, []),
    ("max = 450", [400.0, 450.0], 450.0, []),
    ("max = 450", [400.0, 450.1], 450.1, ["x_ss_m40_1v98 bias_current 450.1 against max 450"]),
    ("max = 450", [440.0, 460.0], 460.0, ["x_ss_m40_1v98 bias_current 460 against max 450"]),
], ids=["min_past", "min_just_past", "min_at", "max_inside", "max_at", "max_just_past", "max_past"])
def test_row_judged_at_the_end_of_its_bar(tmp_path, order, current, values, worst, misses):
    assert judge_current(tmp_path, current, values[::order]) == (worst, misses)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
@pytest.mark.parametrize("values, misses", [
    ([390.0, 440.0], []),
    ([370.0, 440.0], ["x_ss_m40_1v98 bias_current 370 against min 380"]),
    ([390.0, 460.0], ["x_ss_m40_1v98 bias_current 460 against max 450"]),
    ([370.0, 460.0], ["x_ss_m40_1v98 bias_current 460 against max 450",
                      "x_ss_m40_1v98 bias_current 370 against min 380"]),
], ids=["inside", "under", "over", "both"])
def test_row_with_both_bars_judged_at_both_ends(tmp_path, order, values, misses):
    assert judge_current(tmp_path, "max = 450\nmin = 380", values[::order]) == ((min(values), max(values)), misses)


def test_range_of_a_row_with_both_bars_printed():
    assert crossings.cell((370.0, 460.25)) == "370 to 460.2"
    assert crossings.cell(460.25) == "460.2"
    assert crossings.cell("x_ss_m40_1v98") == "x_ss_m40_1v98"


def test_min_row_on_a_max_rows_figure_judges_both_ends(tmp_path):
    path = limits_with(tmp_path, "max = 450")
    path.write_text(path.read_text() + '\n[[spec]]\nname = "bias_current_floor"\nfigure = "bias.bias_idd_ua"\n'
                    'min = 380\nunit = "uA"\n')
    limits = crossings.bars(path)
    assert limits["bias_current"].own == (("max", 450.0),)
    assert limits["bias_current"].bars == (("max", 450.0), ("min", 380.0))
    found = passing(limits)
    found[("bias_current", CROSSING["name"])] = [400.0, 370.0]
    assert crossings.tabulate([CROSSING], found, limits, "")[1] == ["x_ss_m40_1v98 bias_current 370 against min 380"]


@pytest.mark.parametrize("pairs, sides", [
    ([("max", 5.0)], ("max",)), ([("min", 5.0)], ("min",)),
    ([("min", 1.0), ("max", 5.0)], ("max", "min")), ([("max", 5.0), ("min", 1.0)], ("max", "min")),
], ids=["max", "min", "min_first", "max_first"])
def test_ends_of_bars(pairs, sides):
    assert crossings.ends(pairs) == sides


@pytest.mark.parametrize("pairs", [[], [("least", 1.0)]], ids=["none", "odd_kind"])
def test_ends_without_a_bar_fail(pairs):
    with pytest.raises(SystemExit, match="no max or min"):
        crossings.ends(pairs)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the bars"),
    ("[[spec]\nname = 1", "cannot read the bars.*TOMLDecodeError"),
    ('kind = "analog"\n', "cannot read the bars.*KeyError"),
    ('spec = "bias_current"\n', "spec is not a list of rows"),
    ('[[spec]]\nname = "bias_current"\nmax = 450\n', "without a name or figure"),
    ('[[spec]]\nname = "bias_current"\nfigure = "bias.bias_idd_ua"\nunit = "uA"\n', "neither a max nor a min"),
    ('[[spec]]\nname = "bias_current"\nfigure = "bias.bias_idd_ua"\nmax = "450"\n', "max = '450'"),
    ('[[spec]]\nname = "bias_current"\nfigure = "bias.bias_idd_ua"\nmin = nan\n', "min = nan"),
    ('[[spec]]\nname = "bias_current"\nfigure = "bias.bias_idd_ua"\nmax = true\n', "max = True"),
    ('[[spec]]\nname = "bias_current"\nfigure = "bias.bias_idd_ua"\nmax = 450\n' * 2, "two spec rows named"),
], ids=["missing", "garbled", "no_spec", "spec_not_rows", "no_figure", "no_bar", "text_bar", "nan_bar", "bool_bar",
        "twice"])
def test_missing_or_garbled_bars_fail(tmp_path, text, message):
    path = tmp_path / "ipg.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit, match=message):
        crossings.bars(path)
    with pytest.raises(floorplan.TableError, match=message):
        floorplan.rows(path)


def test_crossing_row_without_bar_fails():
    limits = crossings.bars()
    found = passing(limits)
    del limits["bias_sink_level"]
    with pytest.raises(SystemExit, match="no bar on bias_sink_level"):
        crossings.tabulate([CROSSING], found, limits, "")


@pytest.mark.parametrize("current, largest, limit", [
    ("min = 380", False, ">= 380"), ("max = 450", True, "<= 450"), ("max = 450\nmin = 380", None, ">= 380, <= 450"),
], ids=["min", "max", "both"])
def test_floorplan_rows_take_the_shared_ends(tmp_path, current, largest, limit):
    rows = {name: (unit, side, text) for name, unit, side, text in floorplan.rows(limits_with(tmp_path, current))}
    assert rows["bias_current"] == ("uA", largest, limit)
    assert rows["bias_p_budget"] == ("%", True, "<= 2")
    assert "bias_area" not in rows and "unit_pn" not in rows


def test_floorplan_without_bias_rows_fails(tmp_path):
    path = tmp_path / "ipg.toml"
    path.write_text('[[spec]]\nname = "unit_pn"\nfigure = "unit.pn_err_pct"\nmax = 4\n')
    with pytest.raises(floorplan.TableError, match="no bias rows"):
        floorplan.rows(path)


def test_loops_share_the_reader(tmp_path, monkeypatch):
    monkeypatch.setattr(loops, "LIMITS", tmp_path / "ipg.toml")
    with pytest.raises(SystemExit, match="cannot read the bars"):
        loops.bars()
    loops.LIMITS.write_text('[[spec]]\nname = "unit_pn"\nfigure = "unit.pn_err_pct"\nmax = 4\n')
    with pytest.raises(RuntimeError, match="holds no bias figure"):
        loops.bars()


def test_loops_refuse_a_row_with_both_bars(tmp_path, monkeypatch):
    monkeypatch.setattr(loops, "LIMITS", limits_with(tmp_path, "max = 450\nmin = 380"))
    with pytest.raises(RuntimeError, match="bias_current holds bias_idd_ua to a max and a min, but its worst is the"):
        loops.bars()


def test_values_grouped_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "bias_p_line,x_ss_m40_1v98 ibias_scale=0.9 vref_lift=0,0.17,%,layout\n"
                    "bias_p_line,x_ss_m40_1v98 ibias_scale=1.1 vref_lift=0.05,0.21,%,layout\n"
                    "bias_current,x_ff_85_1v62,400.8,uA,layout\n")
    assert crossings.read_values(path) == {("bias_p_line", "x_ss_m40_1v98"): [0.17, 0.21],
                                           ("bias_current", "x_ff_85_1v62"): [400.8]}


def test_schematic_values_are_left_out(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "bias_p_line,x_ss_m40_1v98,0.17,%,layout\n"
                    "bias_p_line,x_ss_m40_1v98,9.0,%,schematic\n")
    assert crossings.read_values(path) == {("bias_p_line", "x_ss_m40_1v98"): [0.17]}


@pytest.mark.parametrize("values", [[math.nan, 3.0], [3.0, math.nan], []])
def test_crossings_worst_of_non_finite_fails(values):
    for largest in (True, False):
        with pytest.raises(SystemExit):
            crossings.worst(values, largest)


@pytest.mark.parametrize("text, error", [
    ("row,where,value,unit,netlist\nbias_p_line,x_ss_m40_1v98,0.1 7,%,layout\n", ValueError),
    ("row,where,value,unit,netlist\nbias_p_line,x_ss_m40_1v98\n", ValueError),
    ("row,value,unit,netlist\nbias_p_line,0.17,%,layout\n", KeyError),
], ids=["garbled", "short_line", "no_where"])
def test_garbled_values_fail(tmp_path, text, error):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(error):
        crossings.read_values(path)


MET = "row bias_current, met: 401 uA (at most 450) at x_a"
MISSED = "row bias_feed_headroom, missed: 45.3 mV (at least 50) at x_b"
UNMEASURED = "row bias_sink_level, not measured: no value at x_c"


@pytest.mark.parametrize("returncode, lines, values", [(0, [MET], True), (1, [MET, MISSED], True)])
def test_sim_that_judged_every_row_is_a_result(returncode, lines, values):
    crossings.check_run(returncode, "\n".join(lines), "", values)


@pytest.mark.parametrize("returncode, lines, values", [
    (1, [MET], True), (1, [MET, UNMEASURED], True), (1, [MISSED, UNMEASURED], True), (0, [MET], False),
    (2, [MET, MISSED], True), (0, [], True),
], ids=["exit_1_all_met", "unmeasured", "missed_and_unmeasured", "no_values", "exit_2", "no_rows"])
def test_sim_that_could_not_judge_fails(returncode, lines, values):
    with pytest.raises(SystemExit):
        crossings.check_run(returncode, "\n".join(lines), "", values)
