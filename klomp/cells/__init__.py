"""Leaf cells drawn by code."""

from . import ipg_cell

CELLS = {"ipg_cell": ipg_cell.build}
VARIANTS = [variant for _, variant, _, _ in ipg_cell.STACK]
