"""Leaf cells drawn by code."""

from . import ipg_cell, ipg_tile

CELLS = {"ipg_cell": ipg_cell.build, "ipg_tile": ipg_tile.build}
VARIANTS = [variant for _, variant, _, _ in ipg_cell.STACK]
