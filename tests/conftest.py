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


@pytest.fixture(scope="session")
def ipg_cell_netlist(tmp_path_factory):
    """ipg_cell netlisted from its schematic into a folder of its own."""
    folder = tmp_path_factory.mktemp("netlist")
    subprocess.run([str(ROOT / "xschem/netlist.sh"), str(ROOT / "xschem/ipg_cell.sch"), str(folder)],
                   check=True, capture_output=True, text=True)
    return folder / "ipg_cell.spice"
