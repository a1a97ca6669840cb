import shutil
import subprocess

import pytest

from benchrun import ROOT

from klomp.kit import DEFAULT_KIT, KlompError, kit_dir


@pytest.fixture(scope="session", autouse=True)
def tools():
    # Fail rather than skip, because a run without these tools proves nothing
    missing = [tool for tool in ("magic", "ngspice", "xschem", "klayout") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {', '.join(missing)}", pytrace=False)
    try:
        kit_dir(DEFAULT_KIT)
    except KlompError as error:
        pytest.fail(str(error), pytrace=False)


def netlist(cell, folder):
    subprocess.run([str(ROOT / "xschem/netlist.sh"), str(ROOT / f"xschem/{cell}.sch"), str(folder)],
                   check=True, capture_output=True, text=True)
    return folder / f"{cell}.spice"


@pytest.fixture(scope="session")
def ipg_cell_netlist(tmp_path_factory):
    """ipg_cell netlisted from its schematic into a folder of its own."""
    return netlist("ipg_cell", tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="session")
def ipg_bias_netlist(tmp_path_factory):
    """ipg_bias netlisted from its schematic into a folder of its own."""
    return netlist("ipg_bias", tmp_path_factory.mktemp("bias_netlist"))
