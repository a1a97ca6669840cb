import shutil

import pytest

from klomp.kit import DEFAULT_KIT, KlompError, kit_dir


@pytest.fixture(scope="session", autouse=True)
def tools():
    # Fail rather than skip, because a run without these tools proves nothing
    missing = [tool for tool in ("magic", "ngspice") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {', '.join(missing)}", pytrace=False)
    try:
        kit_dir(DEFAULT_KIT)
    except KlompError as error:
        pytest.fail(str(error), pytrace=False)
