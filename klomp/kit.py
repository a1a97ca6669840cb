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


def _kit_file(kit, relative, what):
    path = kit_dir(kit) / "libs.tech" / relative
    if not path.is_file():
        raise KlompError(f"kit '{kit}' has no {what} at {path}")
    return path


def magicrc(kit=DEFAULT_KIT):
    return _kit_file(kit, f"magic/{kit}.magicrc", "Magic set-up")


def layer_props(kit=DEFAULT_KIT):
    return _kit_file(kit, f"klayout/tech/{kit}.lyp", "KLayout layer file")


def spice_lib(kit=DEFAULT_KIT):
    return _kit_file(kit, "combined/sky130.lib.spice", "combined ngspice library")


def magic_tech(kit=DEFAULT_KIT):
    return _kit_file(kit, f"magic/{kit}.tech", "Magic tech file")


def magic_generators(kit=DEFAULT_KIT):
    return _kit_file(kit, f"magic/{kit}.tcl", "Magic device generator script")
