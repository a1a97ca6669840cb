"""Where the process kit lives, and the one error type the command line prints."""

import os
from pathlib import Path

DEFAULT_KIT = "sky130A"


class KlompError(Exception):
    """A bad input; the command line prints it as one line and exits non-zero."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KlompError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KlompError(f"PDK_ROOT {root} is not a folder")
    return path


def kit_dir(kit=DEFAULT_KIT):
    path = pdk_root() / kit
    if not kit or not (path / "libs.tech").is_dir():
        raise KlompError(f"kit '{kit}' not found under {pdk_root()}")
    return path


def magicrc(kit=DEFAULT_KIT):
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise KlompError(f"kit '{kit}' has no Magic set-up at {path}")
    return path


def layer_props(kit=DEFAULT_KIT):
    path = kit_dir(kit) / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not path.is_file():
        raise KlompError(f"kit '{kit}' has no KLayout layer file at {path}")
    return path


def spice_lib(kit=DEFAULT_KIT):
    path = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KlompError(f"kit '{kit}' has no combined ngspice library at {path}")
    return path


def magic_tech(kit=DEFAULT_KIT):
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.tech"
    if not path.is_file():
        raise KlompError(f"kit '{kit}' has no Magic tech file at {path}")
    return path


def magic_generators(kit=DEFAULT_KIT):
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.tcl"
    if not path.is_file():
        raise KlompError(f"kit '{kit}' has no Magic device generator script at {path}")
    return path
