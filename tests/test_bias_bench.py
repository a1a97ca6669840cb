import concurrent.futures
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from benchrun import ROOT, SIZES, assert_void, run_bench
from klomp import devices
from klomp.cells.ipg_bias import decoupling_fingers, mim_plates_um
from klomp.kit import kit_dir, mim_constants

BIAS = "benches/bias.sp"
RAMP = "benches/bias_ramp.sp"
STANDIN = ROOT / "tests/cases/bias_standin.sp"
CELL_STANDIN = ROOT / "tests/cases/bias_cell_standin.sp"
UNIT_STANDIN = ROOT / "tests/cases/unit_standin.sp"
VDD = 1.8
UNIT_UA = 220.0

LINES = ("vbp_big", "vbp_small", "vbn_big", "vbn_small")
LOOPS = ("n", "p")
FEEDS = ("master", "pz", "pm", "nz", "vstarve")
CASCODES = ("master", "pz", "pm")
HEADROOMS = [f"feed_{feed}_mv" for feed in FEEDS] + [f"cascode_{cascode}_mv" for cascode in CASCODES]
TAILS = [f"{loop}_loop_input_mv" for loop in LOOPS]
CAPS = dict(zip(LINES, ("cpb", "cps", "cnb", "cns")))
BIAS_FIGURES = (
    [f"{line}_v" for line in LINES] + ["vstarve_v", "vbp_unit_v", "vbn_unit_v"]
    + [f"{line}_mv" for line in LINES] + ["p_line_mv", "n_line_mv"]
    + [f"i_{line}_ua" for line in LINES] + ["p_line_err_pct", "n_line_err_pct", "pn_line_pct"]
    + HEADROOMS + ["feed_margin_mv", "ibias_headroom_mv"]
    + ["px_err_mv", "ny_err_mv", "pz_err_mv", "nz_err_mv", "bias_idd_ua"]
    + [f"{loop}_loop_{figure}" for loop in LOOPS for figure in ("fu_mhz", "pm_deg", "input_mv")]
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

# each line's pair of MIM plates, (w, l) in um
PLATES_UM = {line: mim_plates_um()[line.upper()] for line in LINES}

# branch currents of the bias cell in uA
BRANCHES_UA = {"reference": 20, "pmos master": 20, "pmos diode": 160, "nmos diode": 160,
               "starving": 20, "n loop tail": 10, "p loop tail": 10}

# Bars of the bias figures. The signoff rows on a figure replace its bar here,
# one bar a row, and the line voltages, nz and pz have no row of their own.
DEFAULT_BARS = {
    "p_line_mv": ("max", 10.0), "n_line_mv": ("max", 10.0), "pz_err_mv": ("max", 10.0), "nz_err_mv": ("max", 10.0),
    "p_line_err_pct": ("max", 5.0), "n_line_err_pct": ("max", 5.0), "pn_line_pct": ("max", 4.0),
    "feed_margin_mv": ("min", 50.0), "px_err_mv": ("max", 20.0), "ny_err_mv": ("max", 20.0),
    "bias_idd_ua": ("max", 450.0), "n_loop_pm_deg": ("min", 60.0), "p_loop_pm_deg": ("min", 60.0),
    "n_loop_input_mv": ("min", 50.0), "p_loop_input_mv": ("min", 50.0),
    "c_vbp_big_pf": ("min", 12.0), "c_vbp_small_pf": ("min", 5.2), "c_vbn_big_pf": ("min", 16.8),
    "c_vbn_small_pf": ("min", 7.2), "settle_us": ("max", 5.0),
}

# just past or just inside a bar, as a share of it
EDGE = 0.02


def signoff_bars():
    """{figure: [(kind, bar), ...]} of every bias figure with a bar."""
    decks, rows = {}, []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        config = tomllib.loads(path.read_text())
        decks |= {entry.get("name"): entry.get("deck") for entry in config.get("bench", [])}
        rows += config.get("spec", [])
    found = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if decks.get(bench) in (BIAS, RAMP) and figure in BIAS_FIGURES + RAMP_FIGURES:
            found.setdefault(figure, set()).update((kind, float(row[kind])) for kind in ("max", "min") if kind in row)
    names = DEFAULT_BARS.keys() | found.keys()
    return {name: sorted(found.get(name) or {DEFAULT_BARS[name]}) for name in names}


BARS = signoff_bars()


def strictness(bar):
    kind, limit = bar
    return -limit if kind == "max" else limit


def tightest(figure):
    return max(BARS[figure], key=strictness)


def loosest(figure):
    return min(BARS[figure], key=strictness)


def past(bar, value):
    kind, limit = bar
    return value > limit if kind == "max" else value < limit


def at_bar(bar, beyond):
    """A value EDGE past the bar, or EDGE inside it."""
    kind, limit = bar
    return limit * (1 + EDGE if (kind == "max") == beyond else 1 - EDGE)


def simulate(bench, includes, folder, params="", overrides=""):
    folder.mkdir(parents=True, exist_ok=True)
    # signoff runs ngspice in HSPICE mode, which the start-up file in the run's folder sets here
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    return run_bench(bench, includes, folder, params=params, overrides=overrides)


def ran(result):
    figures, run = result
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return figures


# stand-in levels: servo gates, lines, mirror gates and drains, loops and supply,
# with the bench's own parameters at their defaults
BASE = {
    "vdd": VDD, "vbp0": 0.8, "vbn0": 0.9, "gain_p": 10.0, "gain_n": 10.0, "sense": 1,
    "vbp_big": 0.8, "vbp_small": 0.8, "vbn_big": 0.9, "vbn_small": 0.9, "vstarve": 0.75,
    "r": 1e3, "cpb": 12e-12, "cps": 5e-12, "cnb": 18e-12, "cns": 8e-12, "cst": 1e-12,
    "ibias": 1.1, "nmg": 0.9, "nc0": 0.45, "ncf": 0.47, "ncp": 0.43, "vsgp": 1.05, "tailn": 0.37, "tailp": 0.39,
    "n_gm": 1e-3, "n_offset": 2e-3, "n_cint": 8e-12, "n_rleak": 1e7, "nz0": 1.8, "n_cp2": 4.6e-12,
    "p_gm": 1e-3, "p_offset": 3e-3, "p_cint": 8e-12, "p_rleak": 1e7, "pz0": 1.8, "p_cp2": 3e-12,
    "px_step": 0.205, "ny_step": 0.197, "cell_px_step": 0.2, "cell_ny_step": 0.2, "idd": 300e-6,
    "ibias_scale": 1.0, "vref_lift": 0.0,
}
BENCH_PARAMS = ("ibias_scale", "vref_lift")


def standin_params(levels):
    return ".param " + " ".join(f"standin_{name}={value:.12g}" for name, value in levels.items()
                                if name not in BENCH_PARAMS)


def bench_overrides(levels):
    changed = [name for name in BENCH_PARAMS if levels[name] != BASE[name]]
    return ".param " + " ".join(f"{name}={levels[name]:.12g}" for name in changed) if changed else ""


def vref(levels):
    return 0.4 * levels["vdd"] + levels["vref_lift"]


def loop_gain(levels, loop):
    return levels[f"{loop}_gm"] * levels[f"{loop}_rleak"]


def held(levels, loop):
    """nz or pz. The integrator's leak leaves it above its offset by (nz0 - nz) / gain, and likewise for pz."""
    gain = loop_gain(levels, loop)
    return (vref(levels) + levels[f"{loop}_offset"] + levels[f"{loop}z0"] / gain) / (1 + 1 / gain)


def offset_for(levels, loop, node):
    """The offset at which a loop holds its node at the given level."""
    gain = loop_gain(levels, loop)
    return node * (1 + 1 / gain) - vref(levels) - levels[f"{loop}z0"] / gain


def loop_by_hand(levels, loop):
    """Unity-gain frequency (Hz) and phase margin of one of the stand-in's loops."""
    gain = loop_gain(levels, loop)
    first, second = levels[f"{loop}_rleak"] * levels[f"{loop}_cint"], 1e3 * levels[f"{loop}_cp2"]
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


# The servo amplifier needs a 1e4th of its gate at its input, so OUT sits that
# far over its level and 1 nA a volt of gate flows in the 100 kohm besides the
# forced current.
SERVO_S = 1 / (1e4 * 100e3)


def unit_gates(levels):
    """Servo gates of the P and N cells, where a stand-in cell carries 11 times IBIAS and the servo's own share."""
    unit, forced = levels["sense"] * UNIT_UA * 1e-6, levels["ibias_scale"] * UNIT_UA * 1e-6
    gain_p, gain_n = levels["gain_p"], levels["gain_n"]
    gate_p = (unit * (1 + gain_p * levels["vbp0"]) - forced) / (unit * gain_p + SERVO_S)
    gate_n = (forced - unit * (1 - gain_n * levels["vbn0"])) / (unit * gain_n + SERVO_S)
    return gate_p, gate_n


def drawn_capacitance():
    return {name: float(value) for name, value in re.findall(r"(\w+_drawn_pf)=(\S+)", SIZES.read_text())}


def expected(levels):
    """Every figure of both benches on the stand-ins but the headrooms, worked out from the stand-ins' settings."""
    scale, level = levels["ibias_scale"], vref(levels)
    figures = {"vstarve_v": levels["vstarve"]}
    figures["vbp_unit_v"], figures["vbn_unit_v"] = unit_gates(levels)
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
        worst = max(abs(current / (UNIT_UA * scale) - 1) for current in currents)
        figures[f"{side}_line_err_pct"] = 1000 if min(currents) <= 0 else 100 * worst
    current_p, current_n = figures["i_vbp_big_ua"], figures["i_vbn_big_ua"]
    figures["pn_line_pct"] = 1000 if min(current_p, current_n) <= 0 else 100 * abs(current_p / current_n - 1)
    figures["ibias_headroom_mv"] = (levels["vdd"] - scale * levels["ibias"]) * 1e3

    # held nodes on VREF, diode drains against the cells' with OUT at VREF
    nz, pz = held(levels, "n"), held(levels, "p")
    figures["nz_err_mv"] = abs(nz - level) * 1e3
    figures["pz_err_mv"] = abs(pz - level) * 1e3
    figures["ny_err_mv"] = abs(nz - levels["ny_step"] - (level - levels["cell_ny_step"])) * 1e3
    figures["px_err_mv"] = abs(pz + levels["px_step"] - (level + levels["cell_px_step"])) * 1e3
    figures["bias_idd_ua"] = levels["idd"] * 1e6 + 20 * scale
    for loop in LOOPS:
        unity, margin = loop_by_hand(levels, loop)
        figures[f"{loop}_loop_fu_mhz"], figures[f"{loop}_loop_pm_deg"] = unity / 1e6, margin
    figures |= drawn_capacitance()

    capacitance = {line: levels[CAPS[line]] for line in LINES} | {"vstarve": levels["cst"]}
    for line in RAMP_LINES:
        figures[f"settle_{line}_us"] = settle_by_hand(levels[line], levels["r"] * capacitance[line])
    figures["settle_us"] = max(figures[f"settle_{line}_us"] for line in RAMP_LINES)
    return figures


def replica_biases(levels):
    """{figure: (Vds, gate, source)} of every feed, cascode and tail replica of the bench, by hand."""
    vdd, pm = levels["vdd"], levels["vdd"] - levels["vsgp"]
    ibias = levels["ibias"] * levels["ibias_scale"]
    nmg, nc0, ncf, ncp = (levels[node] for node in ("nmg", "nc0", "ncf", "ncp"))
    return {
        "feed_master_mv": (nc0, nmg, 0),
        "feed_pz_mv": (ncf, nmg, 0),
        "feed_pm_mv": (ncp, nmg, 0),
        "cascode_master_mv": (nmg - nc0, ibias, nc0),
        "cascode_pz_mv": (held(levels, "p") - ncf, ibias, ncf),
        "cascode_pm_mv": (pm - ncp, ibias, ncp),
        "feed_nz_mv": (vdd - held(levels, "n"), pm, vdd),
        "feed_vstarve_mv": (vdd - levels["vstarve"], pm, vdd),
        "n_loop_input_mv": (levels["tailn"], nmg, 0),
        "p_loop_input_mv": (levels["tailp"], nmg, 0),
    }


# device and size parameters of each replica
REPLICAS = {
    "feed_master_mv": ("nfet", "feedn"), "feed_pz_mv": ("nfet", "feedn"), "feed_pm_mv": ("nfet", "feedn"),
    "cascode_master_mv": ("nfet", "cascn"), "cascode_pz_mv": ("nfet", "cascn"), "cascode_pm_mv": ("nfet", "cascn"),
    "feed_nz_mv": ("pfet", "feedp"), "feed_vstarve_mv": ("pfet", "feedp"),
    "n_loop_input_mv": ("nfet", "feedn"), "p_loop_input_mv": ("nfet", "feedn"),
}


def vdsat_deck(sets):
    """A deck of its own that gives vdsat of every replica at each set of levels, as vdsat_<set>_<replica>."""
    devices, control = [], []
    for index, levels in enumerate(sets):
        for number, (name, (vds, gate, source)) in enumerate(replica_biases(levels).items()):
            kind, size = REPLICAS[name]
            drain, body = (source + vds, 0) if kind == "nfet" else (source - vds, levels["vdd"])
            tag = f"{index}_{number}"
            devices += [f"V{terminal}{tag} {terminal}{tag} 0 {value:.12g}"
                        for terminal, value in zip("dgsb", (drain, gate, source, body))]
            model = f"sky130_fd_pr__{kind}_01v8"
            devices.append(f"XM{tag} d{tag} g{tag} s{tag} b{tag} {model} w={{{size}_w}} l={{{size}_l}} nf=1")
            control += [f"let vdsat_{tag} = abs(@m.xm{tag}.m{model}[vdsat])", f"print vdsat_{tag}"]
    title = "* vdsat of the bias bench's replicas at the stand-ins' levels"
    return "\n".join([title, *devices, ".control", "op", *control, ".endc", ".end"]) + "\n"


def vdsat_run(sets, folder):
    """{set: {figure: vdsat}} of named sets of levels."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vdsat.sp").write_text(vdsat_deck(list(sets.values())))
    figures = ran(simulate(folder / "vdsat.sp", [], folder))
    return {name: {replica: figures[f"vdsat_{index}_{number}"] for number, replica in enumerate(replica_biases(levels))}
            for index, (name, levels) in enumerate(sets.items())}


def headroom_by_hand(levels, vdsat):
    """Every replica's headroom in mV, from the replicas' own vdsat."""
    hand = {name: (vds - vdsat[name]) * 1e3 for name, (vds, _, _) in replica_biases(levels).items()}
    hand["feed_margin_mv"] = min(hand[name] for name in HEADROOMS)
    return hand


def solve(function, target, low, high):
    """x in [low, high] where an increasing function reaches target."""
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return low


def lines_case(worse, beyond, bars, scale=1.0, lift=0.0):
    """The big or the small line the worse of each pair, at the tightest or the loosest current bar.
    P lines sit high and N lines low."""
    levels = BASE | {"ibias_scale": scale, "vref_lift": lift}
    for side, sign in (("p", 1), ("n", -1)):
        mv_bar, err_bar = tightest(f"{side}_line_mv"), bars(f"{side}_line_err_pct")
        # a gain that takes the current error across its bar together with the voltage
        levels[f"gain_{side}"] = 10 * scale * err_bar[1] / mv_bar[1]
        unit = unit_gates(levels)[0 if side == "p" else 1]
        big, small = f"vb{side}_big", f"vb{side}_small"
        worst, other = (big, small) if worse == "big" else (small, big)
        levels[worst] = unit + sign * at_bar(mv_bar, beyond) / 1e3
        levels[other] = unit - sign * mv_bar[1] / 2e3
    return levels


def pn_case(high, beyond, bars):
    """P against N current of the big lines at a pn bar, the named path the higher."""
    levels = dict(BASE)
    ratio = at_bar(bars("pn_line_pct"), beyond) / 100
    if high == "p":
        levels["vbp_big"] = levels["vbp0"] - ratio / levels["gain_p"]
    else:
        levels["vbn_big"] = levels["vbn0"] + (1 / (1 - ratio) - 1) / levels["gain_n"]
    return levels


def levels_case(beyond):
    """Diode levels, supply current, line capacitance and settling at their bars, the N loop
    on the named side of its bar and the P loop on the other."""
    levels = dict(BASE)
    level = vref(levels)
    for loop in LOOPS:
        node = level + at_bar(tightest(f"{loop}z_err_mv"), beyond) / 1e3
        levels[f"{loop}_offset"] = offset_for(levels, loop, node)
    nz, pz = held(levels, "n"), held(levels, "p")
    levels["ny_step"] = nz - level + levels["cell_ny_step"] - at_bar(tightest("ny_err_mv"), beyond) / 1e3
    levels["px_step"] = level + levels["cell_px_step"] + at_bar(tightest("px_err_mv"), beyond) / 1e3 - pz
    for loop, side in (("n", beyond), ("p", not beyond)):
        target = at_bar(tightest(f"{loop}_loop_pm_deg"), side)
        name = f"{loop}_cp2"
        levels[name] = solve(lambda cp2: -loop_by_hand(levels | {name: cp2}, loop)[1], -target, 1e-15, 1e-9)
    levels["idd"] = (at_bar(tightest("bias_idd_ua"), beyond) - 20) * 1e-6
    for line, cap in CAPS.items():
        levels[cap] = at_bar(tightest(f"c_{line}_pf"), beyond) * 1e-12
    target = at_bar(tightest("settle_us"), beyond)
    levels["r"] = solve(lambda r: expected(levels | {"r": r})["settle_us"], target, 1e3, 1e6)
    return levels


def caps_case(beyond):
    """Every line's capacitance at the loosest of its bars, the first sizing's rows."""
    levels = dict(BASE)
    for line, cap in CAPS.items():
        levels[cap] = at_bar(loosest(f"c_{line}_pf"), beyond) * 1e-12
    return levels


LINE_CASES = {
    "big_past_loose": lines_case("big", True, loosest),
    "small_inside_loose": lines_case("small", False, loosest),
    "small_past_tight": lines_case("small", True, tightest),
    "big_inside_tight": lines_case("big", False, tightest),
    "scaled_big_past": lines_case("big", True, tightest, scale=1.1, lift=0.05),
    "scaled_small_inside": lines_case("small", False, tightest, scale=0.9, lift=0.05),
}
CASES = LINE_CASES | {
    "pn_p_past_loose": pn_case("p", True, loosest),
    "pn_n_inside_loose": pn_case("n", False, loosest),
    "pn_n_past_tight": pn_case("n", True, tightest),
    "pn_p_inside_tight": pn_case("p", False, tightest),
    "levels_past": levels_case(True),
    "levels_inside": levels_case(False),
    "caps_past_loose": caps_case(True),
    "caps_inside_loose": caps_case(False),
    "wrong_sense": BASE | {"sense": -1},
}
SCALED_CASES = [name for name, levels in CASES.items() if levels["ibias_scale"] != 1]

# the start-up bench sees the lines and their settling alone
RAMP_CASES = ("big_past_loose", "levels_past", "levels_inside")
RUNS = [(BIAS, case) for case in CASES] + [(RAMP, case) for case in RAMP_CASES]

# headroom picked by each feed case, and whether it lies past the bar
FEED_PICKS = {
    "feed_master_mv": False, "feed_pz_mv": True, "feed_pm_mv": False, "cascode_master_mv": True,
    "cascode_pz_mv": False, "cascode_pm_mv": True, "feed_nz_mv": False, "feed_vstarve_mv": True,
}
FEED_CASES = {f"least_{pick.removesuffix('_mv')}": pick for pick in FEED_PICKS}
FEED_RUNS = [(BIAS, case) for case in FEED_CASES]

# The feed cases place each drain from vdsat at BASE's levels. A drain can be
# a gate as well (nmg for the master's cascode, pm for the PMOS master's), so
# the tails are placed from vdsat at each case's own first levels.

# how each pick's drain is set for a given Vds
DRAINS = {
    "feed_master_mv": lambda levels, vds: {"nc0": vds},
    "feed_pz_mv": lambda levels, vds: {"ncf": vds},
    "feed_pm_mv": lambda levels, vds: {"ncp": vds},
    "cascode_master_mv": lambda levels, vds: {"nmg": levels["nc0"] + vds},
    "cascode_pz_mv": lambda levels, vds: {"p_offset": offset_for(levels, "p", levels["ncf"] + vds)},
    "cascode_pm_mv": lambda levels, vds: {"vsgp": levels["vdd"] - levels["ncp"] - vds},
    "feed_nz_mv": lambda levels, vds: {"n_offset": offset_for(levels, "n", levels["vdd"] - vds)},
    "feed_vstarve_mv": lambda levels, vds: {"vstarve": levels["vdd"] - vds},
}

# figures that hang on the kit's vdsat, which the feed cases take across their bars
KIT_FIGURES = set(HEADROOMS) | set(TAILS) | {"feed_margin_mv"}

# how close a bench figure must come to the hand figure
TOLERANCE = {f"{loop}_loop_fu_mhz": dict(rel=2e-3) for loop in LOOPS}
TOLERANCE |= {f"{loop}_loop_pm_deg": dict(abs=0.05) for loop in LOOPS}
TOLERANCE |= {name: dict(rel=1e-2, abs=5e-3) for name in RAMP_FIGURES}


def feed_case(pick, vdsat, tail_vdsat):
    """One headroom at the feed bar, both tails across their bars from it, the rest well clear."""
    beyond = FEED_PICKS[pick]
    margin = at_bar(tightest("feed_margin_mv"), beyond) / 1e3
    levels = BASE | DRAINS[pick](BASE, vdsat[pick] + margin)
    for loop, name in zip(LOOPS, TAILS):
        levels[f"tail{loop}"] = tail_vdsat[name] + at_bar(tightest(name), not beyond) / 1e3
    return levels


def first_levels(runs):
    base = runs[("vdsat", "cases")].result()["base"]
    return {case: feed_case(pick, base, base) for case, pick in FEED_CASES.items()}


def feed_levels(runs):
    base = runs[("vdsat", "cases")].result()["base"]
    first = runs[("vdsat", "first")].result()
    return {case: feed_case(pick, base, first[case]) for case, pick in FEED_CASES.items()}


def case_levels(runs, case):
    return CASES[case] if case in CASES else feed_levels(runs)[case]


def case_vdsat(runs, case):
    return runs[("vdsat", "cases" if case in CASES else "feeds")].result()[case]


KIT_DECK = """* one decoupling finger and both MIM plates of each line at the line's bias
.param vsup={vdd}
PLATE_SIZES
Vdd vdd 0 {vsup}
Vpb pb 0 dc VBP_BIG ac 1
Vps ps 0 dc VBP_SMALL ac 1
Vnb nb 0 dc VBN_BIG ac 1
Vns ns 0 dc VBN_SMALL ac 1
XCpb pb vdd pb 0 sky130_fd_pr__nfet_01v8 w=DECAP_W l=DECAP_L nf=1
XCps ps vdd ps 0 sky130_fd_pr__nfet_01v8 w=DECAP_W l=DECAP_L nf=1
XCnb 0 nb 0 0 sky130_fd_pr__nfet_01v8 w=DECAP_W l=DECAP_L nf=1
XCns 0 ns 0 0 sky130_fd_pr__nfet_01v8 w=DECAP_W l=DECAP_L nf=1

* the plates on sources of their own, to the supply each line has in the cell
Vmpb mpb 0 dc VBP_BIG ac 1
Vmps mps 0 dc VBP_SMALL ac 1
Vmnb mnb 0 dc VBN_BIG ac 1
Vmns mns 0 dc VBN_SMALL ac 1
XMpb1 mpb vdd sky130_fd_pr__cap_mim_m3_1 w={pb_w} l={pb_l}
XMpb2 vdd mpb sky130_fd_pr__cap_mim_m3_2 w={pb_w} l={pb_l}
XMps1 mps vdd sky130_fd_pr__cap_mim_m3_1 w={ps_w} l={ps_l}
XMps2 vdd mps sky130_fd_pr__cap_mim_m3_2 w={ps_w} l={ps_l}
XMnb1 mnb 0 sky130_fd_pr__cap_mim_m3_1 w={nb_w} l={nb_l}
XMnb2 0 mnb sky130_fd_pr__cap_mim_m3_2 w={nb_w} l={nb_l}
XMns1 mns 0 sky130_fd_pr__cap_mim_m3_1 w={ns_w} l={ns_l}
XMns2 0 mns sky130_fd_pr__cap_mim_m3_2 w={ns_w} l={ns_l}

.control
ac lin 1 LINE_HZ LINE_HZ
let finger_vbp_big_ff = imag(-i(vpb)) / (2 * pi * LINE_HZ) * 1e15
let finger_vbp_small_ff = imag(-i(vps)) / (2 * pi * LINE_HZ) * 1e15
let finger_vbn_big_ff = imag(-i(vnb)) / (2 * pi * LINE_HZ) * 1e15
let finger_vbn_small_ff = imag(-i(vns)) / (2 * pi * LINE_HZ) * 1e15
let plates_vbp_big_ff = imag(-i(vmpb)) / (2 * pi * LINE_HZ) * 1e15
let plates_vbp_small_ff = imag(-i(vmps)) / (2 * pi * LINE_HZ) * 1e15
let plates_vbn_big_ff = imag(-i(vmnb)) / (2 * pi * LINE_HZ) * 1e15
let plates_vbn_small_ff = imag(-i(vmns)) / (2 * pi * LINE_HZ) * 1e15
print finger_vbp_big_ff finger_vbp_small_ff finger_vbn_big_ff finger_vbn_small_ff
print plates_vbp_big_ff plates_vbp_small_ff plates_vbn_big_ff plates_vbn_small_ff
.endc
.end
"""


def kit_run(netlist_bias, folder):
    """The kit deck at the line voltages of the bias bench on the netlist."""
    lines = ran(netlist_bias.result())
    deck = KIT_DECK.replace("DECAP_W", f"{devices.DECAP.w:g}").replace("DECAP_L", f"{devices.DECAP.l:g}")
    deck = deck.replace("LINE_HZ", f"{LINE_HZ:g}")
    sizes = [f"{CAPS[line][1:]}_w={width:g} {CAPS[line][1:]}_l={length:g}"
             for line, (width, length) in PLATES_UM.items()]
    deck = deck.replace("PLATE_SIZES", ".param " + " ".join(sizes))
    for line in LINES:
        deck = deck.replace(line.upper(), f"{lines[f'{line}_v']:.6f}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit.sp").write_text(deck)
    return simulate(folder / "kit.sp", [], folder)


@pytest.fixture(scope="module")
def runs(ipg_cell_netlist, ipg_bias_netlist, tmp_path_factory):
    """{key: future of (figures, run)} of every bench run in this file, and of the replicas' vdsat, all on one pool."""
    folder = tmp_path_factory.mktemp("bias")
    cells = [CELL_STANDIN, STANDIN]
    garbled = folder / "garbled.sp"
    garbled.write_text(STANDIN.read_text().replace("Bidd VDD VSS I =", "Bidd VDD VSS"))
    garbled_cell = folder / "garbled_cell.sp"
    garbled_cell.write_text(CELL_STANDIN.read_text().replace("Bp VDD OUT I =", "Bp VDD OUT"))
    unit_cells = "\n.param standin_ip=200u standin_in=200u"

    # the netlists early, as the kit deck waits on one
    jobs = {("netlist", BIAS): (BIAS, [ipg_cell_netlist, ipg_bias_netlist], "", ""),
            ("netlist", RAMP): (RAMP, [ipg_bias_netlist], "", "")}
    standins = {(bench, name): (cells, CASES[name]) for bench, name in RUNS}
    standins[(BIAS, "servo_open")] = ([UNIT_STANDIN, STANDIN], BASE)
    for loop in LOOPS:
        standins[(BIAS, f"no_{loop}_loop")] = (cells, BASE | {f"{loop}_gm": 1e-11})
    standins[(RAMP, "unsettled")] = (cells, BASE | {"r": 1e6})
    standins[(RAMP, "dead_line")] = (cells, BASE | {"vstarve": 0})
    standins[(BIAS, "no_unit_cell")] = ([STANDIN], BASE)
    standins[(BIAS, "garbled_cell")] = ([garbled_cell, STANDIN], BASE)
    for bench in (BIAS, RAMP):
        standins[(bench, "no_bias_cell")] = ([CELL_STANDIN], BASE)
        standins[(bench, "garbled")] = ([CELL_STANDIN, garbled], BASE)
    for (bench, name), (includes, levels) in standins.items():
        params = standin_params(levels) + unit_cells * (UNIT_STANDIN in includes)
        jobs[(bench, name)] = (bench, includes, params, bench_overrides(levels))

    def run_in(key):
        return folder / "_".join(Path(part).stem for part in key)

    def feed_run(key):
        return simulate(BIAS, cells, run_in(key), standin_params(case_levels(futures, key[1])))

    def vdsat_job(stage, sets):
        return vdsat_run(sets(), folder / f"vdsat_{stage}")

    # The runs that wait on another are queued last, so that a worker reaches
    # them only once what they wait on has started.
    with concurrent.futures.ThreadPoolExecutor(min(6, os.cpu_count() or 1)) as pool:
        futures = {("vdsat", "cases"): pool.submit(vdsat_job, "cases", lambda: CASES | {"base": BASE})}
        futures |= {key: pool.submit(simulate, bench, includes, run_in(key), params, overrides)
                    for key, (bench, includes, params, overrides) in jobs.items()}
        futures[("vdsat", "first")] = pool.submit(vdsat_job, "first", lambda: first_levels(futures))
        futures[("vdsat", "feeds")] = pool.submit(vdsat_job, "feeds", lambda: feed_levels(futures))
        futures |= {key: pool.submit(feed_run, key) for key in FEED_RUNS}
        futures["kit"] = pool.submit(kit_run, futures[("netlist", BIAS)], folder / "kit")
        yield futures


@pytest.mark.parametrize("bench, case", RUNS + FEED_RUNS)
def test_standin_figures_by_hand(runs, bench, case):
    figures = ran(runs[(bench, case)].result())
    levels = case_levels(runs, case)
    hand = expected(levels)
    names = RAMP_FIGURES
    if bench == BIAS:
        hand |= headroom_by_hand(levels, case_vdsat(runs, case))
        names = BIAS_FIGURES
    for name in names:
        tolerance = TOLERANCE.get(name, dict(rel=1e-4, abs=2e-3))
        assert figures[name] == pytest.approx(hand[name], **tolerance), name
        for bar in BARS.get(name, []):
            assert past(bar, figures[name]) == past(bar, hand[name]), (name, bar)

    # the tails stay out of feed_margin_mv, though BASE puts them under every headroom
    if bench == BIAS:
        assert figures["feed_margin_mv"] == min(figures[name] for name in HEADROOMS)


def test_cases_cross_every_bar_both_ways():
    found = set()
    for levels in CASES.values():
        hand = expected(levels)
        for name, bars in BARS.items():
            for bar in bars:
                if name in hand and abs(hand[name] - bar[1]) <= 1.5 * EDGE * bar[1]:
                    found.add((name, bar, past(bar, hand[name])))
    wanted = {(name, bar, beyond) for name in BARS if name not in KIT_FIGURES
              for bar in {tightest(name), loosest(name)} for beyond in (True, False)}
    assert wanted <= found, sorted(wanted - found)


# the pair's worse line gives the figure, whichever of the two it is
@pytest.mark.parametrize("case", LINE_CASES)
def test_worse_line_of_each_pair(runs, case):
    figures = ran(runs[(BIAS, case)].result())
    worse = case.removeprefix("scaled_").split("_")[0]
    unit_ua = UNIT_UA * CASES[case]["ibias_scale"]
    for side in ("p", "n"):
        line = f"vb{side}_{worse}"
        assert figures[f"{side}_line_mv"] == pytest.approx(abs(figures[f"{line}_mv"]), abs=1e-6)
        error = 100 * abs(figures[f"i_{line}_ua"] / unit_ua - 1)
        assert figures[f"{side}_line_err_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("case", SCALED_CASES)
def test_lines_are_judged_against_the_scaled_unit(runs, case):
    figures = ran(runs[(BIAS, case)].result())
    levels = CASES[case]
    beyond = "_past" in case
    for side in ("p", "n"):
        bar = tightest(f"{side}_line_err_pct")
        assert figures[f"{side}_line_err_pct"] == pytest.approx(at_bar(bar, beyond), abs=1e-3)
        assert past(bar, figures[f"{side}_line_err_pct"]) == beyond
        # against 220 uA every line would be some 10% out
        for line in (f"vb{side}_big", f"vb{side}_small"):
            assert abs(figures[f"i_{line}_ua"] / UNIT_UA - 1) > 0.05
    unit_p, unit_n = unit_gates(levels)
    assert figures["vbp_unit_v"] == pytest.approx(unit_p, abs=1e-6)
    assert figures["vbn_unit_v"] == pytest.approx(unit_n, abs=1e-6)
    headroom_mv = (VDD - levels["ibias_scale"] * levels["ibias"]) * 1e3
    assert figures["ibias_headroom_mv"] == pytest.approx(headroom_mv, abs=1e-6)


@pytest.mark.parametrize("case", SCALED_CASES)
def test_levels_follow_vref(runs, case):
    figures = ran(runs[(BIAS, case)].result())
    levels = CASES[case]
    hand = expected(levels)
    for name in ("nz_err_mv", "pz_err_mv", "ny_err_mv", "px_err_mv"):
        assert figures[name] == pytest.approx(hand[name], abs=2e-3), name

    # nz sits on the lifted VREF, so the NMOS diode's feed loses the lift
    vdsat = case_vdsat(runs, case)
    lifted = headroom_by_hand(levels, vdsat)["feed_nz_mv"]
    unlifted = headroom_by_hand(levels | {"vref_lift": 0.0}, vdsat)["feed_nz_mv"]
    assert figures["feed_nz_mv"] == pytest.approx(lifted, abs=2e-3)
    assert unlifted - figures["feed_nz_mv"] == pytest.approx(levels["vref_lift"] * 1e3, rel=1e-3)


@pytest.mark.parametrize("case, worse", [("levels_past", "n"), ("levels_inside", "p")])
def test_each_loop_against_its_own_bar(runs, case, worse):
    figures = ran(runs[(BIAS, case)].result())
    levels = CASES[case]
    for loop in LOOPS:
        unity, margin = loop_by_hand(levels, loop)
        assert figures[f"{loop}_loop_fu_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
        assert figures[f"{loop}_loop_pm_deg"] == pytest.approx(margin, abs=0.05)
        bar = tightest(f"{loop}_loop_pm_deg")
        assert past(bar, figures[f"{loop}_loop_pm_deg"]) == (loop == worse)
    better = "p" if worse == "n" else "n"
    assert figures[f"{worse}_loop_pm_deg"] < figures[f"{better}_loop_pm_deg"]


@pytest.mark.parametrize("case, pick", FEED_CASES.items())
def test_least_of_the_eight_headrooms(runs, case, pick):
    figures = ran(runs[(BIAS, case)].result())
    beyond = FEED_PICKS[pick]
    margins = {name: figures[name] for name in HEADROOMS}
    assert figures["feed_margin_mv"] == min(margins.values()) == margins[pick]
    assert figures["feed_margin_mv"] == pytest.approx(at_bar(tightest("feed_margin_mv"), beyond), abs=0.3)
    assert past(tightest("feed_margin_mv"), figures["feed_margin_mv"]) == beyond

    # the tails sit under every headroom not picked, and under the pick where the pick is inside its bar
    tails = [figures[name] for name in TAILS]
    assert max(tails) < min(margin for name, margin in margins.items() if name != pick)
    assert (max(tails) < figures["feed_margin_mv"]) != beyond


@pytest.mark.parametrize("case, pick", FEED_CASES.items())
def test_loop_inputs_are_the_tails_headroom(runs, case, pick):
    figures = ran(runs[(BIAS, case)].result())
    beyond = not FEED_PICKS[pick]
    for name in TAILS:
        assert figures[name] == pytest.approx(at_bar(tightest(name), beyond), abs=0.3), name
        assert past(tightest(name), figures[name]) == beyond, name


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
    (BIAS, "no_n_loop", "bias: a measure failed"),
    (BIAS, "no_p_loop", "bias: a measure failed"),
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
    (BIAS, "garbled_cell", "mal formed B source instance"),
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
    for side in ("p", "n"):
        pair = [line for line in LINES if line.startswith(f"vb{side}")]
        worst_mv = max(abs(figures[f"{line}_mv"]) for line in pair)
        assert figures[f"{side}_line_mv"] == pytest.approx(worst_mv, **same)
        worst = max(abs(figures[f"i_{line}_ua"] / UNIT_UA - 1) for line in pair)
        assert figures[f"{side}_line_err_pct"] == pytest.approx(100 * worst, abs=1e-6)
    assert figures["feed_margin_mv"] == pytest.approx(min(figures[name] for name in HEADROOMS), **same)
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
    hand_ua = sum(BRANCHES_UA.values())
    assert ran(runs[("netlist", BIAS)].result())["bias_idd_ua"] == pytest.approx(hand_ua, rel=0.1)


@pytest.mark.parametrize("line", LINES)
def test_line_capacitance_against_its_fingers_and_plates(runs, line):
    kit = ran(runs["kit"].result())
    finger_f = kit[f"finger_{line}_ff"] * 1e-15
    plates_f = kit[f"plates_{line}_ff"] * 1e-15
    hand_pf = (finger_f * DECAP_FINGERS[line] + plates_f) * 1e12
    assert ran(runs[("netlist", BIAS)].result())[f"c_{line}_pf"] == pytest.approx(hand_pf, rel=0.05)

    # per area against the oxide alone, within a factor that a doubling cannot meet
    oxide = 3.9 * 8.854e-12 / nfet_oxide_thickness()
    assert 0.7 < finger_f / DECAP_AREA_M2 / oxide < 1.4

    # both plates against the kit's MIM constant, which a missing plate cannot meet
    width, length = PLATES_UM[line]
    area_ff, _ = mim_constants()
    assert 0.7 < plates_f * 1e15 / (2 * area_ff * width * length) < 1.4


OVERRIDE_DECK = """* a deck with a default of its own
.param scale=1
V1 a 0 {scale}
R1 a 0 1k
.control
op
let level = v(a)
print level
.endc
.end
"""


@pytest.mark.parametrize("overrides, params, level", [("", "", 1.0), (".param scale=2", "", 2.0),
                                                      ("", ".param scale=2", 1.0)])
def test_overrides_beat_the_deck_default_and_params_do_not(tmp_path, overrides, params, level):
    deck = tmp_path / "deck.sp"
    deck.write_text(OVERRIDE_DECK)
    figures, run = run_bench(deck, [], tmp_path, params=params, overrides=overrides)
    assert run.returncode == 0, run.stdout[-1000:]
    assert figures["level"] == pytest.approx(level)


def test_overrides_need_a_deck_that_ends_with_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(OVERRIDE_DECK.replace(".end\n", "").replace(".endc", ".endc\n"))
    with pytest.raises(ValueError, match="does not end with .end"):
        run_bench(deck, [], tmp_path, overrides=".param scale=2")


@pytest.mark.parametrize("process, temp, vdd, overrides", [
    ("ss", -40, 1.62, ".param ibias_scale=1.1 vref_lift=0.05"),
    ("ff", -40, 1.98, ""),
    ("sf", -40, 1.62, ".param ibias_scale=0.9"),
])
def test_operating_point_needs_no_stepping(ipg_cell_netlist, ipg_bias_netlist, tmp_path, process, temp, vdd, overrides):
    # the slow and cold corners stepped gmin in every analysis with the node sets before
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    figures, run = run_bench(BIAS, [ipg_cell_netlist, ipg_bias_netlist], folder, corner=process, vdd=vdd,
                             params=f".temp {temp}", overrides=overrides)
    assert run.returncode == 0, run.stdout[-2000:]
    assert "gmin stepping" not in run.stdout + run.stderr
    assert "source stepping" not in run.stdout + run.stderr
    assert "Nodeset on non-existent node" not in run.stdout + run.stderr
    assert figures
