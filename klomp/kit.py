"""Where the process kit lives, and the one error type the command line prints."""

import os
import re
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


def model_cards(device, kit=DEFAULT_KIT):
    """Text of every binned model card behind a kit transistor's subcircuit."""
    text = _kit_file(kit, "combined/continuous/models_fet.spice", "transistor models").read_text()
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text, re.M | re.S)
    model = body and re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", body.group(0), re.M)
    if not model:
        raise KlompError(f"kit '{kit}' has no model for {device}")
    cards = [card.group(0) for card in
             re.finditer(rf"^\.model\s+{model.group(1)}\.\d+\s.*?(?=^\.model|\Z)", text, re.M | re.S)]
    if not cards:
        raise KlompError(f"kit '{kit}' has no model cards of {model.group(1)}")
    return cards


def oxide_capacitance(device, kit=DEFAULT_KIT):
    """Gate oxide capacitance of a kit transistor in fF/um2, from its model cards' toxe and epsrox."""
    values = set()
    for card in model_cards(device, kit):
        thickness = re.search(r"\btoxe\s*=\s*([-+0-9.eE]+)", card)
        permittivity = re.search(r"\bepsrox\s*=\s*([-+0-9.eE]+)", card)
        if not thickness:
            raise KlompError(f"a model card of {device} has no toxe")
        values.add((float(thickness.group(1)), float(permittivity.group(1)) if permittivity else 3.9))
    if len(values) != 1:
        raise KlompError(f"the model cards of {device} give {len(values)} oxides, not one")
    thickness, permittivity = values.pop()
    return permittivity * 8.854e-12 / thickness * 1e3


_MIM_PARAMETER = r"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"


def mim_constants(kit=DEFAULT_KIT, corner="nom"):
    """MIM capacitance per area in fF/um2 and the width added to each side's length in um, at a MIM corner.

    The kit gives C = ca (w + dw)(l + dw) with both values in its parameter file
    of the corner, each as a base plus corner_factor times a step; the corner
    libraries set corner_factor to 1.
    """
    if corner not in ("nom", "low", "high"):
        raise KlompError(f"unknown MIM corner '{corner}' (known: nom, low, high)")
    path = _kit_file(kit, f"combined/continuous/parameters_cap_{corner}.spice", f"MIM parameters at cap_{corner}")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.findall(_MIM_PARAMETER.format(name=name), text, re.M)
        if len(found) != 1:
            raise KlompError(f"{path} gives {name} {len(found)} times in the form base + corner_factor*step")
        try:
            values[name] = sum(float(value) for value in found[0])
        except ValueError:
            raise KlompError(f"{path}: {name} has a garbled number in {found[0]}") from None
    area = values["sw_cap_mim_ca"] * 1e15
    delta = values["sw_cap_mim_dw"] * 1e6
    if not (0 < area < 100 and -1 < delta < 1):
        raise KlompError(f"{path}: MIM constants out of range ({area} fF/um2, {delta} um)")
    return area, delta
