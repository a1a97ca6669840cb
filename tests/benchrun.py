"""Run one of our ngspice benches outside signoff, on a netlist or a stand-in."""

import math
import os
import re
import subprocess
from pathlib import Path

from klomp.kit import spice_lib

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "benches/ipg_sizes.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+).*$", re.M)


def run_bench(bench, includes, folder, corner="tt", vdd=1.8, params="", overrides=""):
    """The figures the bench prints, and ngspice's exit status and output.

    params go in ahead of the deck's body and overrides at its end, before
    .end, where signoff puts them. ngspice takes the last .param of a name,
    so only overrides beat a default that the deck sets itself.
    """
    text = (ROOT / bench).read_text().replace("{vdd}", str(vdd))
    if overrides:
        text, count = re.subn(r"^\.end\s*\Z", overrides + "\n.end\n", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{bench} does not end with .end")
    title, body = text.split("\n", 1)
    lines = [title, f".lib {spice_lib()} {corner}", f".include {SIZES}", params]
    lines += [f".include {path}" for path in includes]
    deck = Path(folder) / "bench.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return figures_in(run.stdout), run


def figures_in(text):
    """{name: value} of the lines 'name = number'; any other 'name = ...' line raises."""
    figures = {}
    for match in FIGURE.finditer(text):
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"figure line without a finite number: {match[0]!r}")
        figures[match[1]] = value
    return figures


def assert_void(figures, run, message):
    """A run that ngspice ended with exit status 1, saying message, and gave no figure."""
    assert run.returncode == 1, run.stdout[-1500:] + run.stderr[-1500:]
    assert message in run.stdout + run.stderr
    assert figures == {}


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
