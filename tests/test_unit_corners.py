import pytest

from benchrun import hold, run_bench


# typical devices with the poly resistor of the NMOS diode at its high and low corner
@pytest.mark.parametrize("library, key", [("hh", "miss:unit_pn_res_high"), ("ll", "miss:unit_pn_res_low")])
def test_pn_at_resistor_corners(ipg_cell_netlist, tmp_path, library, key):
    figures, run = run_bench("benches/unit.sp", [ipg_cell_netlist], tmp_path, corner=library)
    assert run.returncode == 0 and "pn_err_pct" in figures, run.stdout[-1500:]
    ok = figures["pn_err_pct"] <= 4 and figures["pn_lobe_pct"] <= 4
    hold(key, ok, f"{library}: pn {figures['pn_err_pct']:.2f}%, at the lobe levels {figures['pn_lobe_pct']:.2f}%")
