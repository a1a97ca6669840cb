"""Layer numbers read from the kit's KLayout layer file."""

import re
from functools import lru_cache

from ..kit import DEFAULT_KIT, KlompError, layer_props

_ENTRY = re.compile(r"<name>\s*([\w]+)\.([\w]+)\s*-\s*(\d+)/(\d+)\s*</name>")


@lru_cache(maxsize=None)
def layer_map(kit=DEFAULT_KIT):
    """{(name, purpose): (layer, datatype)} for every named layer of the kit."""
    text = layer_props(kit).read_text()
    table = {}
    for name, purpose, layer, datatype in _ENTRY.findall(text):
        table.setdefault((name, purpose), (int(layer), int(datatype)))
    if not table:
        raise KlompError(f"no layers found in {layer_props(kit)}")
    return table


# our short names for the kit's
ALIASES = {"li": "li1", "licon": "licon1"}


def gds_layer(name, purpose="drawing", kit=DEFAULT_KIT):
    try:
        return layer_map(kit)[(ALIASES.get(name, name), purpose)]
    except KeyError:
        raise KlompError(f"layer {name}.{purpose} is not in the kit's layer file") from None
