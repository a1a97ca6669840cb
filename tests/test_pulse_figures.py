import math
import os
import subprocess
import sys

import numpy as np
import pytest

from benchrun import ROOT, figures_in
from klomp import measure
from klomp.measure import Plan
from test_measure import (AMP, LINE, PERIOD, PLAN, RATIOS, SLOT, closed_edges, closed_sidelobe_margin, staircase,
                          staircase_spectrum, train, write_plan, write_record)

NOT_LOBES = ["bw10_mhz", "f_lo_mhz", "f_hi_mhz", "sidelobe_margin_db", "vpp_mv", "bias_kick_mv", "idd_avg_ma",
             "psd_margin_db"]
LOBES = {"ringing_db", "lobe_err_pct", "lobe_peak_err_pct"}
HEADER = " time load trig pol idd vbp_big vbp_small vbn_big vbn_small\n"


def run(*args, cwd=ROOT, script="benches/pulse_figures.py", signoff_dir=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, script, *map(str, args)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    """Figures of a run that ended well, checking every stdout line is one."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    found = figures_in(result.stdout)
    assert len(found) == len(lines)
    return found


def record_run(tmp_path, record, plan=None):
    data = write_record(tmp_path / "pulse.dat", record)
    plan = plan or write_plan(tmp_path / "plan.json")
    return run("--data", data, "--plan", plan)


# normal runs

def test_every_figure_printed_in_order(tmp_path):
    record = train()
    found = printed(record_run(tmp_path, record))
    assert list(found) == list(measure.ORDER)
    expected = measure.figures(measure.read_record(tmp_path / "pulse.dat"), PLAN)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_defaults_come_from_signoff_dir(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "build").mkdir()
    write_record(folder / "pulse.dat", train())
    write_plan(tmp_path / "build/ipg_plan.json")
    found = printed(run(cwd=tmp_path, script=ROOT / "benches/pulse_figures.py", signoff_dir=folder))
    assert list(found) == list(measure.ORDER)


def test_pulse_without_its_last_lobe_keeps_the_other_figures(tmp_path):
    record = train(staircase(AMP * RATIOS * [1, 1, 1, 0]))
    result = record_run(tmp_path, record)
    found = printed(result)
    assert list(found) == NOT_LOBES
    assert "lobes (- + -)" in result.stderr


def test_long_first_slot_reaches_dc(tmp_path):
    record = train(staircase([-AMP * 0.4361], slot=50e-9), fine=60e-9)
    found = printed(record_run(tmp_path, record))
    assert list(found) == NOT_LOBES
    assert found["f_lo_mhz"] == 0
    assert found["bw10_mhz"] == found["f_hi_mhz"] > 0


def test_open_delay_row_prints_swing_and_band(tmp_path):
    # slot 0 held until TRIG falls, later slots never fire, so the big lines stay still
    record = train(staircase([-AMP * 0.4361], slot=5e-9), fine=10e-9)
    for name in ("vbp_big", "vbn_big"):
        record[name] = np.full_like(record["time"], record[name][0])
    result = record_run(tmp_path, record)
    found = printed(result)
    assert {"vpp_mv", "bw10_mhz", "f_lo_mhz", "f_hi_mhz", "idd_avg_ma"} <= set(found)
    assert not LOBES & set(found)
    assert "bias_kick_mv" not in found
    assert "vbp_big vbn_big constant" in result.stderr


@pytest.mark.parametrize("column, value, figure", [("idd", -0.5e-3, "idd_avg_ma"), ("vbp_small", 1.1, "bias_kick_mv")])
def test_withheld_figure_leaves_a_note(tmp_path, column, value, figure):
    record = train()
    record[column] = np.full_like(record["time"], value)
    result = record_run(tmp_path, record)
    found = printed(result)
    assert figure not in found
    assert set(found) == set(measure.ORDER) - {figure}
    assert f"note: {figure} withheld" in result.stderr


# input faults

def fault_case(name, tmp_path):
    """Arguments of a run with one input fault."""
    data, plan = tmp_path / "pulse.dat", write_plan(tmp_path / "plan.json")
    record = train() if name in ("missing column", "time backwards") else None
    if name == "missing file":
        return ["--data", tmp_path / "none.dat", "--plan", plan]
    if name == "empty file":
        data.write_text("")
    if name == "header only":
        data.write_text(HEADER)
    if name == "garbled number":
        data = ROOT / "tests/cases/pulse_garbled.dat"
    if name == "missing column":
        write_record(data, record, [column for column in measure.COLUMNS if column != "vbn_big"])
    if name == "time backwards":
        record["time"][5000], record["time"][5001] = record["time"][5001], record["time"][5000]
        write_record(data, record)
    if name == "15 TRIG edges":
        write_record(data, train(trig_edges=20e-9 + PERIOD * np.arange(15)))
    if name == "record short":
        write_record(data, train(after=-1e-9, pol_high=False))
    if name == "TRIG period uneven":
        edges = 20e-9 + PERIOD * np.arange(16)
        edges[8:] += 0.02 * PERIOD
        write_record(data, train(trig_edges=edges))
    if name == "short lead-in":
        write_record(data, train(before=4e-9))
    if name in ("missing plan", "garbled plan", "no SIGNOFF_DIR", "unknown option"):
        write_record(data, train())
    if name == "missing plan":
        plan = tmp_path / "none.json"
    if name == "garbled plan":
        plan.write_text('{"slot_ns": 1.0, "lobes": [{"slot": 0, "sign": -1}]}')
    if name == "no SIGNOFF_DIR":
        return ["--plan", plan]
    if name == "unknown option":
        return ["--data", data, "--plan", plan, "--corner", "tt"]
    return ["--data", data, "--plan", plan]


@pytest.mark.parametrize("name, message", [
    ("missing file", "cannot read"),
    ("empty file", "empty"),
    ("header only", "no data"),
    ("garbled number", "not a number"),
    ("missing column", "lacks vbn_big"),
    ("time backwards", "time decreases"),
    ("15 TRIG edges", "15 TRIG edges"),
    ("record short", "periods after the first TRIG edge"),
    ("TRIG period uneven", "not uniform"),
    ("short lead-in", "before the first TRIG edge"),
    ("missing plan", "cannot read plan"),
    ("garbled plan", "lacks"),
    ("no SIGNOFF_DIR", "SIGNOFF_DIR"),
    ("unknown option", "unrecognized"),
])
def test_input_fault_prints_no_figure(tmp_path, name, message):
    result = run(*fault_case(name, tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("pulse_figures: ")
    assert message in lines[0]


# through ngspice

def bench_load(f):
    """Load voltage per ampere into OUT of the deck's pad, DC block, 50 ohm and bias resistor."""
    s = 2j * np.pi * f
    branch = 1 / (50 + 1 / (s * 1e-9))
    return 50 * branch / (s * 0.5e-12 + branch + 1e-6)


def deck_spectrum(f):
    current = staircase_spectrum(f, AMP * RATIOS / 50, SLOT, tau=0) * np.sinc(f * 20e-12)
    return current * bench_load(f)


def test_ngspice_record_end_to_end(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/pulse_train.sp")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-1500:] + result.stderr[-1500:]
    found = printed(run("--data", tmp_path / "pulse.dat", "--plan", write_plan(tmp_path / "plan.json")))

    low, high, _ = closed_edges(lambda f: np.abs(deck_spectrum(f)) ** 2)
    assert found["f_lo_mhz"] * 1e6 == pytest.approx(low, abs=LINE)
    assert found["f_hi_mhz"] * 1e6 == pytest.approx(high, abs=LINE)

    # one period of the steady state, summed from its lines
    count = 2 ** 17
    lines = np.arange(1, count // 2) / PERIOD
    spectrum = np.zeros(count // 2 + 1, complex)
    spectrum[1:count // 2] = deck_spectrum(lines) / PERIOD * count
    wave = np.fft.irfft(spectrum, count)
    assert found["vpp_mv"] == pytest.approx(1e3 * np.ptp(wave), rel=0.02)
    assert found["idd_avg_ma"] == pytest.approx(1.8 / 2.4e3 * 1e3, rel=0.01)
    assert found["lobe_err_pct"] < 1

    # VBN_BIG takes 84 fC in 1 ns through 1 kohm and 16.8 pF, the largest of the four kicks
    tau = 1e3 * 16.8e-12
    assert found["bias_kick_mv"] == pytest.approx(84e-6 * 1e3 * -math.expm1(-1e-9 / tau) * 1e3, rel=0.01)

    assert found["sidelobe_margin_db"] == pytest.approx(closed_sidelobe_margin(deck_spectrum), abs=0.1)
