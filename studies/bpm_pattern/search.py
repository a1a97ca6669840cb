#!/usr/bin/env python3
"""Polarity pattern of 16 pulses that lowers the worst 1 MHz window of the impulse train."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from klomp import pulse  # noqa: E402
from klomp.files import replace_whole  # noqa: E402
from klomp.kit import KlompError  # noqa: E402
from klomp.measure import largest_window  # noqa: E402

PATTERN = HERE / "pattern.json"
FIGURE = HERE / "spectrum.png"
WRITTEN_BY = "studies/bpm_pattern/search.py"

PULSES = 16
PRF_PERIOD = 100e-9
RECORD = PULSES * PRF_PERIOD
LOAD = 50.0
WINDOW = 1e6
LIMIT_DBM = -41.3
TOP = 5e9
KEEP = 0.01
TIE = 1e-9
CHUNK = 4096
PLOT_RANGE = (0.0, 1.2e9)

KEYS = ("written_by", "pol", "code", "ties", "reduction_db", "plain_margin_db", "pattern_margin_db",
        "slot_ns", "tau_ps", "levels_mv")
DECIMALS = 3


@dataclass(frozen=True)
class Pulse:
    slot: float
    tau: float
    levels: tuple


@lru_cache(maxsize=None)
def nominal():
    """The plan's staircase in volts into 50 ohm: every lobe is its group's cell count times the unit current."""
    plan = pulse.plan()
    unit = plan["unit_current_ua"] * 1e-6
    levels = tuple(row["sign"] * plan["groups"][row["group"]] * unit * LOAD for row in plan["lobes"])
    return Pulse(plan["slot_ns"] * 1e-9, plan["tau_ps"] * 1e-12, levels)


# line spectrum

def lines(top=TOP):
    """Harmonic numbers and frequencies of the lines of a 16-pulse record, up to top."""
    harmonics = np.arange(1, int(math.floor(top * RECORD)) + 1)
    return harmonics, harmonics / RECORD


def pulse_power(freq, shape=None):
    shape = shape or nominal()
    return pulse.staircase_power(freq, shape.slot, shape.levels, shape.tau)


def pattern_bits(codes):
    codes = np.atleast_1d(np.asarray(codes, dtype=np.int64))
    return (codes[:, None] >> np.arange(PULSES)) & 1


def pattern_gain(codes):
    """|D_r|^2 for r = 0..15, one row a code; bit k set means pulse k is inverted."""
    signs = 1 - 2 * pattern_bits(codes)
    k = np.arange(PULSES)
    phasors = np.exp(-2j * np.pi * np.outer(k, k) / PULSES)
    return np.abs(signs @ phasors) ** 2


def line_powers(gain, harmonics, spectrum):
    """One-sided power of every line into 50 ohm in W, one row a pattern."""
    coefficient = spectrum / RECORD ** 2
    return 2 * coefficient * gain[:, harmonics % PULSES] / LOAD


def worst_window(freq, power, width=WINDOW):
    """Largest sum of line powers in a window [f, f + width) over the last axis; freq must ascend."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if freq.ndim != 1 or power.shape[-1] != len(freq) or not len(freq):
        raise KlompError("worst_window needs one power for each line frequency")
    if np.any(np.diff(freq) <= 0):
        raise KlompError("line frequencies must ascend")
    return largest_window(freq, power, width)


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def margin(watts):
    return LIMIT_DBM - float(dbm(watts))


# search

def kept_lines(top=TOP):
    # A pattern's |D_r|^2 averages 16 over r, so every pattern has a line of
    # about 16 |S_peak|^2 within 5 MHz of the peak, while a window of lines under
    # 1% of the peak holds at most 2 x 0.01 x 256 = 5.1 |S_peak|^2; dropping those
    # lines therefore never moves any pattern's worst window.
    harmonics, freq = lines(top)
    spectrum = pulse_power(freq)
    keep = spectrum > KEEP * spectrum.max()
    return harmonics[keep], freq[keep], spectrum[keep]


def worst_of(codes, harmonics, freq, spectrum):
    return worst_window(freq, line_powers(pattern_gain(codes), harmonics, spectrum))


@lru_cache(maxsize=None)
def search():
    harmonics, freq, spectrum = kept_lines()
    worst = np.empty(1 << PULSES)
    for start in range(0, len(worst), CHUNK):
        codes = np.arange(start, start + CHUNK)
        worst[start:start + CHUNK] = worst_of(codes, harmonics, freq, spectrum)

    # equal up to rounding across cyclic shifts, negations and reversals
    least = worst.min()
    tied = np.nonzero(worst <= least * (1 + TIE))[0]
    code = int(tied[0])
    plain = float(worst[0])
    shape = nominal()
    return {
        "written_by": WRITTEN_BY,
        "pol": [int(bit) for bit in pattern_bits(code)[0]],
        "code": code,
        "ties": len(tied),
        "reduction_db": round(10 * math.log10(plain / worst[code]), DECIMALS),
        "plain_margin_db": round(margin(plain), DECIMALS),
        "pattern_margin_db": round(margin(worst[code]), DECIMALS),
        "slot_ns": round(shape.slot * 1e9, DECIMALS),
        "tau_ps": round(shape.tau * 1e12, DECIMALS),
        "levels_mv": [round(level * 1e3, DECIMALS) for level in shape.levels],
    }


# pattern file

def load_pattern(path=PATTERN):
    path = Path(path)
    try:
        content = json.loads(path.read_text())
    except FileNotFoundError:
        raise KlompError(f"pattern file {path} does not exist") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KlompError(f"pattern file {path} is not JSON: {error}") from None
    if not isinstance(content, dict):
        raise KlompError(f"pattern file {path} does not hold a JSON object")
    missing = [key for key in KEYS if key not in content]
    if missing:
        raise KlompError(f"pattern file {path} lacks {', '.join(missing)}")
    pol = content["pol"]
    bits = isinstance(pol, list) and all(type(bit) is int and bit in (0, 1) for bit in pol)
    if not bits or len(pol) != PULSES:
        raise KlompError(f"pattern file {path}: pol must be a list of {PULSES} entries of 0 or 1")
    return content


def differences(stored, fresh):
    """Keys whose stored value differs from a fresh search by more than rounding."""
    slack = 0.6 * 10 ** -DECIMALS
    found = []
    for key in KEYS:
        if key in ("written_by", "pol", "code", "ties"):
            if stored[key] != fresh[key]:
                found.append(key)
            continue
        ours = np.atleast_1d(np.asarray(stored[key], dtype=float))
        theirs = np.atleast_1d(np.asarray(fresh[key], dtype=float))
        if ours.shape != theirs.shape or np.any(np.abs(ours - theirs) > slack):
            found.append(key)
    return found


def write_pattern(path, content):
    text = "{\n" + ",\n".join(f" {json.dumps(key)}: {json.dumps(content[key])}" for key in KEYS) + "\n}\n"
    replace_whole(path, text)


# figure

def plot(content, path=FIGURE):
    harmonics, freq = lines(PLOT_RANGE[1] + WINDOW)
    spectrum = pulse_power(freq)
    inside = freq < PLOT_RANGE[1]
    bits = "".join(str(bit) for bit in content["pol"])
    figure, axis = plt.subplots(figsize=(8, 4.2))
    for code, label, colour in ((0, "plain train", "tab:red"), (content["code"], f"pattern {bits}", "tab:blue")):
        power = line_powers(pattern_gain(code), harmonics, spectrum)[0]
        window = np.array([power[(freq >= f) & (freq < f + WINDOW)].sum() for f in freq[inside]])
        shown = window > 0
        if code == 0:
            axis.vlines(freq[inside][shown] / 1e6, -90, dbm(window[shown]), color=colour, linewidth=0.7,
                        label=label)
        else:
            axis.plot(freq[inside][shown] / 1e6, dbm(window[shown]), color=colour, linewidth=0.8, label=label)
    axis.axhline(LIMIT_DBM, color="black", linestyle="--", label=f"{LIMIT_DBM} dBm/MHz")
    axis.set_xlim(PLOT_RANGE[0] / 1e6, PLOT_RANGE[1] / 1e6)
    axis.set_ylim(-80, -30)
    axis.set_xlabel("window start, MHz")
    axis.set_ylabel("power in 1 MHz from that line, dBm")
    axis.set_title(f"16-pulse record at 10 MHz, levels {', '.join(f'{v:g}' for v in content['levels_mv'])} mV, "
                   f"{content['tau_ps']:g} ps pole", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare pattern.json with a fresh search")
    args = parser.parse_args(argv)

    fresh = search()
    if args.check:
        try:
            stored = load_pattern(PATTERN)
        except KlompError as error:
            print(error, file=sys.stderr)
            return 1
        changed = differences(stored, fresh)
        if changed:
            print(f"{PATTERN.name} differs from a fresh search in {', '.join(changed)}", file=sys.stderr)
            return 1
        print(f"{PATTERN.name} matches a fresh search")
        return 0

    write_pattern(PATTERN, fresh)
    plot(fresh)
    bits = "".join(str(bit) for bit in fresh["pol"])
    print(f"pattern {bits} (code {fresh['code']}, {fresh['ties']} tied), reduction {fresh['reduction_db']} dB, "
          f"margin {fresh['plain_margin_db']} dB plain, {fresh['pattern_margin_db']} dB with the pattern")
    return 0


if __name__ == "__main__":
    sys.exit(main())
