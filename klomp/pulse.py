"""Pulse plan of the impulse generator: lobe shape, group counts, slot width and sizes."""

import json
import math
from functools import lru_cache

import numpy as np
import sympy
from scipy.optimize import brentq

from . import devices, measure
from .files import replace_whole
from .kit import KlompError

ORDER = 5                 # Gaussian derivative
COUNT_TOLERANCE = 0.02    # count ratio against the planned ratio
MAX_COUNT = 64
TAU = 80e-12              # output time constant
BAND = (0.0, 960e6)       # both -10 dB edges inside
MIN_BANDWIDTH = 300e6
SLOT_STEP = 0.05e-9       # slot widths are planned on this grid
SPREAD = 0.09             # delay row's slot spread over the corners
TRIM = (0.82, 1.28)       # starving current over the VCTRL range, of nominal
STAGES = 5                # delay row, one slot a stage

FINGER_CURRENT = 20e-6
DIODE_FINGERS = 8
LINE_RESISTOR = 5e3
LINE_STEP = 5e-3          # largest gate-line move in a lobe
KICK = {"P": 4.0e-15, "N": 6.0e-15}   # charge a cell kicks onto its line at turn-on
DIVIDER = 50e3            # OUT bias divider, top and bottom in series
OUT_LEVEL = 0.4           # of VDD

t = sympy.Symbol("t", real=True)


# shape

@lru_cache(maxsize=None)
def shape(order=ORDER):
    """Derivative of exp(-t^2/2) of the given order, with its zeros and lobe peaks (sigma = 1)."""
    gauss = sympy.exp(-t**2 / 2)
    pulse = sympy.diff(gauss, t, order)
    slope = sympy.diff(gauss, t, order + 1)

    def real_zeros(expression):
        polynomial = sympy.Poly(sympy.simplify(expression / gauss), t)
        return tuple(sorted(float(root) for root in sympy.real_roots(polynomial)))

    zeros = real_zeros(pulse)
    peaks = real_zeros(slope)
    values = tuple(float(pulse.subs(t, peak)) for peak in peaks)
    return {"expression": pulse, "zeros": zeros, "peaks": peaks, "values": values}


def kept_lobes(order=ORDER):
    """The lobes left once both end lobes are dropped, as (peak position, signed peak value)."""
    lobes = list(zip(shape(order)["peaks"], shape(order)["values"]))
    if len(lobes) < 3:
        raise KlompError(f"a derivative of order {order} has too few lobes to drop the end ones")
    return lobes[1:-1]


def lobe_table(order=ORDER):
    """One row per kept lobe, in slot order; the planned ratio is the peak over the largest peak."""
    lobes = kept_lobes(order)
    largest = max(abs(value) for _, value in lobes)
    rows = []
    for slot, (peak, value) in enumerate(lobes):
        ratio = abs(value) / largest
        rows.append({
            "lobe": slot + 1,
            "slot": slot,
            "sign": 1 if value > 0 else -1,
            "planned_ratio": round(ratio, 6),
            "group": "big" if math.isclose(ratio, 1.0, rel_tol=1e-9) else "small",
            "side": "PMOS" if value > 0 else "NMOS",
            "peak_sigma": round(peak, 6),
        })
    if {row["group"] for row in rows} != {"big", "small"}:
        raise KlompError("the kept lobes do not fall into one big and one small group")
    return rows


def end_lobe_ratio(order=ORDER):
    values = shape(order)["values"]
    return abs(values[0]) / max(abs(value) for value in values)


# group counts

def group_counts(ratio, tolerance=COUNT_TOLERANCE, limit=MAX_COUNT):
    """Smallest even (small, big) pair whose small/big lies within tolerance of ratio."""
    if not 0 < ratio < 1:
        raise KlompError(f"a small-group ratio must lie between 0 and 1, not {ratio}")
    for big in range(2, limit + 1, 2):
        fits = [small for small in range(2, big, 2) if abs(small / big - ratio) <= tolerance * ratio]
        if fits:
            small = min(fits, key=lambda count: abs(count / big - ratio))
            return small, big
    raise KlompError(f"no even pair up to {limit} cells comes within {tolerance:.0%} of {ratio}")


# staircase spectrum

def staircase_power(freq, slot, levels, tau=TAU):
    """|S(f)|^2 of a staircase of equal slots through a first-order output pole."""
    freq = np.asarray(freq, dtype=float)
    centres = (np.arange(len(levels)) + 0.5) * slot
    phasors = np.exp(-2j * np.pi * np.multiply.outer(freq, centres))
    spectrum = slot * np.sinc(freq * slot) * (phasors @ np.asarray(levels, dtype=float))
    return np.abs(spectrum) ** 2 / (1 + (2 * np.pi * freq * tau) ** 2)


def staircase_band(slot, levels, tau=TAU):
    """Peak, -10 dB edges and sidelobe margin of the staircase spectrum (Hz, dB).

    The edges are those of the outermost points at or above the -10 dB level, as the band
    rows read a measured spectrum, each solved on the closed form; f_lo is 0 where the band
    reaches DC.
    """
    top = 8.0 / slot
    freq = np.linspace(top / 20000, top, 20000)
    power = staircase_power(freq, slot, levels, tau)
    index, low, high = measure.band_lines(power)
    if index == 0 or index == len(freq) - 1:
        raise KlompError("the staircase spectrum peaks at the end of the search range")
    if high == len(freq) - 1:
        raise KlompError("the staircase spectrum does not fall 10 dB under its peak in the search range")
    peak = float(freq[index])

    def below(f):
        return 10 * np.log10(staircase_power(f, slot, levels, tau) / power[index]) + 10

    f_lo = brentq(below, freq[low - 1], freq[low]) if low else 0.0
    f_hi = brentq(below, freq[high], freq[high + 1])
    return {"peak": peak, "f_lo": float(f_lo), "f_hi": float(f_hi), "bandwidth": float(f_hi - f_lo),
            "sidelobe_margin_db": measure.sidelobe_margin_db(power)}


def band_fits(band):
    return band["bandwidth"] >= MIN_BANDWIDTH and BAND[0] <= band["f_lo"] and band["f_hi"] <= BAND[1]


def slot_window(levels, tau=TAU, shortest=0.2e-9, longest=5e-9, points=97):
    """Shortest and longest slot for which the band fits.

    A sidelobe that rises over the -10 dB level moves the high edge in a jump, so the window
    is found on a grid of slots and each end is bisected on the band rows themselves.
    """
    def fits(slot):
        return band_fits(staircase_band(slot, levels, tau))

    grid = np.geomspace(shortest, longest, points)
    good = np.array([fits(slot) for slot in grid])
    if not good.any():
        raise KlompError("no slot width gives a band that fits")
    first, last = np.flatnonzero(good)[[0, -1]]
    if not good[first:last + 1].all():
        raise KlompError("the band fits over more than one range of slot widths")
    if first == 0 or last == len(grid) - 1:
        raise KlompError("the slot window reaches the end of the search range")
    return _flip(fits, grid[first - 1], grid[first]), _flip(fits, grid[last + 1], grid[last])


def _flip(fits, outside, inside, tolerance=1e-15):
    while abs(inside - outside) > tolerance:
        middle = (inside + outside) / 2
        if fits(middle):
            inside = middle
        else:
            outside = middle
    return inside


def slot_range(slot, spread=SPREAD, trim=TRIM):
    """Shortest and longest slot over the corners and the trim, for a nominal slot."""
    return slot * (1 - spread) / trim[1], slot * (1 + spread) / trim[0]


def choose_slot(window):
    """Nominal slot on the slot grid whose corner and trim range is centred in the window.

    The spread and the trim act as ratios, so the range is centred geometrically.
    """
    short, long = slot_range(1.0)
    centre = math.sqrt(window[0] * window[1] / (short * long))
    slot = round(centre / SLOT_STEP) * SLOT_STEP
    reach = slot_range(slot)
    if not (window[0] < reach[0] and reach[1] < window[1]):
        raise KlompError(f"slot {slot * 1e9:.3g} ns reaches {reach[0] * 1e9:.3f} to {reach[1] * 1e9:.3f} ns "
                         f"over the corners and the trim, outside the window "
                         f"{window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns")
    return centre, slot


def sidelobe_margins(slot, levels, tau=TAU):
    """Sidelobe margin under the -10 dB level at the nominal slot, the trim ends and the ends of the range."""
    slots = {
        "nominal": slot,
        "trim_short": slot / TRIM[1],
        "trim_long": slot / TRIM[0],
        "range_short": slot_range(slot)[0],
        "range_long": slot_range(slot)[1],
    }
    margins = {name: staircase_band(value, levels, tau)["sidelobe_margin_db"] for name, value in slots.items()}
    missing = [name for name, margin in margins.items() if margin is None]
    if missing:
        raise KlompError(f"the staircase spectrum has no sidelobe at the {', '.join(missing)} slot")
    return margins


def shape_index(slot, lobes):
    """Sigma that puts the kept lobe peaks on the slot centres, in the least-squares sense."""
    peaks = np.array([row["peak_sigma"] for row in lobes])
    centres = (np.arange(len(lobes)) - (len(lobes) - 1) / 2) * slot
    return float(peaks @ centres / (peaks @ peaks))


# sizes

def _size(size, fingers):
    return {"device": size.device, "w": size.w, "l": size.l, "nf": size.nf, "fingers": fingers}


def device_plan():
    from .cells import ipg_cell
    unit = ipg_cell.FINGERS
    return {
        "unit_source": _size(devices.IPG_SOURCE, unit),
        "unit_pswitch": _size(devices.IPG_PSWITCH, unit),
        "unit_nswitch": _size(devices.IPG_NSWITCH, unit),
        "unit_sink": _size(devices.IPG_SINK, unit),
        "diode_p": _size(devices.IPG_SOURCE, DIODE_FINGERS),
        "diode_n": _size(devices.IPG_SINK, DIODE_FINGERS),
        "feed_n": _size(devices.FEED_N, 1),
        "feed_p": _size(devices.FEED_P, 1),
    }


def decoupling(counts):
    """Capacitance each gate line needs to hold its group's turn-on kick to LINE_STEP."""
    return {f"VB{side}_{group.upper()}": counts[group] * KICK[side] / LINE_STEP
            for side in ("P", "N") for group in ("big", "small")}


# plan

def plan(order=ORDER):
    from .cells import ipg_cell
    lobes = lobe_table(order)
    small_ratio = min(row["planned_ratio"] for row in lobes)
    small, big = group_counts(small_ratio)
    counts = {"big": big, "small": small}
    levels = [row["sign"] * row["planned_ratio"] for row in lobes]

    window = slot_window(levels)
    centre, slot = choose_slot(window)
    reach = slot_range(slot)
    band = staircase_band(slot, levels)
    margins = sidelobe_margins(slot, levels)
    sigma = shape_index(slot, lobes)
    unit_current = ipg_cell.FINGERS * FINGER_CURRENT
    zeros = shape(order)["zeros"]

    return {
        "design": "ipg",
        "written_by": "klomp size ipg",
        "shape": {
            "derivative": order,
            "sigma_ns": round(sigma * 1e9, 4),
            "zeros_sigma": [round(zero, 4) for zero in zeros],
            "peaks_sigma": [round(peak, 4) for peak in shape(order)["peaks"]],
            "dropped_end_lobe_ratio": round(end_lobe_ratio(order), 4),
        },
        "lobes": lobes,
        "groups": counts,
        "slot_ns": round(slot * 1e9, 4),
        "slot_window_ns": [round(float(edge) * 1e9, 4) for edge in window],
        "slot_centre_ns": round(centre * 1e9, 4),
        "slot_range_ns": [round(end * 1e9, 4) for end in reach],
        "slot_spare_pct": [round(100 * float(reach[0] / window[0] - 1), 2),
                           round(100 * float(window[1] / reach[1] - 1), 2)],
        "slot_spread": SPREAD,
        "trim_current": list(TRIM),
        "tau_ps": TAU * 1e12,
        "band_mhz": {key: round(band[key] / 1e6, 2) for key in ("peak", "f_lo", "f_hi", "bandwidth")},
        "sidelobe_margin_db": {name: round(float(value), 3) for name, value in margins.items()},
        "unit_current_ua": round(unit_current * 1e6, 3),
        "finger_current_ua": FINGER_CURRENT * 1e6,
        "lobe_current_ma": {group: round(count * unit_current * 1e3, 4) for group, count in counts.items()},
        "devices": device_plan(),
        "bias": {
            "ibias_ua": FINGER_CURRENT * 1e6,
            "diode_current_ua": DIODE_FINGERS * FINGER_CURRENT * 1e6,
            "line_resistor_ohm": LINE_RESISTOR,
            "decoupling_min_pf": {line: round(value * 1e12, 3) for line, value in decoupling(counts).items()},
        },
        "output": {"divider_ohm": DIVIDER, "level_of_vdd": OUT_LEVEL},
        "delay_row": {"stages": STAGES, "stage_delay_ns": round(slot * 1e9, 4)},
    }


def write_plan(path, content=None):
    """Write the plan as JSON through a temporary file in the same folder, then rename it into place."""
    content = plan() if content is None else content
    replace_whole(path, json.dumps(content, indent=1) + "\n")
    return content
