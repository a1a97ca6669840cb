import concurrent.futures
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benchrun import ROOT, assert_void, run_bench
from klomp import devices
from klomp.cells.ipg_bias import decoupling_fingers
from klomp.kit import kit_dir

BIAS = "benches/bias.sp"
RAMP = "benches/bias_ramp.sp"
STANDIN = ROOT / "tests/cases/bias_standin.sp"
CELL_STANDIN = ROOT / "tests/cases/bias_cell_standin.sp"
UNIT_STANDIN = ROOT / "tests/cases/unit_standin.sp"
VDD = 1.8
UNIT_UA = 220.0

LINES = ("vbp_big", "vbp_small", "vbn_big", "vbn_small")
FEEDS = ("vbpd", "pm", "nz", "vstarve")
CAPS = dict(zip(LINES, ("cpb", "cps", "cnb", "cns")))
BIAS_FIGURES = (
    [f"{line}_v" for line in LINES] + ["vstarve_v", "vbp_unit_v", "vbn_unit_v"]
    + [f"{line}_mv" for line in LINES] + ["p_line_mv", "n_line_mv"]
    + [f"i_{line}_ua" for line in LINES] + ["p_line_err_pct", "n_line_err_pct", "pn_line_pct"]
    + [f"feed_{feed}_mv" for feed in FEEDS + ("tail",)] + ["feed_margin_mv", "ny_err_mv", "nz_err_mv", "bias_idd_ua"]
    + ["loop_fu_mhz", "loop_pm_deg", "loop_input_margin_mv"]
    + [f"c_{line}_pf" for line in LINES] + [f"{cap}_drawn_pf" for cap in CAPS.values()])
RAMP_LINES = LINES + ("vstarve",)
RAMP_FIGURES = [f"settle_{line}_us" for line in RAMP_LINES] + ["settle_us"]

# ramp and run length of the start-up bench, in seconds
RAMP_S = 1e-6
RUN_S = 8e-6

# frequency of the bench's line capacitance run
LINE_HZ = 100e6

# decoupling of the lines in unit fingers
DECAP_FINGERS = {line: decoupling_fingers()[line.upper()] for line in LINES}
DECAP_AREA_M2 = devices.DECAP.w * devices.DECAP.l * 1e-12

# branch currents of the bias cell in uA, the divider's aside
BRANCHES_UA = {"reference": 20, "pmos master": 20, "pmos diode": 160, "nmos diode": 160,
               "starving": 20, "loop tail": 10}
DIVIDER_RESISTORS = 5

# Bars of the bias figures. A signoff row on one of these figures replaces its
# bar here, and the line voltages and nz have no row of their own.
DEFAULT_BARS = {
    "p_line_mv": ("max", 10.0), "n_line_mv": ("max", 10.0), "nz_err_mv": ("max", 10.0),
    "p_line_err_pct": ("max", 5.0), "n_line_err_pct": ("max", 5.0), "pn_line_pct": ("max", 4.0),
    "feed_margin_mv": ("min", 50.0), "ny_err_mv": ("max", 20.0), "bias_idd_ua": ("max", 450.0),
    "loop_pm_deg": ("min", 60.0), "loop_input_margin_mv": ("min", 50.0),
    "c_vbp_big_pf": ("min", 12.0), "c_vbp_small_pf": ("min", 5.2), "c_vbn_big_pf": ("min", 16.8),
    "c_vbn_small_pf": ("min", 7.2), "settle_us": ("max", 5.0),
}

# just past or just inside a bar, as a share of it
EDGE = 0.02


def signoff_bars():
    decks, rows = {}, []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        config = tomllib.loads(path.read_text())
        decks |= {entry.get("name"): entry.get("deck") for entry in config.get("bench", [])}
        rows += config.get("spec", [])
    bars = dict(DEFAULT_BARS)
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if decks.get(bench) in (BIAS, RAMP) and figure in bars:
            bars[figure] = next((kind, float(row[kind])) for kind in ("max", "min") if kind in row)
    return bars


BARS = signoff_bars()


def past(figure, value):
    kind, bar = BARS[figure]
    return value > bar if kind == "max" else value < bar


def at_bar(figure, beyond):
    """A value EDGE past the bar, or EDGE inside it."""
    kind, bar = BARS[figure]
    return bar * (1 + EDGE if (kind == "max") == beyond else 1 - EDGE)


def simulate(bench, includes, folder, params=""):
    folder.mkdir(parents=True, exist_ok=True)
    # signoff runs ngspice in HSPICE mode, which the start-up file in the run's folder sets here
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    return run_bench(bench, includes, folder, params=params)


def ran(result):
    figures, run = result
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return figures


# stand-in levels: servo gates, lines, mirror gates and drains, loop and supply
BASE = {
    "vdd": VDD, "vbp0": 0.8, "vbn0": 0.9, "gain_p": 10.0, "gain_n": 10.0, "sense": 1, "cell_ny": 0.2,
    "vbp_big": 0.8, "vbp_small": 0.8, "vbn_big": 0.9, "vbn_small": 0.9, "vstarve": 0.75,
    "r": 1e3, "cpb": 12e-12, "cps": 5e-12, "cnb": 18e-12, "cns": 8e-12, "cst": 1e-12,
    "vgn": 0.7, "vsgp": 0.75, "vbpd": 0.8, "tail": 0.6, "ny": 0.203,
    "rdiv": 100e3, "gm": 1e-3, "offset": 2e-3, "cint": 8e-12, "rleak": 1e7,
    "nz0": 1.8, "cp2": 4.6e-12, "idd": 300e-6,
}


def standin_params(levels):
    return ".param " + " ".join(f"standin_{name}={value:.12g}" for name, value in levels.items())


def loop_by_hand(levels):
    """Unity-gain frequency (Hz) and phase margin of the stand-in's loop."""
    gain = levels["gm"] * levels["rleak"]
    first, second = levels["rleak"] * levels["cint"], 1e3 * levels["cp2"]
    low, high = 1.0, 1e12
    for _ in range(200):
        omega = math.sqrt(low * high)
        if gain / abs(complex(1, omega * first) * complex(1, omega * second)) > 1:
            low = omega
        else:
            high = omega
    margin = 180 - math.degrees(math.atan(omega * first) + math.atan(omega * second))
    return omega / (2 * math.pi), margin


def settle_by_hand(level, tau):
    """Time in us from the end of the ramp until an RC line stays within 1 mV."""
    behind = level * tau / RAMP_S * (1 - math.exp(-RAMP_S / tau))
    if behind <= 1e-3:
        return 0.0
    settle = tau * math.log(behind / 1e-3)
    return 1000.0 if settle >= RUN_S - RAMP_S else settle * 1e6


def nz_by_hand(levels):
    """The integrator's leak leaves nz above its offset by (nz0 - nz) / gain."""
    gain = levels["gm"] * levels["rleak"]
    return (0.4 * levels["vdd"] + levels["offset"] + levels["nz0"] / gain) / (1 + 1 / gain)


def expected(levels):
    """Every figure of both benches on the stand-ins but the feeds, worked out from the stand-ins' settings."""
    figures = {"vstarve_v": levels["vstarve"]}
    figures["vbp_unit_v"] = levels["vbp0"] - (1 / levels["sense"] - 1) / levels["gain_p"]
    figures["vbn_unit_v"] = levels["vbn0"] + (1 / levels["sense"] - 1) / levels["gain_n"]
    for line in LINES:
        unit = figures["vbp_unit_v"] if line.startswith("vbp") else figures["vbn_unit_v"]
        figures[f"{line}_v"] = levels[line]
        figures[f"{line}_mv"] = (levels[line] - unit) * 1e3
        if line.startswith("vbp"):
            share = levels["gain_p"] * (levels["vbp0"] - levels[line])
        else:
            share = levels["gain_n"] * (levels[line] - levels["vbn0"])
        figures[f"i_{line}_ua"] = levels["sense"] * UNIT_UA * (1 + share)
        figures[f"c_{line}_pf"] = levels[CAPS[line]] * 1e12
    for side in ("p", "n"):
        pair = [line for line in LINES if line.startswith(f"vb{side}")]
        figures[f"{side}_line_mv"] = max(abs(figures[f"{line}_mv"]) for line in pair)
        currents = [figures[f"i_{line}_ua"] for line in pair]
        worst = max(abs(current / UNIT_UA - 1) for current in currents)
        figures[f"{side}_line_err_pct"] = 1000 if min(currents) <= 0 else 100 * worst
    current_p, current_n = figures["i_vbp_big_ua"], figures["i_vbn_big_ua"]
    figures["pn_line_pct"] = 1000 if min(current_p, current_n) <= 0 else 100 * abs(current_p / current_n - 1)
    figures["ny_err_mv"] = abs(levels["ny"] - levels["cell_ny"]) * 1e3

    figures["nz_err_mv"] = abs(nz_by_hand(levels) - 0.4 * levels["vdd"]) * 1e3
    figures["bias_idd_ua"] = (levels["idd"] + 20e-6 + levels["vdd"] / levels["rdiv"]) * 1e6
    unity, margin = loop_by_hand(levels)
    figures["loop_fu_mhz"], figures["loop_pm_deg"] = unity / 1e6, margin

    capacitance = {line: levels[CAPS[line]] for line in LINES} | {"vstarve": levels["cst"]}
    for line in RAMP_LINES:
        figures[f"settle_{line}_us"] = settle_by_hand(levels[line], levels["r"] * capacitance[line])
    figures["settle_us"] = max(figures[f"settle_{line}_us"] for line in RAMP_LINES)
    return figures


def solve(function, target, low, high):
    """x in [low, high] where an increasing function reaches target."""
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return low


def lines_case(worse, beyond):
    """The big or the small line the worse of each pair, at its bars; P lines high, N lines low."""
    levels = dict(BASE)
    for side, sign in (("p", 1), ("n", -1)):
        mv_bar, err_bar = BARS[f"{side}_line_mv"][1], BARS[f"{side}_line_err_pct"][1]
        # a gain that takes the current error across its bar together with the voltage
        levels[f"gain_{side}"] = 10 * err_bar / mv_bar
        big, small = f"vb{side}_big", f"vb{side}_small"
        worst, other = (big, small) if worse == "big" else (small, big)
        centre = levels[f"vb{side}0"]
        levels[worst] = centre + sign * at_bar(f"{side}_line_mv", beyond) / 1e3
        levels[other] = centre - sign * mv_bar / 2e3
    return levels


def pn_case(high, beyond):
    """P against N current of the big lines at the pn bar, the named path the higher."""
    levels = dict(BASE)
    ratio = at_bar("pn_line_pct", beyond) / 100
    if high == "p":
        levels["vbp_big"] = levels["vbp0"] - ratio / levels["gain_p"]
    else:
        levels["vbn_big"] = levels["vbn0"] + (1 / (1 - ratio) - 1) / levels["gain_n"]
    return levels


def levels_case(beyond):
    """Diode levels, loop, supply current, line capacitance and settling, all at their bars."""
    levels = dict(BASE)
    levels["ny"] = levels["cell_ny"] + at_bar("ny_err_mv", beyond) / 1e3
    vref = 0.4 * levels["vdd"]
    offset = at_bar("nz_err_mv", beyond) / 1e3
    levels["offset"] = offset - (levels["nz0"] - vref - offset) / (levels["gm"] * levels["rleak"])
    target = at_bar("loop_pm_deg", beyond)
    levels["cp2"] = solve(lambda cp2: -loop_by_hand(levels | {"cp2": cp2})[1], -target, 1e-15, 1e-9)
    levels["idd"] = at_bar("bias_idd_ua", beyond) * 1e-6 - 20e-6 - levels["vdd"] / levels["rdiv"]
    for line, cap in CAPS.items():
        levels[cap] = at_bar(f"c_{line}_pf", beyond) * 1e-12
    target = at_bar("settle_us", beyond)
    levels["r"] = solve(lambda r: expected(levels | {"r": r})["settle_us"], target, 1e3, 1e6)
    return levels


CASES = {
    "big_past": lines_case("big", True),
    "small_past": lines_case("small", True),
    "big_inside": lines_case("big", False),
    "small_inside": lines_case("small", False),
    "pn_p_past": pn_case("p", True),
    "pn_n_past": pn_case("n", True),
    "pn_p_inside": pn_case("p", False),
    "pn_n_inside": pn_case("n", False),
    "levels_past": levels_case(True),
    "levels_inside": levels_case(False),
    "wrong_sense": BASE | {"sense": -1},
}

# the start-up bench sees the lines and their settling alone
RAMP_CASES = ("big_past", "levels_past", "levels_inside")
RUNS = [(BIAS, case) for case in CASES] + [(RAMP, case) for case in RAMP_CASES]

# feed picked by each feed case, and whether it lies past the bar
FEED_PICKS = {"vbpd": True, "pm": False, "nz": True, "vstarve": False}
FEED_RUNS = [(BIAS, f"feed_{pick}") for pick in FEED_PICKS]

# figures that hang on the kit's vdsat, which the feed cases judge
KIT_FIGURES = {f"feed_{feed}_mv" for feed in FEEDS + ("tail",)} | {"feed_margin_mv", "loop_input_margin_mv"}

# how close a bench figure must come to the hand figure
TOLERANCE = {"loop_fu_mhz": dict(rel=2e-3), "loop_pm_deg": dict(abs=0.05)}
TOLERANCE |= {name: dict(rel=1e-2, abs=5e-3) for name in RAMP_FIGURES}


def feed_vdsat(figures, levels):
    """vdsat in volts of the NMOS and PMOS feed replicas, from a run's drain levels and margins."""
    return {"n": levels["tail"] - figures["feed_tail_mv"] / 1e3,
            "p": levels["vdd"] - levels["vstarve"] - figures["feed_vstarve_mv"] / 1e3}


def feed_case(pick, vdsat):
    """One feed at the feed bar, the tail across the loop input bar from it, the rest well clear."""
    beyond = FEED_PICKS[pick]
    levels = dict(BASE)
    vdd, margin = levels["vdd"], at_bar("feed_margin_mv", beyond) / 1e3
    levels["tail"] = vdsat["n"] + at_bar("loop_input_margin_mv", not beyond) / 1e3
    if pick == "vbpd":
        levels["vbpd"] = vdsat["n"] + margin
    elif pick == "pm":
        # pm is the PMOS replicas' gate too, so their vdsat grows to some 0.5 V and their margins shrink
        levels["vsgp"] = vdd - vdsat["n"] - margin
    elif pick == "nz":
        gain = levels["gm"] * levels["rleak"]
        nz = vdd - vdsat["p"] - margin
        levels["offset"] = nz * (1 + 1 / gain) - 0.4 * vdd - levels["nz0"] / gain
    else:
        levels["vstarve"] = vdd - vdsat["p"] - margin
    return levels


def case_levels(runs, case):
    """Stand-in levels of a case. The feed cases take vdsat from the levels_inside run."""
    if case in CASES:
        return CASES[case]
    first = ran(runs[(BIAS, "levels_inside")].result())
    return feed_case(case.removeprefix("feed_"), feed_vdsat(first, CASES["levels_inside"]))


KIT_DECK = """* one divider resistor, and one decoupling finger at each line's bias
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vres res 0 {vsup / 5}
XRdivider res 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=7
Vpb pb 0 dc VBP_BIG ac 1
Vps ps 0 dc VBP_SMALL ac 1
Vnb nb 0 dc VBN_BIG ac 1
Vns ns 0 dc VBN_SMALL ac 1
XCpb pb vdd pb 0 sky130_fd_pr__nfet_01v8 w=DECAP_W l=DECAP_L nf=1
XCps ps vdd ps 0 sky130_fd_pr__nfet_01v8 w=DECAP_W l=DECAP_L nf=1
XCnb 0 nb 0 0 sky130_fd_pr__nfet_01v8 w=DECAP_W l=DECAP_L nf=1
XCns 0 ns 0 0 sky130_fd_pr__nfet_01v8 w=DECAP_W l=DECAP_L nf=1
.control
op
let divider_kohm = v(res) / -i(vres) / 1e3
print divider_kohm
ac lin 1 LINE_HZ LINE_HZ
let finger_vbp_big_ff = imag(-i(vpb)) / (2 * pi * LINE_HZ) * 1e15
let finger_vbp_small_ff = imag(-i(vps)) / (2 * pi * LINE_HZ) * 1e15
let finger_vbn_big_ff = imag(-i(vnb)) / (2 * pi * LINE_HZ) * 1e15
let finger_vbn_small_ff = imag(-i(vns)) / (2 * pi * LINE_HZ) * 1e15
print finger_vbp_big_ff finger_vbp_small_ff finger_vbn_big_ff finger_vbn_small_ff
.endc
.end
"""


def kit_run(netlist_bias, folder):
    """The kit deck at the line voltages of the bias bench on the netlist."""
    lines = ran(netlist_bias.result())
    deck = KIT_DECK.replace("DECAP_W", f"{devices.DECAP.w:g}").replace("DECAP_L", f"{devices.DECAP.l:g}")
    deck = deck.replace("LINE_HZ", f"{LINE_HZ:g}")
    for line in LINES:
        deck = deck.replace(line.upper(), f"{lines[f'{line}_v']:.6f}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit.sp").write_text(deck)
    return simulate(folder / "kit.sp", [], folder)


@pytest.fixture(scope="module")
def bias_netlist(tmp_path_factory):
    built = ROOT / "build/netlist/ipg_bias.spice"
    if built.exists():
        return built
    folder = tmp_path_factory.mktemp("bias_netlist")
    subprocess.run([str(ROOT / "xschem/netlist.sh"), str(ROOT / "xschem/ipg_bias.sch"), str(folder)],
                   check=True, capture_output=True, text=True)
    return folder / "ipg_bias.spice"


@pytest.fixture(scope="module")
def runs(ipg_cell_netlist, bias_netlist, tmp_path_factory):
    """{key: future of (figures, run)} of every run in this file, all on one pool."""
    folder = tmp_path_factory.mktemp("bias")
    cells = [CELL_STANDIN, STANDIN]
    garbled = folder / "garbled.sp"
    garbled.write_text(STANDIN.read_text().replace("Bidd VDD VSS I =", "Bidd VDD VSS"))
    unit_cells = "\n.param standin_ip=200u standin_in=200u"

    # the netlists first, as they take longest and the kit deck waits on one
    jobs = {("netlist", BIAS): (BIAS, [ipg_cell_netlist, bias_netlist], ""),
            ("netlist", RAMP): (RAMP, [bias_netlist], "")}
    standins = {(bench, name): (cells, CASES[name]) for bench, name in RUNS}
    standins[(BIAS, "servo_open")] = ([UNIT_STANDIN, STANDIN], BASE)
    standins[(BIAS, "no_loop")] = (cells, BASE | {"gm": 1e-11})
    standins[(RAMP, "unsettled")] = (cells, BASE | {"r": 1e6})
    standins[(RAMP, "dead_line")] = (cells, BASE | {"vstarve": 0})
    standins[(BIAS, "no_unit_cell")] = ([STANDIN], BASE)
    for bench in (BIAS, RAMP):
        standins[(bench, "no_bias_cell")] = ([CELL_STANDIN], BASE)
        standins[(bench, "garbled")] = ([CELL_STANDIN, garbled], BASE)
    for (bench, name), (includes, levels) in standins.items():
        jobs[(bench, name)] = (bench, includes, standin_params(levels) + unit_cells * (UNIT_STANDIN in includes))

    def run_in(key):
        return folder / "_".join(Path(part).stem for part in key)

    def feed_run(key):
        return simulate(BIAS, cells, run_in(key), standin_params(case_levels(futures, key[1])))

    # The runs that wait on another are queued last, so that a worker reaches
    # them only once what they wait on has started.
    with concurrent.futures.ThreadPoolExecutor(min(8, os.cpu_count() or 1)) as pool:
        futures = {key: pool.submit(simulate, bench, includes, run_in(key), params)
                   for key, (bench, includes, params) in jobs.items()}
        futures |= {key: pool.submit(feed_run, key) for key in FEED_RUNS}
        futures["kit"] = pool.submit(kit_run, futures[("netlist", BIAS)], folder / "kit")
        yield futures


@pytest.mark.parametrize("bench, case", RUNS + FEED_RUNS)
def test_standin_figures_by_hand(runs, bench, case):
    figures = ran(runs[(bench, case)].result())
    names = BIAS_FIGURES if bench == BIAS else RAMP_FIGURES
    hand = expected(case_levels(runs, case))
    for name in names:
        if name in KIT_FIGURES or name.endswith("_drawn_pf"):
            continue
        tolerance = TOLERANCE.get(name, dict(rel=1e-4, abs=2e-3))
        assert figures[name] == pytest.approx(hand[name], **tolerance), name
        if name in BARS:
            assert past(name, figures[name]) == past(name, hand[name]), name

    # the tail's headroom stays out of feed_margin_mv, though BASE puts it under every feed
    if bench == BIAS:
        assert figures["loop_input_margin_mv"] == figures["feed_tail_mv"]
        assert figures["feed_margin_mv"] == min(figures[f"feed_{feed}_mv"] for feed in FEEDS)


def test_cases_cross_every_bar_both_ways():
    found = set()
    for levels in CASES.values():
        hand = expected(levels)
        for name, (_, bar) in BARS.items():
            if name in hand and abs(hand[name] - bar) <= 1.5 * EDGE * bar:
                found.add((name, past(name, hand[name])))
    wanted = {(name, beyond) for name in BARS if name not in KIT_FIGURES for beyond in (True, False)}
    assert wanted <= found, sorted(wanted - found)


# the pair's worse line gives the figure, whichever of the two it is
@pytest.mark.parametrize("case, line_p, line_n", [
    ("big_past", "vbp_big", "vbn_big"),
    ("small_past", "vbp_small", "vbn_small"),
    ("big_inside", "vbp_big", "vbn_big"),
    ("small_inside", "vbp_small", "vbn_small"),
])
def test_worse_line_of_each_pair(runs, case, line_p, line_n):
    figures = ran(runs[(BIAS, case)].result())
    assert figures["p_line_mv"] == pytest.approx(abs(figures[f"{line_p}_mv"]), abs=1e-6)
    assert figures["n_line_mv"] == pytest.approx(abs(figures[f"{line_n}_mv"]), abs=1e-6)
    assert figures["p_line_err_pct"] == pytest.approx(100 * abs(figures[f"i_{line_p}_ua"] / UNIT_UA - 1), abs=1e-6)
    assert figures["n_line_err_pct"] == pytest.approx(100 * abs(figures[f"i_{line_n}_ua"] / UNIT_UA - 1), abs=1e-6)


@pytest.mark.parametrize("pick", FEED_PICKS)
def test_least_of_the_four_feeds(runs, pick):
    figures = ran(runs[(BIAS, f"feed_{pick}")].result())
    beyond = FEED_PICKS[pick]
    margins = {feed: figures[f"feed_{feed}_mv"] for feed in FEEDS}
    assert figures["feed_margin_mv"] == min(margins.values()) == margins[pick]
    assert figures["feed_margin_mv"] == pytest.approx(at_bar("feed_margin_mv", beyond), abs=0.3)
    assert past("feed_margin_mv", figures["feed_margin_mv"]) == beyond

    # the tail sits under every feed not picked, and under the pick where the pick is inside its bar
    assert figures["feed_tail_mv"] < min(margin for feed, margin in margins.items() if feed != pick)
    assert (figures["feed_tail_mv"] < figures["feed_margin_mv"]) != beyond


@pytest.mark.parametrize("pick", FEED_PICKS)
def test_loop_input_margin_is_the_tail_headroom(runs, pick):
    figures = ran(runs[(BIAS, f"feed_{pick}")].result())
    beyond = not FEED_PICKS[pick]
    assert figures["loop_input_margin_mv"] == figures["feed_tail_mv"]
    assert figures["loop_input_margin_mv"] == pytest.approx(at_bar("loop_input_margin_mv", beyond), abs=0.3)
    assert past("loop_input_margin_mv", figures["loop_input_margin_mv"]) == beyond


def test_wrong_sense_fails_the_current_rows(runs):
    figures = ran(runs[(BIAS, "wrong_sense")].result())
    assert figures["i_vbp_big_ua"] < 0 and figures["i_vbn_big_ua"] < 0
    assert figures["p_line_err_pct"] == figures["n_line_err_pct"] == figures["pn_line_pct"] == 1000


def test_open_servo_fails_the_line_rows(runs):
    figures = ran(runs[(BIAS, "servo_open")].result())
    assert figures["p_line_mv"] == figures["n_line_mv"] == 1000
    assert figures["i_vbp_big_ua"] == pytest.approx(200, rel=1e-6)


def test_line_outside_its_band_at_the_end(runs):
    figures = ran(runs[(RAMP, "unsettled")].result())
    assert figures["settle_vbn_big_us"] == figures["settle_us"] == 1000
    assert figures["settle_vstarve_us"] < 1000


@pytest.mark.parametrize("bench, case, message", [
    (BIAS, "no_loop", "bias: a measure failed"),
    (RAMP, "dead_line", "bias_ramp: a measure failed"),
])
def test_failed_measure_gives_no_figure(runs, bench, case, message):
    figures, run = runs[(bench, case)].result()
    assert run.returncode == 1 and message in run.stdout
    names = BIAS_FIGURES if bench == BIAS else RAMP_FIGURES
    assert not set(names) & set(figures)


@pytest.mark.parametrize("bench, case, message", [
    (BIAS, "no_bias_cell", "unknown subckt"),
    (BIAS, "no_unit_cell", "unknown subckt"),
    (BIAS, "garbled", "mal formed B source instance"),
    (RAMP, "no_bias_cell", "unknown subckt"),
    (RAMP, "garbled", "mal formed B source instance"),
])
def test_missing_or_garbled_cell_gives_no_figure(runs, bench, case, message):
    figures, run = runs[(bench, case)].result()
    assert_void(figures, run, message)


def test_benches_print_every_figure(runs):
    assert set(BIAS_FIGURES) <= set(ran(runs[("netlist", BIAS)].result()))
    assert set(RAMP_FIGURES) <= set(ran(runs[("netlist", RAMP)].result()))


def test_netlist_figures_agree_with_their_parts(runs):
    figures = ran(runs[("netlist", BIAS)].result())
    same = dict(rel=1e-8, abs=1e-8)
    assert figures["p_line_mv"] == pytest.approx(max(abs(figures["vbp_big_mv"]), abs(figures["vbp_small_mv"])), **same)
    assert figures["n_line_mv"] == pytest.approx(max(abs(figures["vbn_big_mv"]), abs(figures["vbn_small_mv"])), **same)
    assert figures["feed_margin_mv"] == pytest.approx(min(figures[f"feed_{feed}_mv"] for feed in FEEDS), **same)
    assert figures["loop_input_margin_mv"] == figures["feed_tail_mv"]
    ratio = figures["i_vbp_big_ua"] / figures["i_vbn_big_ua"]
    assert figures["pn_line_pct"] == pytest.approx(100 * abs(ratio - 1), abs=1e-6)
    ramp = ran(runs[("netlist", RAMP)].result())
    assert ramp["settle_us"] == pytest.approx(max(ramp[f"settle_{line}_us"] for line in RAMP_LINES), **same)


def nfet_oxide_thickness():
    """toxe of nfet_01v8 in metres, from the kit's model file."""
    text = (kit_dir() / "libs.tech/combined/continuous/models_fet.spice").read_text()
    body = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", text, re.M | re.S)
    assert body, "no subcircuit for nfet_01v8 in the kit's models"
    values = {float(value) for value in re.findall(r"\btoxe\s*=\s*([-+0-9.eE]+)", body.group(0), re.I)}
    assert len(values) == 1, values
    return values.pop()


def test_supply_current_against_its_branches(runs):
    kit = ran(runs["kit"].result())
    divider_ua = VDD / (DIVIDER_RESISTORS * kit["divider_kohm"] * 1e3) * 1e6
    hand_ua = sum(BRANCHES_UA.values()) + divider_ua
    assert ran(runs[("netlist", BIAS)].result())["bias_idd_ua"] == pytest.approx(hand_ua, rel=0.1)


@pytest.mark.parametrize("line", LINES)
def test_line_capacitance_against_its_fingers(runs, line):
    finger_f = ran(runs["kit"].result())[f"finger_{line}_ff"] * 1e-15
    hand_pf = finger_f * DECAP_FINGERS[line] * 1e12
    assert ran(runs[("netlist", BIAS)].result())[f"c_{line}_pf"] == pytest.approx(hand_pf, rel=0.05)

    # per area against the oxide alone, within a factor that a doubling cannot meet
    oxide = 3.9 * 8.854e-12 / nfet_oxide_thickness()
    assert 0.7 < finger_f / DECAP_AREA_M2 / oxide < 1.4
