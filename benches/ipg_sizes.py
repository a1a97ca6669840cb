#!/usr/bin/env python3
"""Writes benches/ipg_sizes.spice from the size table."""

from pathlib import Path

from klomp.cells.ipg_cell import spice_params

target = Path(__file__).with_name("ipg_sizes.spice")
temporary = target.with_name("." + target.name)
temporary.write_text(spice_params())
temporary.replace(target)
print(target)
