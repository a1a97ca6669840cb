"""Capacitance of one decoupling finger of ipg_bias at each gate line's own level, over the PVT grid."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from itertools import product
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from klomp.cells import ipg_bias  # noqa: E402
from klomp.devices import DECAP, PROCESS_CORNERS  # noqa: E402
from klomp.kit import mim_constants, oxide_capacitance, spice_lib  # noqa: E402

TEMPERATURES = (-40, 27, 85)
SUPPLIES = (1.62, 1.8, 1.98)
GRID = tuple(product(PROCESS_CORNERS, TEMPERATURES, SUPPLIES))

CI_CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold_low": ("ss", -40, 1.62),
    "ss_hot_low": ("ss", 85, 1.62),
    "ff_cold_high": ("ff", -40, 1.98),
    "sf_cold_low": ("sf", -40, 1.62),
    "fs_hot_low": ("fs", 85, 1.62),
    "ff_hot_high": ("ff", 85, 1.98),
}

# previous table, at the bias bench's line levels of commit 01dfb15: VBP (V), fF, VBN (V), fF
PREVIOUS = {
    "tt": (0.7643, 535.3, 0.9234, 454.6),
    "ss_cold_low": (0.4130, 565.9, 0.9613, 460.5),
    "ss_hot_low": (0.6210, 536.3, 0.9546, 451.8),
    "ff_cold_high": (0.9018, 535.9, 0.9009, 459.3),
    "sf_cold_low": (0.3775, 568.2, 0.8842, 458.6),
    "fs_hot_low": (0.7554, 495.6, 0.9635, 451.9),
}

# line, kind of finger, cells, capacitance row (pF)
LINES = (
    ("VBP_BIG", "vbp", 14, 12.0),
    ("VBP_SMALL", "vbp", 6, 5.2),
    ("VBN_BIG", "vbn", 14, 16.8),
    ("VBN_SMALL", "vbn", 6, 7.2),
)

# Worst kick of the extracted cell over the PVT grid (fC), VBP at ss, 85 C, 1.98 V and
# VBN at fs, 85 C, 1.98 V. The CI corners alone give 4.53 and 6.20 fC.
KICK_FC = {"vbp": 5.05, "vbn": 6.44}
RIPPLE_MV = 5.0
MARGIN = 1.05

UNIT_CURRENT = 220e-6
STEP = 1e-3
WORKERS = 3

# least fingers of the grid in README.md, which --mim-only sizes with
LEAST_FF = {"vbp_ff": 447.2, "vbn_ff": 448.4}

# The MIM share is sized at cap_low, which the kit loads only in its ll and hl
# sections. ngspice runs the plate at ll and tt against the kit's constants of
# each, so a section that loaded another parameter file would fail the check.
MIM_SECTIONS = {"ll": "low", "tt": "nom"}
MIM_DEVICES = ("cap_mim_m3_1", "cap_mim_m3_2")


def ngspice(deck, work, name):
    path = Path(work) / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return run.stdout


def header(point, cell, title):
    # At the default reltol of 1e-3 the first steps of a gate sweep settle
    # about 1 uA off, which fails the monotonic check, so every run uses 1e-5.
    process, temp, vdd = point
    return (f"* {title}\n.lib {spice_lib()} {process}\n.temp {temp}\n.include {cell}\n"
            f".option reltol=1e-5\nvdd vdd 0 {vdd}\n")


def crossing(gate, current, falling, where):
    """Gate voltage at which a current that changes monotonically with the gate passes 220 uA."""
    if not np.all(np.isfinite(current)):
        raise RuntimeError(f"{where}: the swept current is not finite everywhere")
    slope = np.diff(current) * (-1 if falling else 1)
    if np.any(slope < -1e-9):
        worst = int(np.argmin(slope))
        raise RuntimeError(f"{where}: current is not monotonic near {gate[worst]:.3f} V")
    above = current >= UNIT_CURRENT
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise RuntimeError(f"{where}: current runs from {current[0] * 1e6:.1f} to {current[-1] * 1e6:.1f} uA "
                           f"and crosses 220 uA {len(changes)} times")
    index = int(changes[0]) + 1
    low, high = current[index - 1], current[index]
    return gate[index - 1] + (UNIT_CURRENT - low) / (high - low) * (gate[index] - gate[index - 1])


def line_levels(point, cell, work):
    """VBP and VBN at which the unit cell's PMOS path carries, and its NMOS path sinks, 220 uA at 0.4 VDD."""
    vdd = point[2]
    deck = header(point, cell, "unit cell gate sweep") + (
        f"vg g 0 0\nvop op 0 {0.4 * vdd:.6f}\nvon on 0 {0.4 * vdd:.6f}\n"
        "xp vdd 0 op g 0 0 0 ipg_cell\n"
        "xn vdd 0 on vdd g vdd vdd ipg_cell\n"
        f".control\ndc vg 0 {vdd} {STEP}\nlet ip = i(vop)\nlet in = -i(von)\n"
        "wrdata sweep.txt ip in\nquit\n.endc\n.end\n")
    ngspice(deck, work, "sweep")
    return sweep_levels(Path(work) / "sweep.txt", point)


def sweep_levels(data, point):
    """VBP and VBN at 220 uA from the wrdata file of the gate sweep."""
    vdd = point[2]
    if not data.is_file():
        raise RuntimeError(f"{label(point)}: the gate sweep wrote no data")

    # wrdata repeats the sweep column before every vector
    table = np.loadtxt(data, ndmin=2)
    points = round(vdd / STEP) + 1
    if table.shape != (points, 4):
        raise RuntimeError(f"{label(point)}: the gate sweep returned a table of {table.shape[0]} by "
                           f"{table.shape[1]}, not {points} by 4")
    gate, pmos, nmos = table[:, 0], table[:, 1], table[:, 3]
    return (crossing(gate, pmos, True, f"{label(point)} PMOS path"),
            crossing(gate, nmos, False, f"{label(point)} NMOS path"))


def finger_ff(point, cell, work, vbp, vbn, check=True):
    """Finger capacitance at 100 MHz in fF, gate on VDD over a VBP channel and gate on VBN over VSS.

    The unit cell runs beside the fingers at the same levels, and with check
    set its currents must come back at 220 uA.
    """
    vdd = point[2]
    size = f"w={DECAP.w:g} l={DECAP.l:g} nf=1"
    deck = header(point, cell, "one decoupling finger at its line's level") + (
        f"vp p 0 {vbp:.6f} ac 1\nvn n 0 {vbn:.6f} ac 1\n"
        f"xfp p vdd p 0 sky130_fd_pr__{DECAP.device} {size}\n"
        f"xfn 0 n 0 0 sky130_fd_pr__{DECAP.device} {size}\n"
        f"vgp gp 0 {vbp:.6f}\nvgn gn 0 {vbn:.6f}\n"
        f"vop op 0 {0.4 * vdd:.6f}\nvon on 0 {0.4 * vdd:.6f}\n"
        "xp vdd 0 op gp 0 0 0 ipg_cell\n"
        "xn vdd 0 on vdd gn vdd vdd ipg_cell\n"
        ".control\nop\nlet ip_ua = i(vop) * 1e6\nlet in_ua = -i(von) * 1e6\nprint ip_ua in_ua\n"
        "ac lin 1 100meg 100meg\n"
        "let c_vbp_ff = imag(-i(vp)) / (2 * pi * 1e8) * 1e15\n"
        "let c_vbn_ff = imag(-i(vn)) / (2 * pi * 1e8) * 1e15\n"
        "print c_vbp_ff c_vbn_ff\nquit\n.endc\n.end\n")
    return finger_values(ngspice(deck, work, "finger"), point, check)


def printed_values(output, names, where):
    """{name: value} of the lines 'name = number' that a run printed, every one of names exactly once."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in names:
            continue
        if words[0] in values:
            raise RuntimeError(f"{where}: the run printed {words[0]} more than once")
        try:
            values[words[0]] = float(words[2])
        except ValueError:
            raise RuntimeError(f"{where}: the run printed '{line.strip()}'") from None
        if not math.isfinite(values[words[0]]):
            raise RuntimeError(f"{where}: the run printed '{line.strip()}'")
    if len(values) != len(names):
        raise RuntimeError(f"{where}: the run printed {sorted(values)} only:\n{output[-1500:]}")
    return values


def finger_values(output, point, check=True):
    """Finger capacitances (fF) of one finger run, whose unit cell must carry 220 uA when check is set."""
    values = printed_values(output, ("ip_ua", "in_ua", "c_vbp_ff", "c_vbn_ff"), label(point))
    for name in ("ip_ua", "in_ua"):
        if check and abs(values[name] / (UNIT_CURRENT * 1e6) - 1) > 1e-4:
            raise RuntimeError(f"{label(point)}: the unit cell carries {values[name]:.2f} uA ({name}) "
                               f"at the levels found, not 220 uA")
    return values["c_vbp_ff"], values["c_vbn_ff"]


def label(point):
    process, temp, vdd = point
    return f"{process} {temp} C {vdd:g} V"


def simulate(point, cell):
    with tempfile.TemporaryDirectory(prefix="klomp-decap-") as work:
        vbp, vbn = line_levels(point, cell, work)
        vbp_ff, vbn_ff = finger_ff(point, cell, work, vbp, vbn)
    return {"vbp": vbp, "vbp_ff": vbp_ff, "vbn": vbn, "vbn_ff": vbn_ff}


def previous_levels(name, cell):
    """Finger capacitance at a CI corner's previous line levels, to compare with the previous table."""
    vbp, _, vbn, _ = PREVIOUS[name]
    with tempfile.TemporaryDirectory(prefix="klomp-decap-") as work:
        return finger_ff(CI_CORNERS[name], cell, work, vbp, vbn, check=False)


def least_points(results):
    """Grid point of the least finger capacitance, for each kind of finger."""
    for point, result in results.items():
        for kind in ("vbp_ff", "vbn_ff"):
            if not math.isfinite(result[kind]):
                raise RuntimeError(f"{label(point)}: a finger of {result[kind]} fF ({kind})")
    return {kind: min(results, key=lambda point: results[point][kind]) for kind in ("vbp_ff", "vbn_ff")}


def finger_count(cells, row_pf, kick_fc, least_ff):
    """Capacitance a line needs (pF) and the fingers that give it with the margin at the least finger."""
    if not least_ff > 0:
        raise ValueError(f"a finger capacitance of {least_ff} fF")
    needed_pf = max(row_pf, cells * kick_fc / RIPPLE_MV)
    return needed_pf, math.ceil(MARGIN * needed_pf * 1e3 / least_ff)


def plate_blocks(line, rows=None):
    """(net, fingers) of every MOS block under a line's plates, in the order ipg_bias draws them."""
    found = [blocks for row in (rows or ipg_bias.PLATED_ROWS) for name, _, blocks in row if name == line]
    if len(found) != 1:
        raise RuntimeError(f"ipg_bias draws {len(found)} plate pairs for {line}, not one")
    under = [(net, fingers) for net, _, fingers in found[0]]
    own = [net for net, _ in under].count(line)
    if own != 1:
        raise RuntimeError(f"the plates of {line} lie over {own} blocks of its own, not one")
    return under


def plate_at(drawn, drawn_fingers, fingers):
    """Plate (w, l) in um with the line's own block at fingers, the other blocks under it as drawn."""
    if fingers < 1:
        raise ValueError(f"a block of {fingers} fingers")
    width, length = drawn
    return width + (fingers - drawn_fingers) * ipg_bias.DECAP_PITCH, length


def mim_ff(plate, density):
    """Capacitance of one MIM plate (fF) as the kit models it, C = ca (w + dw) (l + dw)."""
    (width, length), (area, edge) = plate, density
    if not (width > 0 and length > 0 and area > 0 and math.isfinite(width * length * area * edge)):
        raise ValueError(f"a plate of {width} x {length} um at {area} fF/um2 and dw {edge} um")
    return area * (width + edge) * (length + edge)


def total_ff(fingers, least_ff, density, plate):
    """n x least finger + 2 x C_mim(plate(n)) in fF."""
    return fingers * least_ff + 2 * mim_ff(plate(fingers), density)


def fingers_with_mim(needed_pf, least_ff, density, plate):
    """Least fingers n whose total is at or over the margin on the need."""
    if not least_ff > 0:
        raise ValueError(f"a finger capacitance of {least_ff} fF")
    if not (needed_pf > 0 and math.isfinite(needed_pf)):
        raise ValueError(f"a need of {needed_pf} pF")
    fingers = 1
    while total_ff(fingers, least_ff, density, plate) < MARGIN * needed_pf * 1e3:
        fingers += 1
    return fingers


def mim_rows(least_ff, density):
    """Each line with its plate and fingers as drawn, and the least fingers the rule gives at the density."""
    plates, drawn = ipg_bias.mim_plates_um(), ipg_bias.decoupling_fingers()
    rows = []
    for line, kind, cells, row_pf in LINES:
        finger = least_ff[f"{kind}_ff"]
        needed_pf, _ = finger_count(cells, row_pf, KICK_FC[kind], finger)
        under = plate_blocks(line)
        fingers = drawn[line]
        if dict(under)[line] != fingers:
            raise RuntimeError(f"{line} has {fingers} fingers, but {dict(under)[line]} under its plates")
        plate = partial(plate_at, plates[line], fingers)
        mos_pf, mim_pf = fingers * finger / 1e3, 2 * mim_ff(plates[line], density) / 1e3
        rows.append({
            "line": line, "need": needed_pf, "fingers": fingers, "under": under, "plate": plates[line],
            "mos": mos_pf, "mim": mim_pf, "total": mos_pf + mim_pf,
            "fewer": total_ff(fingers - 1, finger, density, plate) / 1e3 if fingers > 1 else 0.0,
            "least": fingers_with_mim(needed_pf, finger, density, plate),
        })
    return rows


def drawn_misses(rows):
    """A line for every line drawn with other than the least fingers the rule gives."""
    return [f"{row['line']} is drawn with {row['fingers']} fingers, but the rule gives {row['least']}"
            for row in rows if row["fingers"] != row["least"]]


def mim_simulated_ff(section, plate, work):
    """Both MIM devices of one plate at a section of the library, C from the AC current at 100 MHz (fF)."""
    width, length = plate
    deck = f"* MIM plate at section {section}\n.lib {spice_lib()} {section}\n"
    for device in MIM_DEVICES:
        deck += f"v{device} {device} 0 0 ac 1\nx{device} {device} 0 sky130_fd_pr__{device} w={width!r} l={length!r}\n"
    deck += ".control\nac lin 1 100meg 100meg\n"
    for device in MIM_DEVICES:
        deck += f"let {device}_ff = imag(-i(v{device})) / (2 * pi * 1e8) * 1e15\nprint {device}_ff\n"
    deck += "quit\n.endc\n.end\n"
    output = ngspice(deck, work, f"mim_{section}")
    values = printed_values(output, [f"{device}_ff" for device in MIM_DEVICES], f"MIM at {section}")
    return [values[f"{device}_ff"] for device in MIM_DEVICES]


def plot(results, least, path):
    try:
        import matplotlib
    except ImportError:
        print("matplotlib is not installed, so no plot")
        return
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = list(product(TEMPERATURES, SUPPLIES))
    figure, axes = plt.subplots(2, 1, figsize=(8, 5.6), constrained_layout=True)
    titles = {"vbp_ff": "gate on VDD, channel on VBP (fF)", "vbn_ff": "gate on VBN, channel on VSS (fF)"}
    for axis, kind in zip(axes, ("vbp_ff", "vbn_ff")):
        grid = np.array([[results[(process, temp, vdd)][kind] for temp, vdd in columns]
                         for process in PROCESS_CORNERS])
        image = axis.imshow(grid, cmap="viridis", aspect="auto")
        for row, column in np.ndindex(grid.shape):
            axis.text(column, row, f"{grid[row, column]:.0f}", ha="center", va="center", fontsize=7,
                      color="white" if grid[row, column] < grid.mean() else "black")
        process, temp, vdd = least[kind]
        row, column = PROCESS_CORNERS.index(process), columns.index((temp, vdd))
        axis.add_patch(plt.Rectangle((column - 0.5, row - 0.5), 1, 1, fill=False, edgecolor="red", linewidth=2))
        axis.set_xticks(range(len(columns)), [f"{temp} C\n{vdd:g} V" for temp, vdd in columns], fontsize=7)
        axis.set_yticks(range(len(PROCESS_CORNERS)), PROCESS_CORNERS)
        axis.set_title(f"finger {titles[kind]}, least boxed", fontsize=9)
        figure.colorbar(image, ax=axis)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plot written to {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def grid(workers):
    """Run the PVT grid, print its tables and the MOS-only finger counts, and give the least fingers."""
    # schematic unit cell
    with tempfile.TemporaryDirectory(prefix="klomp-decap-cell-") as folder:
        subprocess.run([str(ROOT / "xschem/netlist.sh"), str(ROOT / "xschem/ipg_cell.sch"), folder],
                       check=True)
        cell = Path(folder) / "ipg_cell.spice"
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = dict(zip(GRID, pool.map(lambda point: simulate(point, cell), GRID)))
            rerun = dict(zip(PREVIOUS, pool.map(lambda name: previous_levels(name, cell), PREVIOUS)))

    # grid table
    oxide_ff = oxide_capacitance(DECAP.device) * DECAP.w * DECAP.l
    print(f"{'process':8} {'temp':>5} {'VDD':>5} {'VBP (V)':>8} {'fF':>7} {'VBN (V)':>8} {'fF':>7}")
    for point, result in results.items():
        process, temp, vdd = point
        print(f"{process:8} {temp:5d} {vdd:5.2f} {result['vbp']:8.4f} {result['vbp_ff']:7.1f} "
              f"{result['vbn']:8.4f} {result['vbn_ff']:7.1f}")
    least = least_points(results)
    print(f"least, gate on VDD: {results[least['vbp_ff']]['vbp_ff']:.1f} fF at {label(least['vbp_ff'])}")
    print(f"least, gate on the line: {results[least['vbn_ff']]['vbn_ff']:.1f} fF at {label(least['vbn_ff'])}")
    for kind in ("vbp_ff", "vbn_ff"):
        ratios = [result[kind] / oxide_ff for result in results.values()]
        print(f"{kind} over the oxide capacitance ({oxide_ff:.1f} fF): {min(ratios):.3f} to {max(ratios):.3f}")

    # CI corners against the previous table, and rerun at its levels
    print()
    print(f"{'corner':14} {'VBP (V)':>8} {'fF':>7} {'was V':>7} {'was fF':>7} {'rerun':>7} "
          f"{'VBN (V)':>8} {'fF':>7} {'was V':>7} {'was fF':>7} {'rerun':>7}")
    for name, point in CI_CORNERS.items():
        result = results[point]
        if name in PREVIOUS:
            old, again = PREVIOUS[name], rerun[name]
            was = (f"{old[0]:7.4f} {old[1]:7.1f} {again[0]:7.1f}", f"{old[2]:7.4f} {old[3]:7.1f} {again[1]:7.1f}")
        else:
            was = (f"{'-':>7} {'-':>7} {'-':>7}",) * 2
        print(f"{name:14} {result['vbp']:8.4f} {result['vbp_ff']:7.1f} {was[0]} "
              f"{result['vbn']:8.4f} {result['vbn_ff']:7.1f} {was[1]}")

    # MOS-only finger counts
    print()
    print(f"{'line':10} {'cells':>5} {'row pF':>7} {'kick fC':>7} {'need pF':>8} {'least fF':>8} "
          f"{'fingers':>7} {'gives pF':>8}  (MOS only)")
    for line, kind, cells, row_pf in LINES:
        least_ff = results[least[f"{kind}_ff"]][f"{kind}_ff"]
        needed_pf, fingers = finger_count(cells, row_pf, KICK_FC[kind], least_ff)
        print(f"{line:10} {cells:5d} {row_pf:7.1f} {KICK_FC[kind]:7.2f} {needed_pf:8.3f} {least_ff:8.1f} "
              f"{fingers:7d} {fingers * least_ff / 1e3:8.2f}")

    print()
    plot(results, least, Path(__file__).resolve().parent / "cv_grid.png")
    found = {kind: round(results[point][kind], 1) for kind, point in least.items()}
    if found != LEAST_FF:
        print(f"the grid's least fingers {found} differ from LEAST_FF {LEAST_FF}, which --mim-only uses")
    return found


def mim_share(least_ff):
    """Print the MIM constants and the lines as drawn, check the drawn fingers, and check the MIM in ngspice."""
    constants = {corner: mim_constants(corner=corner) for corner in ("low", "nom")}
    for corner, (area, edge) in constants.items():
        print(f"MIM cap_{corner}: {area:.4f} fF/um2, dw {edge:.4f} um")
    low = constants["low"]

    # lines as drawn, at cap_low and the least finger
    print()
    print(f"{'line':10} {'need pF':>8} {'1.05x pF':>8} {'fingers':>7} {'blocks under the plate':28} "
          f"{'plate um':>15} {'MOS pF':>7} {'MIM pF':>7} {'total pF':>8} {'margin %':>8} {'n-1 pF':>7}")
    rows = mim_rows(least_ff, low)
    for row in rows:
        under = " + ".join(f"{net} {fingers}" for net, fingers in row["under"])
        print(f"{row['line']:10} {row['need']:8.3f} {MARGIN * row['need']:8.3f} {row['fingers']:7d} {under:28} "
              f"{row['plate'][0]:6.2f} x {row['plate'][1]:6.2f} {row['mos']:7.2f} {row['mim']:7.2f} "
              f"{row['total']:8.2f} {(row['total'] / row['need'] - 1) * 100:8.2f} {row['fewer']:7.2f}")
    misses = drawn_misses(rows)
    if misses:
        raise RuntimeError("\n".join(misses))
    print("every line is drawn with the least fingers the rule gives")

    # drawn VBN_BIG plate in ngspice
    plate = ipg_bias.mim_plates_um()["VBN_BIG"]
    print()
    with tempfile.TemporaryDirectory(prefix="klomp-decap-mim-") as work:
        for section, corner in MIM_SECTIONS.items():
            expected = mim_ff(plate, constants[corner])
            for device, simulated in zip(MIM_DEVICES, mim_simulated_ff(section, plate, work)):
                print(f"{device} {plate[0]:.2f} x {plate[1]:.2f} um at {section}: ngspice {simulated:.2f} fF, "
                      f"cap_{corner} {expected:.2f} fF ({(simulated / expected - 1) * 100:+.4f}%)")
                if abs(simulated / expected - 1) > 0.01:
                    raise RuntimeError(f"{device} at {section}: ngspice and cap_{corner} differ by over 1%")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mim-only", action="store_true",
                        help="skip the grid and size the MIM share with LEAST_FF, the least fingers in README.md")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once on the grid")
    args = parser.parse_args()
    start = time.monotonic()

    least_ff = LEAST_FF if args.mim_only else grid(args.workers)
    print()
    mim_share(least_ff)
    print(f"run time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
