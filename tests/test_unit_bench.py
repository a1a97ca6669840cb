import pytest

from benchrun import ROOT, run_bench

STANDIN = ROOT / "tests/cases/unit_standin.sp"


def figures_for(tmp_path, ip, current_n):
    params = f".param standin_ip={ip}u standin_in={current_n}u"
    figures, run = run_bench("benches/unit.sp", [STANDIN], tmp_path, params=params)
    assert run.returncode == 0, run.stdout[-1500:] + run.stderr[-1500:]
    return figures


@pytest.mark.parametrize("ip, current_n, expected", [
    (208.4, 200.0, 4.2),     # just past the 4% row, PMOS high
    (200.0, 208.4, 4.031),   # just past, NMOS high
    (207.9, 200.0, 3.95),    # just inside
])
def test_pn_error_both_orders(tmp_path, ip, current_n, expected):
    figures = figures_for(tmp_path, ip, current_n)
    assert figures["ip_ua"] == pytest.approx(ip, rel=1e-4)
    assert figures["in_ua"] == pytest.approx(current_n, rel=1e-4)
    assert figures["pn_err_pct"] == pytest.approx(expected, abs=0.002)
    assert (figures["pn_err_pct"] > 4) == (expected > 4)


def test_wrong_sense_fails_the_row(tmp_path):
    figures = figures_for(tmp_path, -220.0, -220.0)
    assert figures["pn_err_pct"] == 1000


def test_missing_cell_gives_no_figure(tmp_path):
    figures, run = run_bench("benches/unit.sp", [], tmp_path)
    assert "pn_err_pct" not in figures


def test_garbled_cell_gives_no_figure(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(STANDIN.read_text().replace("Bn OUT VSS I =", "Bn OUT VSS I ="[:-3]))
    figures, run = run_bench("benches/unit.sp", [garbled], tmp_path,
                             params=".param standin_ip=220u standin_in=220u")
    assert "pn_err_pct" not in figures or figures["pn_err_pct"] > 4
