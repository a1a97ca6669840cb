"""Capacitance of one decoupling finger of ipg_bias at each gate line's own bias, at the six CI corners.

The line levels are the bias bench's figures on the extracted cell (vbp_big_v and
vbn_big_v of `signoff run signoff/ipg.toml` at commit 01dfb15). Prints the table
and the least value of each kind, which tests/test_ipg_bias.py keeps the finger
counts against.
"""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from klomp.devices import DECAP  # noqa: E402
from klomp.kit import spice_lib  # noqa: E402

# name, process, temperature, supply, VBP line, VBN line
CORNERS = (
    ("tt", "tt", 27, 1.8, 0.7643, 0.9234),
    ("ss_cold_low", "ss", -40, 1.62, 0.4130, 0.9613),
    ("ss_hot_low", "ss", 85, 1.62, 0.6210, 0.9546),
    ("ff_cold_high", "ff", -40, 1.98, 0.9018, 0.9009),
    ("sf_cold_low", "sf", -40, 1.62, 0.3775, 0.8842),
    ("fs_hot_low", "fs", 85, 1.62, 0.7554, 0.9635),
)


def finger_ff(corner):
    """(gate on VDD with the channel on VBP, gate on VBN with the channel on VSS) in fF."""
    _, process, temp, vdd, vbp, vbn = corner
    size = f"w={DECAP.w:g} l={DECAP.l:g} nf=1"
    deck = (f"* one decoupling finger\n.lib {spice_lib()} {process}\n.temp {temp}\n"
            f"vdd vdd 0 {vdd}\nvp p 0 {vbp} ac 1\nvn n 0 {vbn} ac 1\n"
            f"xp p vdd p 0 sky130_fd_pr__{DECAP.device} {size}\n"
            f"xn 0 n 0 0 sky130_fd_pr__{DECAP.device} {size}\n"
            ".control\nac lin 1 100meg 100meg\n"
            "let c_vbp_ff = imag(-i(vp)) / (2 * pi * 1e8) * 1e15\n"
            "let c_vbn_ff = imag(-i(vn)) / (2 * pi * 1e8) * 1e15\n"
            "print c_vbp_ff c_vbn_ff\nquit\n.endc\n.end\n")
    with tempfile.TemporaryDirectory(prefix="klomp-decap-") as work:
        (Path(work) / "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                             timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = dict(re.findall(r"^(c_vb[pn]_ff)\s*=\s*(\S+)", run.stdout, re.M))
    if run.returncode != 0 or len(values) != 2:
        raise RuntimeError(f"ngspice failed at {corner[0]}:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return float(values["c_vbp_ff"]), float(values["c_vbn_ff"])


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(finger_ff, CORNERS))
    print(f"{'corner':14} {'VBP (V)':>8} {'fF':>7} {'VBN (V)':>8} {'fF':>7}")
    for corner, (vbp_ff, vbn_ff) in zip(CORNERS, results):
        print(f"{corner[0]:14} {corner[4]:8.4f} {vbp_ff:7.1f} {corner[5]:8.4f} {vbn_ff:7.1f}")
    print(f"least: gate on VDD {min(r[0] for r in results):.1f} fF, gate on the line {min(r[1] for r in results):.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
