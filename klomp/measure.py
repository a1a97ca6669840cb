"""Figures of the impulse generator's pulse bench, from its wrdata record."""

import json
import math
from collections import namedtuple

import numpy as np

from klomp.kit import KlompError

COLUMNS = ("time", "load", "trig", "pol", "idd", "vbp_big", "vbp_small", "vbn_big", "vbn_small")
GATE_LINES = ("vbp_big", "vbp_small", "vbn_big", "vbn_small")
PERIODS = 16
STEP = 10e-12
BEFORE = 5e-9
WINDOW = 20e-9
RING = 10e-9
POL_DELAY = 1e-9
PERIOD_TOLERANCE = 0.01
LOAD_OHMS = 50.0
LIMIT_DBM = -41.3
RESOLUTION_HZ = 1e6
EDGE_DB = 10.0
RISE_DB = 1.0
SIGNIFICANT = 0.1
ORDER = ("bw10_mhz", "f_lo_mhz", "f_hi_mhz", "sidelobe_margin_db", "vpp_mv", "ringing_db", "lobe_err_pct",
         "lobe_peak_err_pct", "bias_kick_mv", "idd_avg_ma", "psd_margin_db")

Plan = namedtuple("Plan", "slot ratios")
Lobe = namedtuple("Lobe", "sign first stop start")


class MeasureError(KlompError):
    """A fault in the record or the plan, never in the circuit."""


# inputs

def read_record(path):
    """{column: array} of a wrdata table with the bench's nine columns."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")
    header = numbered[0][1]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path}: header lacks {' '.join(missing)}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: header repeats a column name")
    rows = numbered[1:]
    if not rows:
        raise MeasureError(f"{path} has a header and no data")

    values = []
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(fields)}") from None
    table = np.array(values)
    bad = ~np.isfinite(table).all(axis=1)
    if bad.any():
        raise MeasureError(f"{path} line {rows[np.flatnonzero(bad)[0]][0]}: value not finite")

    record = {name: table[:, index] for index, name in enumerate(header)}
    back = np.flatnonzero(np.diff(record["time"]) < 0)
    if back.size:
        raise MeasureError(f"{path} line {rows[back[0] + 1][0]}: time decreases")
    return record


def read_plan(path):
    """Slot width in seconds and the signed planned ratios in slot order."""
    try:
        with open(path) as file:
            plan = json.load(file)
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read plan {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"plan {path} is not JSON: {error}") from None

    try:
        slot = float(plan["slot_ns"]) * 1e-9
        lobes = sorted(plan["lobes"], key=lambda lobe: int(lobe["slot"]))
        slots = {int(lobe["slot"]) for lobe in lobes}
        signs = [float(lobe["sign"]) for lobe in lobes]
        sizes = [float(lobe["planned_ratio"]) for lobe in lobes]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasureError(f"plan {path} lacks slot_ns or lobes with slot, sign, planned_ratio ({error!r})") from None

    if not (math.isfinite(slot) and slot > 0):
        raise MeasureError(f"plan {path}: slot_ns must be a positive number")
    if len(slots) != len(lobes):
        raise MeasureError(f"plan {path}: two lobes share a slot")
    if not lobes or any(sign not in (-1.0, 1.0) for sign in signs):
        raise MeasureError(f"plan {path}: every lobe needs sign -1 or 1")
    if any(not (math.isfinite(size) and size > 0) for size in sizes):
        raise MeasureError(f"plan {path}: every planned_ratio must be positive")
    ratios = [sign * size for sign, size in zip(signs, sizes)]
    if any(np.sign(a) == np.sign(b) for a, b in zip(ratios, ratios[1:])):
        raise MeasureError(f"plan {path}: neighbouring lobes must alternate in sign")
    return Plan(slot, np.array(ratios))


# TRIG and the analysed record

def trig_edges(t, v):
    """Times of TRIG's rising crossings of its mid level, interpolated."""
    if not np.max(v) > np.min(v):
        return np.array([])
    middle = (np.min(v) + np.max(v)) / 2
    index = np.flatnonzero((v[:-1] < middle) & (v[1:] >= middle))
    fraction = (middle - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def trig_period(edges):
    """Median spacing of the first PERIODS edges, every spacing up to the record's end within tolerance of it."""
    if len(edges) < PERIODS:
        raise MeasureError(f"{len(edges)} TRIG edges, need {PERIODS}")
    period = float(np.median(np.diff(edges[:PERIODS])))
    inside = edges[edges <= edges[0] + (PERIODS + 0.5) * period]
    spacing = np.diff(inside)
    worst = np.max(np.abs(spacing / period - 1))
    if worst > PERIOD_TOLERANCE:
        raise MeasureError(f"TRIG period not uniform: a spacing is {100 * worst:.2f}% off "
                           f"the median {period * 1e9:.4g} ns")
    return period


def uniform_grid(start, period, step=STEP, before=BEFORE, stop=None):
    """Grid start + n*step from before start to PERIODS periods after (or to stop), and the index of start."""
    count = int(round(PERIODS * period / step))
    if stop is not None:
        count = max(count, int(math.ceil((stop - start) / step)) + 1)
    lead = int(round(before / step))
    return start + np.arange(-lead, count) * step, lead


def resample(t, v, grid):
    return np.interp(grid, t, v)


# spectrum

def line_power(v, step=STEP, ohms=LOAD_OHMS):
    """Frequencies and one-sided power into the load of each rfft bin, DC dropped."""
    spectrum = np.fft.rfft(v)
    power = 2 * np.abs(spectrum / len(v)) ** 2 / ohms
    freq = np.fft.rfftfreq(len(v), step)
    return freq[1:], power[1:]


def envelope(power, period, bins=PERIODS):
    """Frequency of each PRF line k and the power of its cell, bins k*bins-bins/2 .. k*bins+bins/2-1."""
    # power starts at bin 1, so the first cell starts at index bins/2 - 1
    offset = bins - bins // 2 - 1
    lines = (len(power) - offset) // bins
    cells = power[offset:offset + lines * bins].reshape(lines, bins).sum(axis=1)
    return np.arange(1, lines + 1) / period, cells


def band_lines(power, drop_db=EDGE_DB):
    """Index of the peak and of the lowest and the highest line at or above drop_db under it; None without power."""
    power = np.asarray(power, dtype=float)
    peak = int(np.argmax(power))
    if not power[peak] > 0:
        return None
    over = np.flatnonzero(power >= power[peak] * 10 ** (-drop_db / 10))
    return peak, int(over[0]), int(over[-1])


def band_edges(freq, env, drop_db=EDGE_DB):
    """Lower and upper -drop_db edges, bounded by the outermost lines at or above that level; None without power.

    Each edge is interpolated in dB against the line outside it, and a band whose first
    line stands at or above the level reaches DC (0).
    """
    found = band_lines(env, drop_db)
    if found is None:
        return None
    peak, low, high = found
    if high == len(env) - 1:
        raise MeasureError(f"the envelope does not fall {drop_db:g} dB under its peak up to {freq[-1] / 1e9:.3g} GHz")
    level = _relative_db(env, peak)
    floor = -drop_db
    low_edge = 0.0 if low == 0 else _cross(freq[low - 1], level[low - 1], freq[low], level[low], floor)
    high_edge = _cross(freq[high], level[high], freq[high + 1], level[high + 1], floor)
    return low_edge, high_edge


def sidelobe_margin_db(power, drop_db=EDGE_DB, rise_db=RISE_DB):
    """Peak - drop_db over the largest line beyond the main lobe, in dB; None if the main lobe ends at the last line.

    Past its upper -drop_db crossing the main lobe ends at its lowest line before the skirt
    first rises more than rise_db over that low, so neither the skirt nor a small ripple on it
    counts as a sidelobe.
    """
    power = np.asarray(power, dtype=float)
    if power.ndim != 1 or not power.size or not np.isfinite(power).all() or (power < 0).any():
        raise MeasureError(f"line powers must be a row of finite values, none negative (shape {power.shape})")
    peak = int(np.argmax(power))
    if not power[peak] > 0:
        return None
    under = np.flatnonzero(power[peak + 1:] < power[peak] * 10 ** (-drop_db / 10))
    if not under.size:
        return None
    crossing = peak + 1 + under[0]

    # end of the main lobe
    skirt = power[crossing:]
    rising = np.flatnonzero(skirt > np.minimum.accumulate(skirt) * 10 ** (rise_db / 10))
    if not rising.size:
        return None
    end = crossing + int(np.argmin(skirt[:rising[0]]))

    largest = float(np.max(power[end + 1:]))
    return -drop_db - 10 * math.log10(largest / power[peak])


def _relative_db(power, peak):
    # empty cells are floored 300 dB down so no level is -inf
    return 10 * np.log10(np.maximum(power, power[peak] * 1e-30) / power[peak])


def _cross(f1, l1, f2, l2, level):
    return f1 + (level - l1) * (f2 - f1) / (l2 - l1)


def largest_window(freq, power, width=RESOLUTION_HZ):
    """Largest sum of power over any window [f, f + width) of the bins, along power's last axis."""
    # the small shave keeps a bin exactly one width away out of the window despite rounding
    stop = np.searchsorted(freq, freq + width * (1 - 1e-9), side="left")
    total = np.concatenate([np.zeros(np.shape(power)[:-1] + (1,)), np.cumsum(power, axis=-1)], axis=-1)
    return np.max(total[..., stop] - total[..., :-1], axis=-1)


def psd_margin_db(freq, power, limit_dbm=LIMIT_DBM, width=RESOLUTION_HZ):
    """Margin of the largest power in any window [f, f + width) under limit_dbm; None without power."""
    largest = float(largest_window(freq, power, width))
    if not largest > 0:
        return None
    return limit_dbm - 10 * np.log10(largest / 1e-3)


# lobes

def sign_runs(t, w):
    """(sign, first, stop, start_time, end_time) of each run of constant sign."""
    sign = np.sign(w)
    change = np.flatnonzero(np.diff(sign)) + 1
    firsts = np.concatenate(([0], change))
    stops = np.concatenate((change, [len(w)]))
    crossing = t[change - 1] + w[change - 1] / (w[change - 1] - w[change]) * (t[change] - t[change - 1])
    starts = np.concatenate(([t[0]], crossing))
    ends = np.concatenate((crossing, [t[-1]]))
    return [(int(sign[first]), int(first), int(stop), start, end)
            for first, stop, start, end in zip(firsts, stops, starts, ends)]


def merged_lobes(t, w, slot):
    """Lobes of w: significant runs, neighbours of one sign merged with what lies between."""
    largest = np.max(np.abs(w))
    lobes = []
    for sign, first, stop, start, end in sign_runs(t, w):
        if sign == 0 or end - start < slot / 4:
            continue
        if np.max(np.abs(w[first:stop])) < SIGNIFICANT * largest:
            continue
        if lobes and lobes[-1].sign == sign:
            lobes[-1] = lobes[-1]._replace(stop=stop)
        else:
            lobes.append(Lobe(sign, first, stop, start))
    return lobes


def find_lobes(t, w, signs, slot):
    """(start, end) of each lobe when the first lobes of w have the signs, else None.

    The pulse is its first len(signs) lobes and what follows is ringing, so a strong ring
    never reads as an extra lobe. Inner bounds are the zero crossings that open each
    following lobe's first significant run, and the pulse ends where its last lobe first
    falls through 10% of its peak after that peak.
    """
    lobes = merged_lobes(t, w, slot)[:len(signs)]
    if [lobe.sign for lobe in lobes] != [int(sign) for sign in signs]:
        return None

    first, last = lobes[0], lobes[-1]
    start = _rise(t, first.sign * w, first.first, first.stop)
    end = _fall(t, last.sign * w, last.first, last.stop)
    edges = [start] + [lobe.start for lobe in lobes[1:]] + [end]
    return list(zip(edges[:-1], edges[1:]))


def _rise(t, toward, first, stop):
    peak = first + int(np.argmax(toward[first:stop]))
    level = SIGNIFICANT * toward[peak]
    j = first + int(np.flatnonzero(toward[first:peak + 1] >= level)[0])
    if j == 0:
        return t[0]
    return _cross(t[j - 1], toward[j - 1], t[j], toward[j], level)


def _fall(t, toward, first, stop):
    # the first fall through 10% after the peak, so a later ring of the lobe's sign stays out of the lobe
    peak = first + int(np.argmax(toward[first:stop]))
    level = SIGNIFICANT * toward[peak]
    under = np.flatnonzero(toward[peak:] < level)
    if not under.size:
        return t[-1]
    j = peak + int(under[0])
    return _cross(t[j - 1], toward[j - 1], t[j], toward[j], level)


def lobe_levels(t, w, spans, signs):
    """Mean of w over the central half of each span, and its extremum towards the lobe's sign."""
    amplitudes, extrema = [], []
    for (start, end), sign in zip(spans, signs):
        quarter = (end - start) / 4
        middle = (t >= start + quarter) & (t <= end - quarter)
        inside = (t >= start) & (t <= end)
        if not middle.any():
            middle = inside = np.abs(t - (start + end) / 2) == np.min(np.abs(t - (start + end) / 2))
        amplitudes.append(float(np.mean(w[middle])))
        extrema.append(float(sign * np.max(sign * w[inside])))
    return np.array(amplitudes), np.array(extrema)


def lobe_error(levels, ratios):
    """Worst |level / (g ratio) - 1| in percent, g the least-squares common gain."""
    levels = np.asarray(levels, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    gain = np.sum(levels * ratios) / np.sum(ratios ** 2)
    return float(np.max(100 * np.abs(levels / (gain * ratios) - 1)))


# per pulse

def measure_pulse(grid, load, lines, edge, plan, inverted):
    """vpp, bias kick and, if its lobes are found, lobe errors and ringing of one pulse."""
    before = (grid >= edge - BEFORE) & (grid <= edge)
    window = (grid >= edge) & (grid <= edge + WINDOW)
    wide = (grid >= edge) & (grid <= edge + WINDOW + RING)

    result = {"vpp": float(np.ptp(load[window]))}
    result["kick"] = max(float(np.max(np.abs(line[window] - np.mean(line[before])))) for line in lines)

    t = grid[wide]
    w = load[wide] - np.mean(load[before])
    inside = t <= edge + WINDOW
    ratios = -plan.ratios if inverted else plan.ratios
    signs = np.sign(ratios)
    spans = find_lobes(t[inside], w[inside], signs, plan.slot)
    if spans is None:
        found = merged_lobes(t[inside], w[inside], plan.slot)
        result["lobes"] = f"({_signs(lobe.sign for lobe in found)}) where the plan has ({_signs(signs)})"
        return result

    amplitudes, extrema = lobe_levels(t, w, spans, signs)
    result["lobe_err"] = lobe_error(amplitudes, ratios)
    result["lobe_peak_err"] = lobe_error(extrema, ratios)

    end = spans[-1][1]
    ring = w[(t >= end) & (t <= end + RING)]
    with np.errstate(divide="ignore"):
        result["ringing"] = float(20 * np.log10(np.ptp(ring) / result["vpp"]))
    return result


def _tell(note, text):
    if note:
        note(text)


def _signs(signs):
    return " ".join("+" if sign > 0 else "-" for sign in signs)


def figures(record, plan, note=None):
    """Every figure the record allows, in print order.

    A figure that cannot be measured honestly is withheld with a note, so its row fails:
    the lobe figures and ringing unless every pulse has its lobes, the lobe figures also
    without a complete POL-high pulse, bias_kick_mv when a gate line never moves,
    idd_avg_ma unless the supply current is positive, and any figure that is not finite.
    Only a record that cannot be read raises.
    """
    t = record["time"]
    trig = record["trig"]
    edges = trig_edges(t, trig)
    period = trig_period(edges)
    first = edges[0]
    if t[0] > first - BEFORE:
        raise MeasureError(f"record starts {(first - t[0]) * 1e9:.4g} ns before the first TRIG edge, "
                           f"need {BEFORE * 1e9:g} ns")
    if t[-1] < first + PERIODS * period:
        raise MeasureError(f"record ends {(t[-1] - first) / period:.3f} periods after the first TRIG edge, "
                           f"need {PERIODS}")
    if (PERIODS - 1) * period + WINDOW + RING > PERIODS * period:
        raise MeasureError(f"TRIG period {period * 1e9:.4g} ns leaves no room for the pulse windows")
    if np.min(np.diff(edges)) < WINDOW + RING:
        raise MeasureError(f"two TRIG edges {np.min(np.diff(edges)) * 1e9:.4g} ns apart, "
                           f"a pulse needs {(WINDOW + RING) * 1e9:g} ns")
    # a TRIG source that runs on past the record leaves edges whose pulse is cut off
    cut = edges + WINDOW + RING > t[-1]
    if cut.any():
        _tell(note, f"{int(cut.sum())} TRIG edges from {edges[cut][0] * 1e9:.4g} ns on are left out, "
                    f"their pulses run past the record's end")
    edges = edges[~cut]

    # pulses after the 16 periods (a POL-high pulse) count in the pulse figures, not in the spectrum
    grid, lead = uniform_grid(first, period, stop=edges[-1] + WINDOW + RING)
    count = int(round(PERIODS * period / STEP))
    load = resample(t, record["load"], grid)
    lines = [resample(t, record[name], grid) for name in GATE_LINES]
    pol_high = np.interp(edges + POL_DELAY, t, record["pol"]) > (np.min(trig) + np.max(trig)) / 2
    out = {}

    # spectrum
    freq, power = line_power(load[lead:lead + count])
    line_freq, env = envelope(power, period)
    try:
        band = band_edges(line_freq, env)
    except MeasureError as error:
        band = None
        _tell(note, f"band figures withheld: {error}")
    else:
        if band is None:
            _tell(note, "band figures withheld: the load carries no power")
    if band is not None:
        low, high = band
        out["bw10_mhz"] = (high - low) / 1e6
        out["f_lo_mhz"] = low / 1e6
        out["f_hi_mhz"] = high / 1e6
    sidelobe = sidelobe_margin_db(env)
    if sidelobe is None:
        _tell(note, "sidelobe_margin_db withheld: no line beyond the main lobe")
    else:
        out["sidelobe_margin_db"] = sidelobe

    # pulses
    pulses = [measure_pulse(grid, load, lines, edge, plan, high) for edge, high in zip(edges, pol_high)]
    lacking = [(edge, pulse["lobes"]) for edge, pulse in zip(edges, pulses) if "lobes" in pulse]
    if lacking:
        edge, lobes = lacking[0]
        _tell(note, f"{len(lacking)} of {len(edges)} pulses lack their lobes, "
                    f"the first at {edge * 1e9:.4g} ns has lobes {lobes}")
    out["vpp_mv"] = 1e3 * min(pulse["vpp"] for pulse in pulses)
    if not lacking:
        out["ringing_db"] = max(pulse["ringing"] for pulse in pulses)
        if pol_high.any():
            out["lobe_err_pct"] = max(pulse["lobe_err"] for pulse in pulses)
            out["lobe_peak_err_pct"] = max(pulse["lobe_peak_err"] for pulse in pulses)
        else:
            # the POL-high pulse is the only guard on the polarity muxes
            where = "cut off by the record's end" if cut.any() else "missing"
            _tell(note, f"lobe figures withheld: the POL-high pulse is {where}")
    still = [name for name in GATE_LINES if not np.ptp(record[name]) > 0]
    if still:
        _tell(note, f"bias_kick_mv withheld: {' '.join(still)} constant over the record, an ideal line")
    else:
        out["bias_kick_mv"] = 1e3 * max(pulse["kick"] for pulse in pulses)

    # supply and PSD limit
    supply = 1e3 * float(np.mean(resample(t, record["idd"], grid[lead:lead + count])))
    if supply > 0:
        out["idd_avg_ma"] = supply
    else:
        _tell(note, f"idd_avg_ma withheld: the average supply current is {supply:.4g} mA, not positive "
                    f"(ngspice gives a source's current with the opposite sign)")
    margin = psd_margin_db(freq, power)
    if margin is None:
        _tell(note, "psd_margin_db withheld: the load carries no power")
    else:
        out["psd_margin_db"] = margin

    for name in list(out):
        if not math.isfinite(out[name]):
            _tell(note, f"{name} withheld: not finite ({out.pop(name)})")
    return {name: float(out[name]) for name in ORDER if name in out}
