import json
import math
import tomllib
from collections import namedtuple

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar
from scipy.signal import welch

from benchrun import ROOT
from klomp import measure
from klomp.measure import MeasureError, Plan

PERIOD = 100e-9
FIRST = 20e-9
SLOT = 1e-9
DELAY = 2e-9
AMP = 0.154
TAU = 80e-12
RATIOS = np.array([-0.4361, 1.0, -1.0, 0.4361])
PLAN = Plan(SLOT, RATIOS)
LINES = {"vbp_big": 1.2, "vbp_small": 1.1, "vbn_big": 0.6, "vbn_small": 0.55}
LINE = 10e6

Shape = namedtuple("Shape", "wave breaks")


# synthetic records

def steps(t, bounds, levels, tau):
    """Levels between bounds, zero outside, through a first-order lag (tau 0 for sharp steps)."""
    out = np.zeros_like(t)
    previous = 0.0
    for bound, level in zip(bounds, list(levels) + [0.0]):
        after = t >= bound
        jump = level - previous
        previous = level
        if tau:
            out[after] += jump * -np.expm1(-(t[after] - bound) / tau)
        else:
            out[after] += jump
    return out


def staircase(levels=AMP * RATIOS, slot=SLOT, tau=TAU, delay=DELAY):
    bounds = delay + slot * np.arange(len(levels) + 1)
    return Shape(lambda t: steps(t, bounds, levels, tau), list(bounds))


def add(*shapes):
    return Shape(lambda t: sum(shape.wave(t) for shape in shapes), sorted(sum((shape.breaks for shape in shapes), [])))


def spikes(height, width=100e-12, slot=SLOT, delay=DELAY, count=5, tau=10e-12):
    """Narrow pulses of height centred on each slot bound."""
    shapes = []
    for index in range(count):
        middle = delay + index * slot
        bounds = [middle - width / 2, middle + width / 2]
        shapes.append(Shape(lambda t, bounds=bounds: steps(t, bounds, [height], tau), bounds))
    return add(*shapes)


def damped_sine(amplitude, start, freq, decay):
    """-amplitude sin from start on, decaying with time constant decay."""
    def wave(t):
        local = t - start
        ring = -amplitude * np.sin(2 * np.pi * freq * local) * np.exp(-np.maximum(local, 0) / decay)
        return np.where(local >= 0, ring, 0.0)
    return Shape(wave, [start])


def gaussian_fifth(sigma, peak, centre=4e-9):
    """Fifth derivative of exp(-t^2/2sigma^2), scaled to peak volts at its largest."""
    x = np.linspace(-5, 5, 20001)
    largest = np.max(np.abs((x ** 5 - 10 * x ** 3 + 15 * x) * np.exp(-x ** 2 / 2)))

    def wave(t):
        u = (t - centre) / sigma
        return -peak / largest * (u ** 5 - 10 * u ** 3 + 15 * u) * np.exp(-u ** 2 / 2)
    return Shape(wave, [])


def train(shapes=None, polarity=None, count=16, period=PERIOD, first=FIRST, before=None, after=2e-9,
          idd=0.5e-3, seed=7, fine=32e-9, trig_edges=None, pol_high=True):
    """Record of count pulses on a non-uniform grid with breakpoints, as ngspice writes it.

    Unless trig_edges are given or pol_high is False, one more pulse follows the 16 periods
    under POL high, a copy of the last one inverted, as the bench appends it, and the
    record runs on to after its windows.
    """
    shapes = shapes if shapes is not None else staircase()
    shapes = shapes if isinstance(shapes, list) else [shapes] * count
    polarity = polarity if polarity is not None else [1] * count
    edges = np.asarray(trig_edges) if trig_edges is not None else first + period * np.arange(count)
    start = edges[0] - (before if before is not None else first)
    stop = edges[0] + 16 * period + after
    if pol_high and trig_edges is None:
        edges = np.append(edges, first + count * period)
        shapes = shapes + [shapes[-1]]
        polarity = list(polarity) + [-1]
        stop = edges[-1] + measure.WINDOW + measure.RING + after
    rng = np.random.default_rng(seed)

    pieces, cursor = [], start
    for edge in edges:
        low = max(edge - 0.2e-9, cursor)
        pieces.append(np.arange(cursor, low, 0.5e-9))
        span = max(edge + fine - low, 0)
        fine_steps = np.cumsum(rng.uniform(5e-12, 50e-12, int(span / 5e-12) + 2))
        pieces.append(low + fine_steps[fine_steps < span])
        cursor = max(edge + fine, cursor)
    pieces.append(np.arange(cursor, stop, 0.5e-9))
    pieces.append([stop])
    points = np.concatenate(pieces)
    points = points[(points >= start) & (points <= stop)]

    trig_corners = []
    for edge in edges:
        trig_corners += [(edge - 50e-12, 0.0), (edge + 50e-12, 1.8), (edge + 4.95e-9, 1.8), (edge + 5.05e-9, 0.0)]
    pol_corners = []
    for edge, sign in zip(edges, polarity):
        if sign < 0:
            pol_corners += [(edge - 10e-9, 0.0), (edge - 9.9e-9, 1.8), (edge + 40e-9, 1.8), (edge + 40.1e-9, 0.0)]

    breaks = [time for time, _ in trig_corners + pol_corners]
    for edge, shape in zip(edges, shapes):
        breaks += [edge + local for local in shape.breaks]
    breaks = np.array([time for time in breaks if start < time < stop])

    # each breakpoint appears twice, the first copy holding the value just before it
    time = np.concatenate((points, breaks, breaks))
    probe = np.concatenate((points, breaks - 1e-18, breaks))
    order = np.lexsort((probe, time))
    time, probe = time[order], probe[order]

    load = np.zeros_like(time)
    for edge, shape, sign in zip(edges, shapes, polarity):
        load += sign * shape.wave(probe - edge)
    record = {"time": time, "load": load, "trig": _corners(probe, trig_corners), "pol": _corners(probe, pol_corners),
              "idd": idd(probe) if callable(idd) else np.full_like(time, idd)}
    # a 1 uV ripple, so no line is exactly constant as an ideal source would be
    for name, level in LINES.items():
        record[name] = level + 1e-6 * np.sin(2 * np.pi * 1e6 * time)
    return record


def _corners(t, corners):
    if not corners:
        return np.zeros_like(t)
    times, values = zip(*([(-1.0, 0.0)] + corners + [(1.0, 0.0)]))
    return np.interp(t, times, values)


def bump(record, column, pulse, height, at=4e-9, width=0.5e-9):
    edge = FIRST + pulse * PERIOD
    record[column] = record[column] + height * np.exp(-((record["time"] - edge - at) / width) ** 2 / 2)
    return record


def write_record(path, record, columns=measure.COLUMNS):
    rows = np.column_stack([record[name] for name in columns])
    lines = [" " + " ".join(f"{name:<15s}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_plan(path, slot_ns=1.0, ratios=RATIOS):
    lobes = [{"lobe": index + 1, "slot": index, "sign": int(np.sign(ratio)), "planned_ratio": abs(float(ratio))}
             for index, ratio in enumerate(ratios)]
    path.write_text(json.dumps({"slot_ns": slot_ns, "lobes": lobes}))
    return path


# closed forms

def staircase_spectrum(f, levels=RATIOS, slot=SLOT, tau=TAU):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    index = np.arange(len(levels))
    phase = np.exp(-2j * np.pi * np.outer(index + 0.5, f) * slot)
    return slot * np.sinc(f * slot) * (np.asarray(levels) @ phase) / (1 + 2j * np.pi * f * tau)


def ring_spectrum(f, amplitude, start, freq, decay):
    """Fourier transform of damped_sine(amplitude, start, freq, decay)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return -amplitude * np.exp(-1j * w * start) * (2 * np.pi * freq) / ((1 / decay + 1j * w) ** 2 + (2 * np.pi * freq) ** 2)


def line_levels(spectrum, count=3000):
    """Frequencies and dB of the peak of each 10 MHz line of a train of identical pulses."""
    lines = np.arange(1, count) / PERIOD
    power = np.abs(spectrum(lines)) ** 2
    return lines, 10 * np.log10(power / power.max())


def closed_sidelobe_margin(spectrum):
    """Peak - 10 dB over the largest closed-form line past the first minimum beyond the upper -10 dB crossing."""
    _, level = line_levels(spectrum)
    peak = np.argmax(level)
    crossing = peak + np.flatnonzero(level[peak:] < -10)[0]
    null = crossing + np.flatnonzero(np.diff(level[crossing:]) > 0)[0]
    return -10 - level[null:].max()


def closed_edges(spectrum, top=20e9):
    """Peak and -10 dB edges of a continuous power density, solved by brentq."""
    density = lambda x: spectrum(np.atleast_1d(np.asarray(x, dtype=float)))
    f = np.linspace(1e6, top, 40000)
    rough = int(np.argmax(density(f)))
    peak = minimize_scalar(lambda x: -density(x)[0], bounds=(f[max(rough - 1, 0)], f[rough + 1]),
                           method="bounded", options={"xatol": 1e3}).x
    top_level = density(peak)[0]
    level = lambda x: 10 * np.log10(density(x)[0] / top_level) + 10
    low = brentq(level, 1e6, peak) if level(1e6) < 0 else 0.0
    return low, brentq(level, peak, top), peak


def staircase_edges(slot=SLOT, tau=TAU, levels=RATIOS):
    return closed_edges(lambda f: np.abs(staircase_spectrum(f, levels, slot, tau)) ** 2)


def uniform_load(record):
    edges = measure.trig_edges(record["time"], record["trig"])
    grid, lead = measure.uniform_grid(edges[0], measure.trig_period(edges))
    return measure.resample(record["time"], record["load"], grid[lead:])


def band(record):
    freq, power = measure.line_power(uniform_load(record))
    return measure.band_edges(*measure.envelope(power, PERIOD))


def sharp(levels=AMP * RATIOS, tau=10e-12, **options):
    return staircase(levels, tau=tau, **options)


def limits():
    rows = tomllib.loads((ROOT / "signoff/ipg.limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


# spectrum against a second method and closed forms

@pytest.mark.parametrize("pattern", ["plain", "polarity"])
def test_welch_finds_the_same_band(pattern):
    # boxcar window, one period a segment, no overlap and no detrend, so each segment holds one pulse
    polarity = [1] * 16 if pattern == "plain" else list(np.random.default_rng(3).choice([-1, 1], 16))
    record = train(polarity=polarity)
    load = uniform_load(record)
    freq, psd = welch(load, fs=1 / measure.STEP, window="boxcar", nperseg=int(round(PERIOD / measure.STEP)),
                      noverlap=0, detrend=False, scaling="spectrum")
    theirs = measure.band_edges(freq[1:], psd[1:])
    ours = measure.figures(record, PLAN)
    assert ours["f_lo_mhz"] * 1e6 == pytest.approx(theirs[0], abs=LINE)
    assert ours["f_hi_mhz"] * 1e6 == pytest.approx(theirs[1], abs=LINE)


def test_closed_form_of_the_staircase():
    low, high, peak = staircase_edges()
    assert (low, high, peak) == pytest.approx((235.7e6, 679.6e6, 447.0e6), abs=0.1e6)


@pytest.mark.parametrize("slot", [1e-9, 0.75e-9])
def test_staircase_band_matches_closed_form(slot):
    low, high, peak = staircase_edges(slot)
    record = train(staircase(slot=slot))
    freq, power = measure.line_power(uniform_load(record))
    line_freq, env = measure.envelope(power, PERIOD)
    ours = measure.band_edges(line_freq, env)
    assert ours[0] == pytest.approx(low, abs=LINE)
    assert ours[1] == pytest.approx(high, abs=LINE)
    assert line_freq[np.argmax(env)] == pytest.approx(peak, abs=LINE)
    found = measure.figures(record, Plan(slot, RATIOS))
    assert found["bw10_mhz"] == pytest.approx((high - low) / 1e6, abs=2 * LINE / 1e6)


def test_gaussian_fifth_derivative_band():
    sigma = 0.3e-9
    low, high, peak = closed_edges(lambda f: f ** 10 * np.exp(-(2 * np.pi * f * sigma) ** 2), top=10e9)
    assert peak == pytest.approx(math.sqrt(5) / (2 * math.pi * sigma), rel=1e-4)
    ours = band(train(gaussian_fifth(sigma, 0.15)))
    assert ours[0] > 0
    assert ours[0] == pytest.approx(low, abs=LINE)
    assert ours[1] == pytest.approx(high, abs=LINE)


def test_psd_margin_matches_closed_form():
    lines = np.arange(1, 2000) / PERIOD
    power = 2 * np.abs(staircase_spectrum(lines, AMP * RATIOS) / PERIOD) ** 2 / 50
    expected = -41.3 - 10 * np.log10(power.max() / 1e-3)
    assert measure.figures(train(), PLAN)["psd_margin_db"] == pytest.approx(expected, abs=0.2)


def test_psd_margin_of_a_300_mvpp_staircase():
    levels = np.array([-0.0643, 0.150, -0.150, 0.0643])
    found = measure.figures(train(staircase(levels)), Plan(SLOT, levels / 0.15))
    assert found["vpp_mv"] == pytest.approx(300, rel=1e-3)
    assert found["psd_margin_db"] == pytest.approx(-6.5, abs=0.5)


# sliding window and band edges on synthetic arrays

def test_window_holds_two_bins_625_khz_apart():
    freq = np.arange(1, 200) * 625e3
    power = np.zeros_like(freq)
    power[50] = 1e-3
    power[[120, 121]] = 0.6e-3
    assert measure.psd_margin_db(freq, power) == pytest.approx(-41.3 - 10 * math.log10(1.2))


def test_window_never_holds_two_bins_1250_khz_apart():
    freq = np.arange(1, 200) * 625e3
    power = np.zeros_like(freq)
    power[50] = 1e-3
    power[[120, 122]] = 0.6e-3
    assert measure.psd_margin_db(freq, power) == pytest.approx(-41.3)


@pytest.mark.parametrize("places", [(10, 90), (90, 10)])
def test_window_takes_the_largest_in_either_order(places):
    freq = np.arange(1, 200) * 625e3
    power = np.zeros_like(freq)
    power[list(places)] = [2e-3, 1e-3]
    assert measure.psd_margin_db(freq, power) == pytest.approx(-41.3 - 10 * math.log10(2))


def test_window_of_no_power_is_no_figure():
    assert measure.psd_margin_db(np.arange(1, 10) * 625e3, np.zeros(9)) is None


def test_window_edge_exactly_one_width_away():
    freq = np.arange(1, 200) * 0.5e6
    power = np.zeros_like(freq)
    power[[40, 42]] = 1e-3
    assert measure.psd_margin_db(freq, power) == pytest.approx(-41.3)


@pytest.mark.parametrize("drop, low", [(9.9, 0.0), (10.1, 10e6 + 0.1 * 10e6 / 10.1)])
def test_band_edge_walk_either_side_of_10_db(drop, low):
    freq = np.arange(1, 11) * 10e6
    level = np.array([-drop, 0, 0, 0, 0, 0, -30, -40, -50, -60])
    edges = measure.band_edges(freq, 10 ** (level / 10))
    assert edges[0] == pytest.approx(low)
    assert edges[1] == pytest.approx(60e6 + 10e6 * 10 / 30)


@pytest.mark.parametrize("order", [1, -1])
def test_band_spans_every_line_over_the_level(order):
    # the outermost lines at or above -10 dB bound the band, whichever peak is the larger
    level = np.array([-40, -20, -3, -20, -40, -40, -20, 0, -20, -40])[::order]
    freq = np.arange(1, 11) * 10e6
    low, high = measure.band_edges(freq, 10 ** (level / 10))
    cross = lambda f1, l1, l2: f1 + (-10 - l1) / (l2 - l1) * 10e6
    assert low == pytest.approx(cross(20e6, -20, level[2]))
    assert high == pytest.approx(cross(80e6, level[7], -20))


@pytest.mark.parametrize("far, moves", [(-9.9, True), (-10.1, False)])
def test_lone_line_just_either_side_of_the_level(far, moves):
    level = np.array([-20, -5, 0, -5, -20, -30, -30, far, -30, -40])
    freq = np.arange(1, 11) * 10e6
    _, high = measure.band_edges(freq, 10 ** (level / 10))
    if moves:
        assert high == pytest.approx(80e6 + (-10 - far) / (-30 - far) * 10e6)
    else:
        assert high == pytest.approx(40e6 + 5 / 15 * 10e6)


# a ring far above the band, the case of the band-edge rows

RING_START = 4 * SLOT + 0.75e-9


def ringing_staircase(sense=1):
    """The staircase with an 80 ps pole and a 1.48 GHz ring at 6.5% of vpp, 0.75 ns after its last slot."""
    return add(staircase(), damped_sine(sense * 0.065 * 2 * AMP, DELAY + RING_START, 1.48e9, 3e-9))


def ringing_spectrum(sense=1):
    return lambda f: (staircase_spectrum(f, AMP * RATIOS)
                      + ring_spectrum(f, sense * 0.065 * 2 * AMP, RING_START, 1.48e9, 3e-9))


def test_ring_far_above_the_band_moves_the_high_edge_out():
    lines, level = line_levels(ringing_spectrum())
    ring = (lines >= 1460e6) & (lines <= 1510e6)
    assert level[ring].min() > -10 and level[ring].max() == pytest.approx(-8.84, abs=0.05)
    outermost = lines[np.flatnonzero(level >= -10)[-1]]
    assert outermost == pytest.approx(1510e6)

    found = measure.figures(train(ringing_staircase()), PLAN)
    assert outermost <= found["f_hi_mhz"] * 1e6 <= outermost + LINE
    assert found["f_hi_mhz"] > limits()["band_high_edge"]["max"]
    assert found["sidelobe_margin_db"] == pytest.approx(-10 - level[lines > 1e9].max(), abs=0.1)


def test_ring_of_the_other_sense_leaves_the_band():
    # started the other way, the ring cancels the staircase's sidelobe instead
    lines, level = line_levels(ringing_spectrum(-1))
    found = measure.figures(train(ringing_staircase(-1)), PLAN)
    outermost = lines[np.flatnonzero(level >= -10)[-1]]
    assert outermost <= found["f_hi_mhz"] * 1e6 <= outermost + LINE
    assert found["f_hi_mhz"] < 700


@pytest.mark.parametrize("tau", [80e-12, 40e-12])
def test_sidelobe_margin_against_closed_form(tau):
    expected = closed_sidelobe_margin(lambda f: staircase_spectrum(f, tau=tau))
    found = measure.figures(train(staircase(tau=tau)), PLAN)
    assert found["sidelobe_margin_db"] == pytest.approx(expected, abs=0.1)
    assert found["sidelobe_margin_db"] == pytest.approx({80e-12: 1.6, 40e-12: 0.6}[tau], abs=0.15)


@pytest.mark.parametrize("margin", [0.95, 1.05])
def test_sidelobe_row_either_side(margin):
    freq = np.arange(1, 21) * 10e6
    level = np.array([-20, -6, 0, -6, -12, -25, -10 - margin, -14, -30, -10 - margin - 3] + [-40] * 10)
    found = measure.sidelobe_margin_db(10 ** (level / 10))
    assert found == pytest.approx(margin)
    row = tomllib.loads((ROOT / "signoff/ipg.toml").read_text())["spec"]
    bar = {entry["name"]: entry for entry in row}["sidelobe_margin"]["min"]
    assert (found >= bar) == (margin > 1)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_sidelobe_in_either_order(order):
    sidelobes = [-13, -11][::order]
    level = np.array([-30, -5, 0, -5, -12, -30, sidelobes[0], -30, sidelobes[1], -30, -40])
    assert measure.sidelobe_margin_db(10 ** (level / 10)) == pytest.approx(1.0)


def test_main_lobe_skirt_is_no_sidelobe():
    # the line just past the crossing sits at -10.2 dB but belongs to the main lobe
    level = np.array([-30, -5, 0, -5, -10.2, -18, -30, -14, -20, -40])
    assert measure.sidelobe_margin_db(10 ** (level / 10)) == pytest.approx(4.0)


def test_rippled_skirt_is_no_sidelobe():
    # the 0.1 dB ripple just past the crossing is still the main lobe's skirt
    level = np.array([-30, -5, 0, -5, -10.3, -10.2, -18, -30, -14, -40])
    assert measure.sidelobe_margin_db(10 ** (level / 10)) == pytest.approx(4.0)


@pytest.mark.parametrize("rise, margin", [(0.99, 14.0), (1.01, 8.99)], ids=["ripple", "sidelobe"])
def test_skirt_rise_either_side_of_one_db(rise, margin):
    level = np.array([-30, -5, 0, -5, -12, -20, -20 + rise, -25, -30, -24, -40])
    assert measure.sidelobe_margin_db(10 ** (level / 10)) == pytest.approx(margin)


@pytest.mark.parametrize("order", [1, -1])
def test_main_lobe_ends_at_its_lowest_line_in_either_order(order):
    dips = [-20, -20.6][::order]
    level = np.array([-30, -5, 0, -5, -10.3, dips[0], dips[1], -14, -40])
    assert measure.sidelobe_margin_db(10 ** (level / 10)) == pytest.approx(4.0)


def test_no_sidelobe_is_no_figure():
    assert measure.sidelobe_margin_db(10 ** (np.array([-20, 0, -5, -12, -20, -30]) / 10)) is None
    assert measure.sidelobe_margin_db(10 ** (np.array([-20, 0, -5, -12, -20, -19.5, -30]) / 10)) is None
    assert measure.sidelobe_margin_db(np.zeros(5)) is None


@pytest.mark.parametrize("power", [[], [1.0, np.nan, 0.1, 0.5], [1.0, np.inf, 0.1, 0.5], [1.0, -0.1, 0.01, 0.5],
                                   [[1.0, 0.01, 0.5]]], ids=["empty", "nan", "inf", "negative", "table"])
def test_garbled_line_power_fails(power):
    with pytest.raises(measure.MeasureError, match="line powers"):
        measure.sidelobe_margin_db(power)


def test_band_that_never_falls_above_the_peak_is_a_fault():
    with pytest.raises(MeasureError, match="does not fall"):
        measure.band_edges(np.arange(1, 6) * 10e6, np.array([0.01, 0.5, 1, 0.9, 0.8]))


def test_envelope_gathers_each_cell():
    # power[m - 1] is bin m, and line k's cell is bins 16k-8 .. 16k+7
    power = np.zeros(16 * 8)
    power[[23, 38, 39, 22]] = [1, 2, 4, 8]
    freq, env = measure.envelope(power, PERIOD)
    assert freq[:3] == pytest.approx([10e6, 20e6, 30e6])
    assert list(env[:3]) == [8, 3, 4] and env.sum() == 15


def test_polarity_pattern_keeps_the_band():
    plain = band(train())
    pattern = band(train(polarity=list(np.random.default_rng(5).choice([-1, 1], 16))))
    assert pattern == pytest.approx(plain, abs=LINE)


# lobes

def test_plateaus_not_spikes():
    small = AMP * 0.4361
    found = measure.figures(train(add(sharp(), spikes(0.4 * small))), PLAN)
    assert found["lobe_err_pct"] < 0.1
    assert found["lobe_peak_err_pct"] > 10


def test_offset_lobe_gives_its_plateau_error():
    levels = AMP * RATIOS * [1, 1.08, 1, 1]
    gain = 1 + 0.08 / np.sum(RATIOS ** 2)
    expected = 100 * (1.08 / gain - 1)
    small = AMP * 0.4361
    found = measure.figures(train(add(sharp(levels), spikes(0.4 * small))), PLAN)
    assert found["lobe_err_pct"] == pytest.approx(expected, abs=0.1)
    assert found["lobe_peak_err_pct"] > found["lobe_err_pct"] + 5


def ringing_case(expected_db, freq, decay=2e-9):
    """A sharp staircase and a damped sine from its end whose pp is expected_db under the pulse's vpp."""
    end = DELAY + 4 * SLOT
    dense = np.linspace(0, 10e-9, 400001)
    unit = damped_sine(1.0, 0.0, freq, decay).wave(dense)
    amplitude = 2 * AMP * 10 ** (expected_db / 20) / np.ptp(unit)
    return add(sharp(tau=0), damped_sine(amplitude, end, freq, decay))


@pytest.mark.parametrize("expected", [-18.4, -17.6])
def test_ringing_matches_the_damped_sine(expected):
    found = measure.figures(train(ringing_case(expected, 3e9)), PLAN)
    assert found["ringing_db"] == pytest.approx(expected, abs=0.5)
    assert (found["ringing_db"] > limits()["ringing"]["max"]) == (expected > -18)


@pytest.mark.parametrize("after, inside", [(9.5e-9, True), (10.5e-9, False)])
def test_ringing_window_is_10_ns(after, inside):
    middle = DELAY + 4 * SLOT + after
    bounds = [middle - 50e-12, middle + 50e-12]
    blip = Shape(lambda t: steps(t, bounds, [0.3 * AMP], 0), bounds)
    found = measure.figures(train(add(ringing_case(-40.0, 3e9), blip)), PLAN)
    assert found["ringing_db"] == pytest.approx(20 * math.log10(0.3 / 2) if inside else -40.0, abs=0.5)


@pytest.mark.parametrize("level", [-18.4, -17.6])
def test_ringing_in_band(level):
    # a 500 MHz ring has half cycles as long as a lobe; it must read as ringing, not as a fifth lobe
    found = measure.figures(train(ringing_case(level, 500e6)), PLAN)
    assert found["ringing_db"] == pytest.approx(level, abs=0.5)
    assert found["lobe_err_pct"] < 1


@pytest.mark.parametrize("sense", [1, -1])
def test_ring_of_the_last_lobe_sign_is_ringing(sense):
    # 10 mV at 300 MHz, 0.5 ns after the last slot; sense 1 starts with the fourth lobe's sign
    amplitude = -sense * 10e-3
    ring = damped_sine(amplitude, DELAY + 4 * SLOT + 0.5e-9, 300e6, 3e-9)
    local = np.linspace(0, 9.5e-9, 400001)
    expected = 20 * math.log10(np.ptp(damped_sine(amplitude, 0.0, 300e6, 3e-9).wave(local)) / (2 * AMP))
    found = measure.figures(train(add(sharp(tau=0), ring)), PLAN)
    assert found["lobe_err_pct"] < 0.1
    assert found["ringing_db"] == pytest.approx(expected, abs=0.1)


def test_end_of_the_last_lobe_before_a_ring_of_its_sign():
    # the pulse ends at the fourth lobe's first fall through 10% of its peak, not after the ring
    ring = damped_sine(-10e-3, DELAY + 4 * SLOT + 0.5e-9, 300e6, 3e-9)
    spans = lobes_of(add(sharp(tau=0), ring).wave)
    assert spans[-1][1] == pytest.approx(DELAY + 4 * SLOT, abs=10e-12)


@pytest.mark.parametrize("gains", [(1.1, 1.02), (1.02, 1.1)])
def test_worst_lobe_in_either_order(gains):
    levels = RATIOS * [gains[0], 1, 1, gains[1]]
    gain = np.sum(levels * RATIOS) / np.sum(RATIOS ** 2)
    assert measure.lobe_error(levels, RATIOS) == pytest.approx(100 * (1.1 / gain - 1))


def lobes_of(wave, slot=SLOT, signs=np.sign(RATIOS)):
    t = np.arange(0, 20e-9, 10e-12)
    return measure.find_lobes(t, wave(t), signs, slot)


@pytest.mark.parametrize("fraction, whole", [(0.09, True), (0.11, False)])
def test_significance_by_height(fraction, whole):
    # a 400 ps dip of the wrong sign inside lobe 2 splits it only from 10% of the largest |w| on
    dip = AMP * fraction
    wave = lambda t: (staircase(tau=10e-12).wave(t)
                      + steps(t, [DELAY + SLOT + 0.3e-9, DELAY + SLOT + 0.7e-9], [-AMP - dip], 10e-12))
    end = lobes_of(wave)[1][1]
    assert end == pytest.approx(DELAY + 2 * SLOT if whole else DELAY + SLOT + 0.3e-9, abs=30e-12)


@pytest.mark.parametrize("width, whole", [(240e-12, True), (260e-12, False)])
def test_significance_by_length(width, whole):
    wave = lambda t: (staircase(tau=0).wave(t)
                      + steps(t, [DELAY + 1.5 * SLOT - width / 2, DELAY + 1.5 * SLOT + width / 2], [-1.5 * AMP], 0))
    end = lobes_of(wave)[1][1]
    assert end == pytest.approx(DELAY + 2 * SLOT if whole else DELAY + 1.5 * SLOT - width / 2, abs=30e-12)


def test_split_lobe_fails_its_row():
    # a split lobe makes the pulse's first four lobes wrong, which the lobe error shows
    wave = lambda t: (staircase(tau=10e-12).wave(t)
                      + steps(t, [DELAY + SLOT + 0.3e-9, DELAY + SLOT + 0.7e-9], [-1.2 * AMP], 10e-12))
    shape = Shape(wave, list(DELAY + SLOT * np.arange(5)))
    assert measure.figures(train(shape), PLAN)["lobe_err_pct"] > 50


def test_lobe_bounds_of_a_sharp_staircase():
    spans = lobes_of(staircase(tau=0).wave)
    bounds = [start for start, _ in spans] + [spans[-1][1]]
    assert bounds == pytest.approx(DELAY + SLOT * np.arange(5), abs=10e-12)


def test_no_lobes_in_a_flat_window():
    assert lobes_of(lambda t: np.zeros_like(t)) is None


def test_ten_percent_start_of_a_slow_edge():
    # lobe 1 rises linearly over 1 ns to its level, so 10% of it lies 100 ps into the ramp
    def wave(t):
        ramp = np.clip((t - DELAY + 1e-9) / 1e-9, 0, 1)
        return np.where(t < DELAY, -0.4361 * AMP * ramp, staircase(tau=0).wave(t))
    assert lobes_of(wave)[0][0] == pytest.approx(DELAY - 0.9e-9, abs=2e-12)


# baselines and POL

def test_baseline_is_taken_off():
    levels = AMP * RATIOS * [1.05, 1, 1, 1]
    plain = train(sharp(levels))
    shifted = train(sharp(levels))
    shifted["load"] = shifted["load"] + 0.05
    ours, theirs = measure.figures(plain, PLAN), measure.figures(shifted, PLAN)
    for name in ("vpp_mv", "lobe_err_pct", "lobe_peak_err_pct", "ringing_db", "f_lo_mhz", "f_hi_mhz"):
        assert theirs[name] == pytest.approx(ours[name], rel=1e-6), name

def test_inverted_pulses_under_pol_high_measure_alike():
    levels = AMP * RATIOS * [1.05, 1, 1, 1]
    plain = measure.figures(train(sharp(levels)), PLAN)
    polarity = [1, 1, -1, 1, 1, 1, 1, -1, -1, 1, 1, 1, 1, 1, 1, -1]
    flipped = measure.figures(train(sharp(levels), polarity=polarity), PLAN)
    assert flipped["lobe_err_pct"] == pytest.approx(plain["lobe_err_pct"], abs=0.01)
    assert flipped["lobe_err_pct"] > 1


def test_inverted_pulse_under_pol_low_has_no_lobes():
    shapes = [sharp()] * 16
    inverted = sharp(-AMP * RATIOS)
    shapes[6] = inverted
    found = measure.figures(train(shapes), PLAN)
    assert not {"lobe_err_pct", "lobe_peak_err_pct", "ringing_db"} & set(found)
    assert {"bw10_mhz", "vpp_mv", "psd_margin_db"} <= set(found)


@pytest.mark.parametrize("pol_volts, found", [(0.95, True), (0.85, False)])
def test_pol_reads_high_above_trig_mid_level(pol_volts, found):
    polarity = [1] * 16
    polarity[4] = -1
    record = train(sharp(), polarity=polarity)
    record["pol"] = record["pol"] * pol_volts / 1.8
    assert ("lobe_err_pct" in measure.figures(record, PLAN)) == found


# worst picking in both orders

@pytest.mark.parametrize("worse", [2, 13])
def test_worst_lobe_error_in_either_order(worse):
    shapes = [sharp()] * 16
    shapes[2] = sharp(AMP * RATIOS * [1, 1, 1, 1.12 if worse == 2 else 1.06])
    shapes[13] = sharp(AMP * RATIOS * [1, 1, 1, 1.12 if worse == 13 else 1.06])
    expected = measure.lobe_error(RATIOS * [1, 1, 1, 1.12], RATIOS)
    found = measure.figures(train(shapes), PLAN)
    assert found["lobe_err_pct"] == pytest.approx(expected, abs=0.05)
    assert found["lobe_peak_err_pct"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("least", [1, 14])
def test_least_swing_in_either_order(least):
    shapes = [sharp()] * 16
    shapes[1] = sharp(AMP * RATIOS * (0.9 if least == 1 else 0.95))
    shapes[14] = sharp(AMP * RATIOS * (0.9 if least == 14 else 0.95))
    assert measure.figures(train(shapes), PLAN)["vpp_mv"] == pytest.approx(2e3 * AMP * 0.9, rel=1e-4)


@pytest.mark.parametrize("largest", [0, 15])
def test_largest_ringing_in_either_order(largest):
    shapes = [sharp(tau=0)] * 16
    shapes[0] = ringing_case(-17.0 if largest == 0 else -22.0, 3e9)
    shapes[15] = ringing_case(-17.0 if largest == 15 else -22.0, 3e9)
    assert measure.figures(train(shapes), PLAN)["ringing_db"] == pytest.approx(-17.0, abs=0.5)


@pytest.mark.parametrize("first, second", [("vbp_big", "vbn_small"), ("vbn_small", "vbp_big")])
def test_largest_bias_kick_in_either_order(first, second):
    record = bump(bump(train(), first, 3, 4e-3), second, 9, -2.5e-3)
    assert measure.figures(record, PLAN)["bias_kick_mv"] == pytest.approx(4.0, abs=0.02)
    record = bump(bump(train(), first, 3, 2.5e-3), second, 9, -4e-3)
    assert measure.figures(record, PLAN)["bias_kick_mv"] == pytest.approx(4.0, abs=0.02)


# each row's limit, just inside and just outside

def lobe_offset(error_pct):
    """Gain of lobe 2 alone that gives error_pct against the common fitted gain."""
    error, total = error_pct / 100, np.sum(RATIOS ** 2)
    return 1 + error * total / (total - 1 - error)


def slot_for(target, side):
    index = {"low": 0, "high": 1}
    if side == "width":
        return brentq(lambda slot: np.diff(staircase_edges(slot)[:2])[0] - target, 0.5e-9, 2e-9)
    return brentq(lambda slot: staircase_edges(slot)[index[side]] - target, 0.4e-9, 2e-9)


@pytest.mark.parametrize("row, figure, limit_side, value", [
    ("lobe_ratio", "lobe_err_pct", "max", 14.5),
    ("lobe_ratio", "lobe_err_pct", "max", 15.5),
    ("lobe_peak", "lobe_peak_err_pct", "max", 14.5),
    ("lobe_peak", "lobe_peak_err_pct", "max", 15.5),
])
def test_lobe_rows_either_side(row, figure, limit_side, value):
    found = measure.figures(train(sharp(AMP * RATIOS * [1, lobe_offset(value), 1, 1])), PLAN)
    assert found[figure] == pytest.approx(value, abs=0.05)
    assert (found[figure] > limits()[row][limit_side]) == (value > 15)


@pytest.mark.parametrize("vpp_mv", [198, 202])
def test_swing_row_either_side(vpp_mv):
    found = measure.figures(train(sharp(RATIOS * vpp_mv / 2e3)), PLAN)
    assert found["vpp_mv"] == pytest.approx(vpp_mv, abs=0.2)
    assert (found["vpp_mv"] >= limits()["swing"]["min"]) == (vpp_mv > 200)


@pytest.mark.parametrize("idd_ma", [0.99, 1.01])
def test_supply_row_either_side(idd_ma):
    found = measure.figures(train(idd=idd_ma * 1e-3), PLAN)
    assert found["idd_avg_ma"] == pytest.approx(idd_ma, rel=1e-9)
    assert (found["idd_avg_ma"] > limits()["supply_current"]["max"]) == (idd_ma > 1)


@pytest.mark.parametrize("idd_ma", [-0.5, 0.0])
def test_supply_current_not_positive_is_withheld(idd_ma):
    # ngspice's i(vdd) is negative, and a record written with it must not pass the 1 mA row
    notes = []
    found = measure.figures(train(idd=idd_ma * 1e-3), PLAN, note=notes.append)
    assert "idd_avg_ma" not in found
    assert "vpp_mv" in found and "lobe_err_pct" in found
    assert notes == [f"idd_avg_ma withheld: the average supply current is {idd_ma:.4g} mA, not positive "
                     "(ngspice gives a source's current with the opposite sign)"]


def test_supply_current_averages_over_the_record():
    # 0.3 mA standing plus 1 mA for 20 ns in each period averages 0.5 mA
    idd = lambda t: 0.3e-3 + 1e-3 * (((t - FIRST) % PERIOD) < 20e-9)
    found = measure.figures(train(idd=idd), PLAN)
    assert found["idd_avg_ma"] == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("kick_mv", [4.8, 5.2])
def test_bias_kick_row_either_side(kick_mv):
    found = measure.figures(bump(train(), "vbn_big", 5, kick_mv * 1e-3), PLAN)
    assert found["bias_kick_mv"] == pytest.approx(kick_mv, abs=0.02)
    assert (found["bias_kick_mv"] > limits()["bias_kick"]["max"]) == (kick_mv > 5)


@pytest.mark.parametrize("still", [list(LINES), ["vbn_small"]])
def test_constant_gate_line_withholds_the_kick(still):
    # an ideal source in place of a real line never moves, and its kick of 0 mV must not pass
    record = train()
    for name in still:
        record[name] = np.full_like(record["time"], LINES[name])
    notes = []
    found = measure.figures(record, PLAN, note=notes.append)
    assert "bias_kick_mv" not in found
    assert {"vpp_mv", "lobe_err_pct", "idd_avg_ma"} <= set(found)
    assert notes == [f"bias_kick_mv withheld: {' '.join(still)} constant over the record, an ideal line"]


@pytest.mark.parametrize("target", [295e6, 305e6])
def test_bandwidth_row_either_side(target):
    slot = slot_for(target, "width")
    found = measure.figures(train(staircase(slot=slot)), Plan(slot, RATIOS))
    assert found["bw10_mhz"] == pytest.approx(target / 1e6, abs=2)
    assert (found["bw10_mhz"] >= limits()["bandwidth"]["min"]) == (target > 300e6)


@pytest.mark.parametrize("target", [955e6, 965e6])
def test_band_high_edge_row_either_side(target):
    slot = slot_for(target, "high")
    found = measure.figures(train(staircase(slot=slot)), Plan(slot, RATIOS))
    assert found["f_hi_mhz"] == pytest.approx(target / 1e6, abs=2)
    assert (found["f_hi_mhz"] > limits()["band_high_edge"]["max"]) == (target > 960e6)


@pytest.mark.parametrize("margin", [0.2, -0.2])
def test_psd_margin_row_either_side(margin):
    lines = np.arange(1, 2000) / PERIOD
    unit = 2 * np.abs(staircase_spectrum(lines) / PERIOD) ** 2 / 50
    amplitude = math.sqrt(10 ** ((-41.3 - margin) / 10) * 1e-3 / unit.max())
    found = measure.figures(train(staircase(amplitude * RATIOS)), PLAN)
    assert found["psd_margin_db"] == pytest.approx(margin, abs=0.1)
    assert (found["psd_margin_db"] >= limits()["psd_margin"]["min"]) == (margin > 0)


# the measurement's own limits

@pytest.mark.parametrize("skew, fault", [(0.009, False), (0.011, True)])
def test_trig_period_tolerance(skew, fault):
    edges = FIRST + PERIOD * np.arange(16)
    edges[9:] += skew * PERIOD
    record = train(trig_edges=edges)
    if fault:
        with pytest.raises(MeasureError, match="not uniform"):
            measure.figures(record, PLAN)
    else:
        assert "vpp_mv" in measure.figures(record, PLAN)


@pytest.mark.parametrize("count, fault", [(16, False), (15, True)])
def test_trig_edge_count(count, fault):
    edges = measure.trig_edges(*_trig_of(count))
    if fault:
        with pytest.raises(MeasureError, match="TRIG edges"):
            measure.trig_period(edges)
    else:
        assert measure.trig_period(edges) == pytest.approx(PERIOD)


def _trig_of(count):
    t = np.sort(np.concatenate([np.arange(0, 2e-6, 0.5e-9), FIRST + PERIOD * np.arange(count) + 50e-12]))
    corners = [(-1.0, 0.0)]
    for edge in FIRST + PERIOD * np.arange(count):
        corners += [(edge - 50e-12, 0.0), (edge + 50e-12, 1.8), (edge + 4.95e-9, 1.8), (edge + 5.05e-9, 0.0)]
    times, values = zip(*(corners + [(1.0, 0.0)]))
    return t, np.interp(t, times, values)


def test_trig_edges_are_interpolated_midpoints():
    t, v = _trig_of(16)
    assert measure.trig_edges(t, v) == pytest.approx(FIRST + PERIOD * np.arange(16), abs=1e-15)


def test_flat_trig_has_no_edges():
    assert measure.trig_edges(np.arange(5.0), np.ones(5)).size == 0


@pytest.mark.parametrize("before, fault", [(5.1e-9, False), (4.9e-9, True)])
def test_lead_in_before_the_first_edge(before, fault):
    record = train(before=before)
    if fault:
        with pytest.raises(MeasureError, match="before the first TRIG edge"):
            measure.figures(record, PLAN)
    else:
        assert "vpp_mv" in measure.figures(record, PLAN)


@pytest.mark.parametrize("after, fault", [(0.1e-9, False), (-0.1e-9, True)])
def test_record_of_16_periods(after, fault):
    record = train(after=after, pol_high=False)
    if fault:
        with pytest.raises(MeasureError, match="periods after the first TRIG edge"):
            measure.figures(record, PLAN)
    else:
        assert "vpp_mv" in measure.figures(record, PLAN)


@pytest.mark.parametrize("period, fault", [(29.9e-9, True), (30.1e-9, False)])
def test_short_period_either_side(period, fault):
    # a pulse's windows take 30 ns after its TRIG edge
    record = train(period=period, fine=20e-9)
    if fault:
        with pytest.raises(MeasureError, match="no room"):
            measure.figures(record, PLAN)
    else:
        assert "vpp_mv" in measure.figures(record, PLAN)


def test_clean_pulse_end_withholds_the_ringing():
    # a sharp staircase on a flat baseline rings not at all, and -inf must never print
    notes = []
    found = measure.figures(train(sharp(tau=0)), PLAN, note=notes.append)
    assert "ringing_db" not in found
    assert "lobe_err_pct" in found
    assert any("ringing_db withheld" in text for text in notes)


def test_figures_come_in_print_order():
    found = measure.figures(train(), PLAN)
    assert list(found) == list(measure.ORDER)


# reading

def test_record_reads_back(tmp_path):
    record = train()
    read = measure.read_record(write_record(tmp_path / "pulse.dat", record))
    assert set(read) == set(measure.COLUMNS)
    assert read["load"] == pytest.approx(record["load"], rel=1e-7, abs=1e-15)


HEADER = " time load trig pol idd vbp_big vbp_small vbn_big vbn_small\n"
ZEROS = " 0 0 0 0 0 0 0 0 0\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (HEADER, "no data"),
    (" time load trig pol idd vbp_big vbp_small vbn_big\n 0 0 0 0 0 0 0 0\n", "lacks vbn_small"),
    (HEADER + ZEROS + " 1 0 0 0 0 0 0 0\n", "line 3"),
    (HEADER + ZEROS + " 1 0 0 x 0 0 0 0 0\n", "not a number"),
    (HEADER + ZEROS + " 1 nan 0 0 0 0 0 0 0\n", "not finite"),
    (HEADER + " 1 0 0 0 0 0 0 0 0\n" + ZEROS, "time decreases"),
    (" time" + HEADER, "repeats"),
])
def test_record_faults(tmp_path, text, message):
    path = tmp_path / "pulse.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_record(path)


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_record(tmp_path / "none.dat")


def test_plan_reads_signed_ratios_in_slot_order(tmp_path):
    path = write_plan(tmp_path / "plan.json")
    plan = json.loads(path.read_text())
    plan["lobes"].reverse()
    path.write_text(json.dumps(plan))
    read = measure.read_plan(path)
    assert read.slot == pytest.approx(1e-9)
    assert read.ratios == pytest.approx(RATIOS)


@pytest.mark.parametrize("text, message", [
    ("{", "not JSON"),
    ('{"lobes": []}', "lacks"),
    ('{"slot_ns": 1, "lobes": [{"slot": 0, "sign": 1}]}', "lacks"),
    ('{"slot_ns": -1, "lobes": [{"slot": 0, "sign": 1, "planned_ratio": 1}]}', "positive"),
    ('{"slot_ns": 1, "lobes": [{"slot": 0, "sign": 2, "planned_ratio": 1}]}', "sign"),
    ('{"slot_ns": 1, "lobes": [{"slot": 0, "sign": 1, "planned_ratio": 0}]}', "planned_ratio must be positive"),
    ('{"slot_ns": 1, "lobes": [{"slot": 0, "sign": -1, "planned_ratio": -0.4}]}', "planned_ratio must be positive"),
    ('{"slot_ns": 1, "lobes": [{"slot": 0, "sign": 1, "planned_ratio": 1}, '
     '{"slot": 1, "sign": 1, "planned_ratio": 1}]}', "alternate"),
    ('[1, 2]', "lacks"),
    ('{"slot_ns": 1, "lobes": [{"slot": 0, "sign": 1, "planned_ratio": 1}, '
     '{"slot": 0, "sign": -1, "planned_ratio": 1}]}', "share a slot"),
])
def test_plan_faults(tmp_path, text, message):
    path = tmp_path / "plan.json"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_plan(path)


# pulses after the 16 periods

def appended(last_shape, last_sign=-1, after=40e-9):
    shapes = [sharp()] * 16 + [last_shape]
    return train(shapes, polarity=[1] * 16 + [last_sign], trig_edges=FIRST + PERIOD * np.arange(17), after=after)


def test_pulse_after_the_record_counts_in_the_pulse_figures():
    plain = measure.figures(train(sharp()), PLAN)
    found = measure.figures(appended(sharp(AMP * RATIOS * [1.2, 1, 1, 1])), PLAN)
    assert found["lobe_err_pct"] > 10
    assert plain["lobe_err_pct"] < 1
    for name in ("bw10_mhz", "f_lo_mhz", "f_hi_mhz", "psd_margin_db", "idd_avg_ma"):
        assert found[name] == pytest.approx(plain[name], abs=1e-6), name


def test_pulse_after_the_record_with_pol_stuck_low():
    # POL is high but the pulse comes out plain, as with a stuck polarity mux
    found = measure.figures(appended(sharp(-AMP * RATIOS)), PLAN)
    assert "lobe_err_pct" not in found and "ringing_db" not in found
    assert found["vpp_mv"] == pytest.approx(2e3 * AMP, rel=0.01)


@pytest.mark.parametrize("after, whole", [(25e-9, False), (30.5e-9, True)])
def test_pol_high_pulse_cut_off_by_the_record_end(after, whole):
    # 17 TRIG edges, the record ending 25 ns after the last one cuts the POL-high pulse's windows
    notes = []
    found = measure.figures(appended(sharp(), after=after), PLAN, note=notes.append)
    plain = measure.figures(train(sharp()), PLAN)
    assert ("lobe_err_pct" in found) == whole
    assert ("lobe_peak_err_pct" in found) == whole
    for name in ("bw10_mhz", "vpp_mv", "ringing_db", "bias_kick_mv", "idd_avg_ma", "psd_margin_db"):
        assert found[name] == pytest.approx(plain[name], rel=1e-6), name
    if whole:
        assert notes == []
    else:
        assert any("left out" in text for text in notes)
        assert any("POL-high pulse is cut off" in text for text in notes)


def test_missing_pol_high_pulse_withholds_the_lobe_figures():
    notes = []
    found = measure.figures(train(sharp(), pol_high=False), PLAN, note=notes.append)
    assert not {"lobe_err_pct", "lobe_peak_err_pct"} & set(found)
    assert {"vpp_mv", "ringing_db", "bw10_mhz"} <= set(found)
    assert notes == ["lobe figures withheld: the POL-high pulse is missing"]


def test_pol_read_after_the_trig_edge():
    # POL rising together with TRIG is read as high, since it is sampled 1 ns after the edge
    polarity = [1] * 16
    polarity[3] = -1
    record = train(sharp(), polarity=polarity, pol_high=False)
    edge = FIRST + 3 * PERIOD
    record["pol"] = np.where((record["time"] >= edge) & (record["time"] < edge + 40e-9), 1.8, 0.0)
    assert "lobe_err_pct" in measure.figures(record, PLAN)
    record["pol"] = np.zeros_like(record["time"])
    assert "lobe_err_pct" not in measure.figures(record, PLAN)


def test_flat_load_withholds_the_spectrum_figures():
    record = train(sharp(np.zeros(4)))
    notes = []
    found = measure.figures(record, PLAN, note=notes.append)
    assert not {"bw10_mhz", "f_lo_mhz", "f_hi_mhz", "sidelobe_margin_db", "psd_margin_db"} & set(found)
    assert found["vpp_mv"] == 0
    assert "band figures withheld: the load carries no power" in notes
    assert "psd_margin_db withheld: the load carries no power" in notes
