#!/usr/bin/env python3
"""Writes benches/ipg_sizes.spice from the size table."""

from pathlib import Path

from klomp.cells import bench_sizes

target = Path(__file__).with_name("ipg_sizes.spice")
temporary = target.with_name("." + target.name)
temporary.write_text(bench_sizes())
temporary.replace(target)
print(target)
