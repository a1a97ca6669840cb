import importlib.util
import json

import numpy as np
import pytest

from benchrun import ROOT

from klomp import pulse
from klomp.kit import KlompError

spec = importlib.util.spec_from_file_location("bpm_search", ROOT / "studies/bpm_pattern/search.py")
search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search)

MHZ = 1e6
ARBITRARY = 0b0011010111100010


@pytest.fixture(scope="module")
def fresh():
    return search.search()


def sampled_record(code, step=10e-12):
    """The 16-pulse record sampled in time, each slot edge a step through the output pole."""
    shape = search.nominal()
    count = round(search.RECORD / step)
    time = np.arange(count) * step
    signs = 1 - 2 * search.pattern_bits(code)[0]
    steps = np.diff(np.concatenate([[0.0], shape.levels, [0.0]]))
    wave = np.zeros(count)
    for k, sign in enumerate(signs):
        for index, height in enumerate(steps):
            edge = k * search.PRF_PERIOD + index * shape.slot
            after = time >= edge
            wave[after] += sign * height * (1 - np.exp(-(time[after] - edge) / shape.tau))
    return wave


# committed pattern

def test_committed_pattern_matches_fresh_search(fresh):
    stored = search.load_pattern()
    assert search.differences(stored, fresh) == []
    assert stored["written_by"] == "studies/bpm_pattern/search.py"
    assert stored["code"] == sum(bit << k for k, bit in enumerate(stored["pol"]))


def test_reduction_near_flat_limit(fresh):
    assert 8.5 <= fresh["reduction_db"] <= 9.1
    assert fresh["pattern_margin_db"] == pytest.approx(fresh["plain_margin_db"] + fresh["reduction_db"], abs=2e-3)


def test_plain_margin_two_ways(fresh):
    assert search.nominal().levels == pytest.approx((-0.066, 0.154, -0.154, 0.066))

    # one line every 10 MHz, each 2 |S / T_prf|^2 / 50
    freq = np.arange(1, 500) * 10 * MHZ
    slot = search.nominal().slot
    single = 2 * pulse.staircase_power(freq, slot, (-0.066, 0.154, -0.154, 0.066), 80e-12) / 100e-9 ** 2 / 50
    margin = -41.3 - 10 * np.log10(single.max() / 1e-3)
    assert margin == pytest.approx(-6.5, abs=0.6)
    assert fresh["plain_margin_db"] == pytest.approx(margin, abs=2e-3)


def test_all_inverted_equals_plain():
    harmonics, freq, spectrum = search.kept_lines()
    plain, inverted = search.worst_of([0, 0xFFFF], harmonics, freq, spectrum)
    assert inverted == plain


def test_symmetric_images_tie(fresh):
    bits = np.array(fresh["pol"])
    images = []
    for shift in range(16):
        for flip in (0, 1):
            for order in (1, -1):
                image = np.roll(bits, shift)[::order] ^ flip
                images.append(int(sum(int(bit) << k for k, bit in enumerate(image))))
    harmonics, freq, spectrum = search.kept_lines()
    worst = search.worst_of(images, harmonics, freq, spectrum)
    assert worst == pytest.approx(worst[0], rel=1e-9)
    assert min(images) >= fresh["code"]
    assert fresh["ties"] >= len(set(images))


# line scaling

def test_line_scaling_against_fft():
    wave = sampled_record(ARBITRARY)
    spectrum = np.fft.rfft(wave) / len(wave)
    harmonics, freq = search.lines(1.2e9)
    expected = search.line_powers(search.pattern_gain(ARBITRARY), harmonics, search.pulse_power(freq))[0]
    measured = 2 * np.abs(spectrum[harmonics]) ** 2 / 50
    peak = int(np.argmax(expected))
    assert int(np.argmax(measured)) == peak
    assert 10 * np.log10(measured[peak] / expected[peak]) == pytest.approx(0, abs=0.1)


# worst window

def test_pair_beats_single_line():
    freq = np.array([100, 100.625, 200]) * MHZ
    assert search.worst_window(freq, [1.0, 1.0, 1.5]) == pytest.approx(2.0)


def test_lines_apart_never_summed():
    freq = np.array([0, 1.25, 2.5, 3.75]) * MHZ
    assert search.worst_window(freq, [1.0, 2.0, 1.5, 1.0]) == pytest.approx(2.0)

    # a line on the far edge belongs to the next window
    freq = np.arange(1, 200) / 1e-6
    assert search.worst_window(freq, np.ones(len(freq))) == pytest.approx(1.0)


def test_worst_pair_first_and_last():
    freq = np.array([10, 10.625, 20, 30, 30.625]) * MHZ
    first = [1.0, 1.0, 1.5, 0.9, 0.9]
    last = [0.9, 0.9, 1.5, 1.0, 1.0]
    assert search.worst_window(freq, first) == pytest.approx(2.0)
    assert search.worst_window(freq, last) == pytest.approx(2.0)
    assert search.worst_window(freq, np.array([first, last])) == pytest.approx([2.0, 2.0])


@pytest.mark.parametrize("freq, power", [
    ([1e6, 2e6, 3e6], [1.0, 1.0]),
    ([1e6, 3e6, 2e6], [1.0, 1.0, 1.0]),
    ([], []),
])
def test_worst_window_rejects_bad_lines(freq, power):
    with pytest.raises(KlompError):
        search.worst_window(freq, power)


# line restriction

def test_restriction_keeps_worst_window(fresh):
    harmonics, freq = search.lines(5e9)
    spectrum = search.pulse_power(freq)
    kept = search.kept_lines()
    assert len(kept[0]) < len(harmonics)
    for code in (0, fresh["code"], ARBITRARY):
        every = search.worst_of(code, harmonics, freq, spectrum)
        assert search.worst_of(code, *kept) == pytest.approx(every, rel=1e-12)


# check and load

def test_check_flags_changes(fresh):
    margin = fresh["plain_margin_db"]
    assert search.differences(dict(fresh, plain_margin_db=margin + 4e-4), fresh) == []
    assert search.differences(dict(fresh, plain_margin_db=margin + 0.01), fresh) == ["plain_margin_db"]
    assert search.differences(dict(fresh, code=fresh["code"] + 1), fresh) == ["code"]
    levels = list(fresh["levels_mv"][:3])
    assert search.differences(dict(fresh, levels_mv=levels), fresh) == ["levels_mv"]


def write(folder, content):
    path = folder / "pattern.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_load_pattern_reads_written_file(tmp_path, fresh):
    search.write_pattern(tmp_path / "pattern.json", fresh)
    assert search.load_pattern(tmp_path / "pattern.json") == fresh


@pytest.mark.parametrize("change", ["missing", "garbled", "list", "no key", "short", "long", "two", "true"])
def test_load_pattern_rejects_bad_files(tmp_path, fresh, change):
    content = dict(fresh)
    if change == "garbled":
        content = '{"pol": [1, 1, 0'
    elif change == "list":
        content = [content]
    elif change == "no key":
        del content["ties"]
    elif change == "short":
        content["pol"] = content["pol"][:15]
    elif change == "long":
        content["pol"] = content["pol"] + [0]
    elif change == "two":
        content["pol"] = [2] + content["pol"][1:]
    elif change == "true":
        content["pol"] = [True] + content["pol"][1:]
    path = tmp_path / "absent.json" if change == "missing" else write(tmp_path, content)
    with pytest.raises(KlompError):
        search.load_pattern(path)


@pytest.mark.parametrize("which", ["plain", "pattern"])
def test_margin_through_the_figure_code(fresh, which):
    # the pulse bench's own PSD measure on a sampled record must give the search's margin
    from klomp import measure
    code = 0 if which == "plain" else fresh["code"]
    freq, power = measure.line_power(sampled_record(code))
    expected = fresh["plain_margin_db"] if which == "plain" else fresh["pattern_margin_db"]
    assert measure.psd_margin_db(freq, power) == pytest.approx(expected, abs=0.1)
