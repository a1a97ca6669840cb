"""Leaf cells drawn by code."""

from . import ipg_bias, ipg_cell, ipg_tile

CELLS = {"ipg_cell": ipg_cell.build, "ipg_tile": ipg_tile.build, "ipg_bias": ipg_bias.build}
VARIANTS = [variant for _, variant, _, _ in ipg_cell.STACK] + ipg_bias.variants()
