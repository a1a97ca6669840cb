import math
import tomllib

import numpy as np
import pytest
from numpy.polynomial import hermite
from scipy.signal import lfilter

from benchrun import ROOT
from klomp import devices, pulse
from klomp.kit import KlompError

# the slot table of the plan, T in ns: peak, low edge, high edge, bandwidth in MHz
TABLE = {
    0.7: (635, 335, 967, 632),
    0.8: (557, 294, 848, 554),
    1.0: (447, 236, 680, 444),
    1.2: (373, 197, 567, 370),
}
LEVELS = [-0.436121, 1.0, -1.0, 0.436121]


def gauss_derivative(order, x):
    # d^n/dt^n exp(-t^2/2) = (-1)^n He_n(t) exp(-t^2/2), with He_n(t) = 2^(-n/2) H_n(t/sqrt 2)
    coefficients = [0] * order + [1]
    return (-1) ** order * 2 ** (-order / 2) * hermite.hermval(x / math.sqrt(2), coefficients) * np.exp(-x**2 / 2)


# shape

def test_zeros_and_peaks_against_hermite_roots():
    shape = pulse.shape(5)
    zeros = np.sort(math.sqrt(2) * hermite.hermroots([0] * 5 + [1]))
    peaks = np.sort(math.sqrt(2) * hermite.hermroots([0] * 6 + [1]))

    assert shape["zeros"] == pytest.approx(zeros, abs=1e-9)
    assert shape["peaks"] == pytest.approx(peaks, abs=1e-9)
    assert shape["values"] == pytest.approx(gauss_derivative(5, peaks), rel=1e-9)


def test_published_zeros_and_peaks():
    shape = pulse.shape(5)
    assert [round(zero, 3) for zero in shape["zeros"]] == [-2.857, -1.356, 0.0, 1.356, 2.857]
    assert [round(peak, 3) for peak in shape["peaks"]] == [-3.324, -1.889, -0.617, 0.617, 1.889, 3.324]


def test_lobe_table():
    rows = pulse.lobe_table()
    peaks = np.sort(math.sqrt(2) * hermite.hermroots([0] * 6 + [1]))[1:-1]
    values = gauss_derivative(5, peaks)

    assert [row["slot"] for row in rows] == [0, 1, 2, 3]
    assert [row["sign"] for row in rows] == [-1, 1, -1, 1]
    assert [row["group"] for row in rows] == ["small", "big", "big", "small"]
    assert [row["side"] for row in rows] == ["NMOS", "PMOS", "NMOS", "PMOS"]
    assert [row["planned_ratio"] for row in rows] == pytest.approx(np.abs(values) / np.abs(values).max(), abs=1e-6)
    assert round(rows[0]["planned_ratio"], 4) == 0.4361
    assert pulse.end_lobe_ratio() == pytest.approx(0.061, abs=0.001)


def test_too_short_a_shape():
    with pytest.raises(KlompError, match="too few lobes"):
        pulse.kept_lobes(1)


# counts

def brute_counts(ratio, tolerance, limit=64):
    pairs = [(big, abs(small / big - ratio), small)
             for big in range(2, limit + 1, 2) for small in range(2, big, 2)
             if abs(small / big - ratio) <= tolerance * ratio]
    big, _, small = min(pairs)
    return small, big


def test_counts_of_the_plan():
    assert pulse.group_counts(0.436121) == (6, 14)
    assert brute_counts(0.436121, 0.02) == (6, 14)


@pytest.mark.parametrize("tolerance", [0.02, 0.1, 0.3])
def test_counts_against_brute_force(tolerance):
    for ratio in np.arange(0.05, 0.96, 0.01):
        assert pulse.group_counts(ratio, tolerance) == brute_counts(ratio, tolerance), ratio


def test_count_tolerance_edge():
    # 6/14 lies 1.99% under the first ratio and 2.01% under the second
    inside = (6 / 14) / (1 - 0.0199)
    outside = (6 / 14) / (1 - 0.0201)
    assert pulse.group_counts(inside) == (6, 14)
    assert pulse.group_counts(outside) != (6, 14)


def test_counts_refused():
    for ratio in (0, 1, 1.5, -0.2):
        with pytest.raises(KlompError):
            pulse.group_counts(ratio)
    with pytest.raises(KlompError, match="no even pair"):
        pulse.group_counts(0.436121, tolerance=0.001, limit=20)


# staircase spectrum

@pytest.mark.parametrize("slot_ns", sorted(TABLE))
def test_band_against_the_slot_table(slot_ns):
    band = pulse.staircase_band(slot_ns * 1e-9, LEVELS)
    peak, low, high, width = TABLE[slot_ns]

    assert band["peak"] / 1e6 == pytest.approx(peak, abs=1.5)
    assert band["f_lo"] / 1e6 == pytest.approx(low, abs=1.5)
    assert band["f_hi"] / 1e6 == pytest.approx(high, abs=1.5)
    assert band["bandwidth"] / 1e6 == pytest.approx(width, abs=1.5)
    assert band["f_hi"] / 1e6 == pytest.approx(680 / slot_ns, rel=0.03)


def sampled_spectrum(slot, tau, step=1e-12, count=400_000):
    """Frequencies and |S(f)|^2 of the staircase sampled every step through the pole (none for tau 0)."""
    time = np.arange(count) * step
    stairs = np.zeros(count)
    for index, level in enumerate(LEVELS):
        stairs[(time >= index * slot) & (time < (index + 1) * slot)] = level
    if tau:
        decay = math.exp(-step / tau)
        stairs = lfilter([1 - decay], [1, -decay], stairs)
    return np.fft.rfftfreq(count, step), np.abs(np.fft.rfft(stairs) * step) ** 2


def test_staircase_power_against_sampled_fft():
    # second method: FFT of the staircase sampled at 1 ps through the same pole
    slot, tau = 1e-9, 80e-12
    freq, power = sampled_spectrum(slot, tau, count=200_000)
    chosen = (freq > 50e6) & (freq < 2e9)

    closed = pulse.staircase_power(freq[chosen], slot, LEVELS, tau)
    assert power[chosen] == pytest.approx(closed, rel=0.02, abs=1e-4 * closed.max())


@pytest.mark.parametrize("tau, expected", [(0.0, -0.06), (80e-12, 1.6)])
def test_sidelobe_margin_against_sampled_fft(tau, expected):
    # second method: the largest point of a 1 ps staircase's FFT above 1.1 GHz, past the main lobe's null
    freq, power = sampled_spectrum(1e-9, tau)
    chosen = (freq > 1.1e9) & (freq < 8e9)
    peak = power[(freq > 100e6) & (freq < 1e9)].max()
    theirs = -10 - 10 * np.log10(power[chosen].max() / peak)
    ours = pulse.staircase_band(1e-9, LEVELS, tau)["sidelobe_margin_db"]
    assert ours == pytest.approx(theirs, abs=0.03)
    assert ours == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("tau", [0.0, 80e-12])
def test_band_edges_against_sampled_fft(tau):
    # outermost points at or above -10 dB of a 1 ps staircase's FFT
    freq, power = sampled_spectrum(1e-9, tau)
    over = freq[(power >= power.max() / 10) & (freq < 5e9)]
    band = pulse.staircase_band(1e-9, LEVELS, tau)
    assert band["f_lo"] == pytest.approx(over[0], abs=5e6)
    assert band["f_hi"] == pytest.approx(over[-1], abs=5e6)
    assert (band["f_hi"] > 1.4e9) == (tau == 0)


def test_band_reaching_dc():
    # a DC part keeps the low side within 10 dB of the peak down to DC
    assert pulse.staircase_band(1e-9, [0.3, 1, -1, 0.3])["f_lo"] == 0.0
    assert 0 < pulse.staircase_band(1e-9, [0.5, 1, -1, 0])["f_lo"] < 20e6
    with pytest.raises(KlompError, match="end of the search range"):
        pulse.staircase_band(1e-9, [-1, -1, -1, -1])


# slot window

def test_window_edges():
    shortest, longest = pulse.slot_window(LEVELS)

    assert pulse.staircase_band(shortest, LEVELS)["f_hi"] == pytest.approx(960e6, abs=0.1e6)
    assert pulse.staircase_band(longest, LEVELS)["bandwidth"] == pytest.approx(300e6, abs=0.1e6)
    assert shortest * 1e9 == pytest.approx(0.71, abs=0.01)
    assert longest * 1e9 == pytest.approx(1.48, abs=0.01)


def test_window_just_inside_and_outside():
    shortest, longest = pulse.slot_window(LEVELS)
    band = lambda slot: pulse.staircase_band(slot, LEVELS)

    assert pulse.band_fits(band(shortest * 1.01))
    assert not pulse.band_fits(band(shortest * 0.99))
    assert pulse.band_fits(band(longest * 0.99))
    assert not pulse.band_fits(band(longest * 1.01))


def test_band_fits_each_limit():
    good = {"f_lo": 236e6, "f_hi": 680e6, "bandwidth": 444e6}
    assert pulse.band_fits(good)
    assert not pulse.band_fits({**good, "f_hi": 960.1e6, "bandwidth": 724.1e6})
    assert pulse.band_fits({**good, "f_hi": 959.9e6, "bandwidth": 723.9e6})
    assert not pulse.band_fits({**good, "bandwidth": 299.9e6})
    assert pulse.band_fits({**good, "bandwidth": 300.1e6})
    assert not pulse.band_fits({**good, "f_lo": -1.0})


def test_limits_are_the_specification():
    limits = tomllib.loads((ROOT / "signoff/ipg.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert rows["bandwidth"]["min"] * 1e6 == pulse.MIN_BANDWIDTH
    assert rows["band_low_edge"]["min"] * 1e6 == pulse.BAND[0]
    assert rows["band_high_edge"]["max"] * 1e6 == pulse.BAND[1]


def test_slot_range_over_corners_and_trim():
    # +/-9% over the corners, 1/1.28 to 1/0.82 over the trim
    short, long = pulse.slot_range(1.05e-9)
    assert short == pytest.approx(1.05e-9 * 0.91 / 1.28)
    assert long == pytest.approx(1.05e-9 * 1.09 / 0.82)


def test_one_ns_leaves_the_short_end_at_the_edge():
    shortest, longest = pulse.slot_window(LEVELS)
    short, _ = pulse.slot_range(1.0e-9)
    assert short < 0.715e-9
    assert short / shortest - 1 < 0.01
    assert pulse.staircase_band(short, LEVELS)["f_hi"] > 950e6


def test_chosen_slot_keeps_both_ends_inside():
    window = pulse.slot_window(LEVELS)
    centre, slot = pulse.choose_slot(window)
    short, long = pulse.slot_range(slot)
    assert slot == pytest.approx(1.05e-9)
    assert short / window[0] - 1 > 0.04
    assert window[1] / long - 1 > 0.04
    # the range is centred geometrically: short/shortest equals longest/long at the centre
    low, high = pulse.slot_range(centre)
    assert low / window[0] == pytest.approx(window[1] / high)
    for end in (short, long):
        assert pulse.band_fits(pulse.staircase_band(end, LEVELS))


def test_slot_choice_refused_when_the_range_does_not_fit():
    # the range spans a factor of 1.87, so a window of 1.8 cannot hold it
    with pytest.raises(KlompError, match="outside the window"):
        pulse.choose_slot((1.0e-9, 1.8e-9))
    assert pulse.choose_slot((0.6e-9, 1.2e-9))[1] == pytest.approx(0.85e-9)


def test_window_beyond_the_search_range_is_refused():
    with pytest.raises(KlompError, match="end of the search range"):
        pulse.slot_window(LEVELS, shortest=0.8e-9)
    with pytest.raises(KlompError, match="no slot width"):
        pulse.slot_window(LEVELS, shortest=2e-9, longest=4e-9)


def test_window_with_ideal_steps_is_set_by_the_sidelobe():
    # with ideal steps the first sidelobe near 1.48/T stands over -10 dB, so the high edge is
    # the sidelobe's and 960 MHz is reached at T near 1.5 GHz ns / 0.96 GHz
    shortest, _ = pulse.slot_window(LEVELS, tau=0)
    band = pulse.staircase_band(shortest, LEVELS, tau=0)
    assert band["f_hi"] == pytest.approx(960e6, abs=0.1e6)
    assert band["f_hi"] * shortest == pytest.approx(1.503, abs=0.01)
    assert band["sidelobe_margin_db"] < 0


def test_shape_index():
    rows = pulse.lobe_table()
    # peaks -1.889, -0.617, 0.617, 1.889 sigma on slot centres -1.5, -0.5, 0.5, 1.5 ns
    hand = (1.889176 * 1.5 + 0.616707 * 0.5) / (1.889176**2 + 0.616707**2) * 1e-9
    assert pulse.shape_index(1e-9, rows) == pytest.approx(hand, rel=1e-5)
    assert pulse.shape_index(1e-9, rows) * 1e9 == pytest.approx(0.7956, abs=1e-4)


# plan

def test_plan():
    content = pulse.plan()

    assert content["groups"] == {"big": 14, "small": 6}
    assert [round(row["planned_ratio"], 4) for row in content["lobes"]] == [0.4361, 1.0, 1.0, 0.4361]
    assert "count" not in str(content["lobes"])
    assert content["slot_ns"] == 1.05
    assert content["slot_window_ns"][0] < content["slot_range_ns"][0]
    assert content["slot_range_ns"][1] < content["slot_window_ns"][1]
    assert min(content["slot_spare_pct"]) > 4
    assert content["shape"]["sigma_ns"] == pytest.approx(0.7956 * 1.05, abs=1e-4)
    assert content["delay_row"] == {"stages": 5, "stage_delay_ns": 1.05}
    assert content["unit_current_ua"] == 220.0
    assert content["lobe_current_ma"] == {"big": 3.08, "small": 1.32}
    assert content["band_mhz"]["f_hi"] == pytest.approx(679.6 / 1.05, abs=1.5)
    margins = content["sidelobe_margin_db"]
    assert set(margins) == {"nominal", "trim_short", "trim_long", "range_short", "range_long"}
    assert margins["trim_long"] < margins["nominal"] < margins["trim_short"]


def test_plan_sizes_come_from_the_size_table():
    for role, size in pulse.plan()["devices"].items():
        entry = devices.lookup(size["device"], size["w"], size["l"], size["nf"])
        assert entry in devices.SIZE_TABLE, role
    assert pulse.plan()["devices"]["unit_sink"]["fingers"] == 11
    assert pulse.plan()["devices"]["diode_n"]["fingers"] == 8


def test_decoupling_against_hand_calculation():
    lines = pulse.plan()["bias"]["decoupling_min_pf"]
    # 14 cells of 4 fC on VBP and of 6 fC on VBN, held to 5 mV
    assert lines["VBP_BIG"] == pytest.approx(14 * 4e-15 / 5e-3 * 1e12)
    assert lines["VBN_BIG"] == pytest.approx(16.8)
    assert lines["VBP_SMALL"] == pytest.approx(4.8)
    assert lines["VBN_SMALL"] == pytest.approx(7.2)
    assert pulse.plan()["bias"]["diode_current_ua"] == 160.0


def test_figure_code_reads_the_plan(tmp_path):
    from klomp import measure
    path = tmp_path / "plan.json"
    pulse.write_plan(path)
    plan = measure.read_plan(path)
    assert plan.slot == pytest.approx(1.05e-9)
    assert plan.ratios == pytest.approx([-0.436121, 1, -1, 0.436121])
