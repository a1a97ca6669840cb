"""Leaf cells drawn by code."""

from . import ipg_bias, ipg_cell, ipg_tile

CELLS = {"ipg_cell": ipg_cell.build, "ipg_tile": ipg_tile.build, "ipg_bias": ipg_bias.build}
VARIANTS = [variant for _, variant, _, _ in ipg_cell.STACK] + ipg_bias.variants()


def bench_sizes():
    """The size deck the benches include: ipg_cell's finger sizes and ipg_bias's drawn line capacitance."""
    return ("* finger sizes of ipg_cell, its bench bias and the bias cell's drawn line capacitance,\n"
            "* written by benches/ipg_sizes.py; do not edit\n" + ipg_cell.spice_params() + ipg_bias.spice_params())
