"""Run one of our ngspice benches outside signoff, on a netlist or a stand-in."""

import os
import re
import subprocess
from pathlib import Path

from klomp.kit import spice_lib

ROOT = Path(__file__).resolve().parents[1]


def run_bench(bench, includes, folder, corner="tt", vdd=1.8, params=""):
    """The figures the bench prints, and ngspice's exit status and output."""
    text = (ROOT / bench).read_text().replace("{vdd}", str(vdd))
    title, body = text.split("\n", 1)
    lines = [title, f".lib {spice_lib()} {corner}", params]
    lines += [f".include {path}" for path in includes]
    deck = Path(folder) / "bench.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, run


def listed_miss(key):
    """True if signoff/pending lists key as a miss."""
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        fields = line.split(None, 1)
        if len(fields) == 2 and fields[0] == key and (key.startswith("miss:") or fields[1].startswith("miss:")):
            return True
    return False


def hold(key, ok, message):
    """A case passes, or fails while the pending list names it as a miss."""
    if listed_miss(key):
        assert not ok, f"{key} passes now: take its row off signoff/pending"
    else:
        assert ok, message
