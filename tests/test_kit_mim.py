import pytest

from klomp import kit
from klomp.kit import KlompError, mim_constants

CA = ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"
DW = ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n"


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """Points the kit's parameter file at one written under tmp_path; returns the writer."""
    path = tmp_path / "parameters_cap_nom.spice"
    monkeypatch.setattr(kit, "_kit_file", lambda *args: path)

    def write(text):
        path.write_text("* MIM parameters\n.param process_mc_factor = 0\n" + text)
        return path
    return write


# the kit's own files, by hand

@pytest.mark.parametrize("corner, area, delta", [
    ("nom", 2.0, 0.15),      # 2e-15 + 0, 1.5e-07 + 0
    ("low", 1.78, 0.055),    # 2e-15 - 2.2e-16, 1.5e-07 - 9.5e-08
    ("high", 2.23, 0.245),   # 2e-15 + 2.3e-16, 1.5e-07 + 9.5e-08
])
def test_kit_corners_by_hand(corner, area, delta):
    assert mim_constants("sky130A", corner) == (pytest.approx(area), pytest.approx(delta))


def test_nominal_is_the_default():
    assert mim_constants() == mim_constants("sky130A", "nom")


@pytest.mark.parametrize("corner", ["typ", "NOM", "", None])
def test_unknown_corner_is_refused(corner):
    with pytest.raises(KlompError, match="unknown MIM corner"):
        mim_constants("sky130A", corner)


def test_unknown_kit_is_refused():
    with pytest.raises(KlompError, match="kit 'nokit' not found"):
        mim_constants("nokit", "nom")


# copies of the file

def test_copy_reads_base_plus_step(fake_kit):
    fake_kit(CA.replace("0.0}", "-2.2e-16}") + DW.replace("0.0}", "9.5e-08}"))
    assert mim_constants("sky130A", "nom") == (pytest.approx(1.78), pytest.approx(0.245))


def test_copy_takes_spacing_around_the_sum(fake_kit):
    fake_kit(".param sw_cap_mim_ca={ 2e-15 + corner_factor * 1e-16 }\n"
             ".param  sw_cap_mim_dw  =  {1.5e-07+corner_factor*-5e-08}\n")
    assert mim_constants("sky130A", "nom") == (pytest.approx(2.1), pytest.approx(0.1))


@pytest.mark.parametrize("text, name", [(CA, "sw_cap_mim_dw"), (DW, "sw_cap_mim_ca"), ("", "sw_cap_mim_ca")])
def test_copy_missing_a_parameter_is_refused(fake_kit, text, name):
    fake_kit(text)
    with pytest.raises(KlompError, match=f"gives {name} 0 times"):
        mim_constants("sky130A", "nom")


@pytest.mark.parametrize("text, name", [(CA + CA + DW, "sw_cap_mim_ca"), (CA + DW + DW, "sw_cap_mim_dw")])
def test_copy_repeating_a_parameter_is_refused(fake_kit, text, name):
    fake_kit(text)
    with pytest.raises(KlompError, match=f"gives {name} 2 times"):
        mim_constants("sky130A", "nom")


@pytest.mark.parametrize("ca", [
    ".param sw_cap_mim_ca = 2e-15\n",
    ".param sw_cap_mim_ca = {2e-15*corner_factor}\n",
    ".param sw_cap_mim_ca = {2e-15+corner_factor}\n",
    "* .param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n",
    ".param sw_cap_mim_cap = {2e-15+corner_factor*0.0}\n",
])
def test_copy_in_another_form_is_refused(fake_kit, ca):
    fake_kit(ca + DW)
    with pytest.raises(KlompError, match="gives sw_cap_mim_ca 0 times"):
        mim_constants("sky130A", "nom")


@pytest.mark.parametrize("ca", [
    ".param sw_cap_mim_ca = {2e--15+corner_factor*0.0}\n",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0.1}\n",
])
def test_copy_with_a_garbled_number_is_refused(fake_kit, ca):
    fake_kit(ca + DW)
    with pytest.raises(KlompError, match="sw_cap_mim_ca"):
        mim_constants("sky130A", "nom")


@pytest.mark.parametrize("ca, dw, refused", [
    ("{0.0+corner_factor*0.0}", "{1.5e-07+corner_factor*0.0}", True),
    ("{1e-18+corner_factor*0.0}", "{1.5e-07+corner_factor*0.0}", False),
    ("{2e-15+corner_factor*-2e-15}", "{1.5e-07+corner_factor*0.0}", True),
    ("{9.99e-14+corner_factor*0.0}", "{1.5e-07+corner_factor*0.0}", False),
    ("{1e-13+corner_factor*0.0}", "{1.5e-07+corner_factor*0.0}", True),
    ("{2e-15+corner_factor*0.0}", "{9.99e-07+corner_factor*0.0}", False),
    ("{2e-15+corner_factor*0.0}", "{1e-06+corner_factor*0.0}", True),
    ("{2e-15+corner_factor*0.0}", "{-9.99e-07+corner_factor*0.0}", False),
    ("{2e-15+corner_factor*0.0}", "{-5e-07+corner_factor*-5e-07}", True),
])
def test_copy_out_of_range_is_refused(fake_kit, ca, dw, refused):
    fake_kit(f".param sw_cap_mim_ca = {ca}\n.param sw_cap_mim_dw = {dw}\n")
    if refused:
        with pytest.raises(KlompError, match="MIM constants out of range"):
            mim_constants("sky130A", "nom")
    else:
        mim_constants("sky130A", "nom")
