import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

from klomp.cells import ipg_cell
from klomp.kit import spice_lib

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"
NETLIST = XSCHEM / "netlist.sh"
PORTS = ["VDD", "VSS", "OUT", "VBP", "VBN", "SP", "SN"]

# name: (stack role, pins D G S B); sizes come from the layout's stack
DEVICES = {
    "XMPSRC": ("source", ["px", "VBP", "VDD", "VDD"]),
    "XMPSW": ("pswitch", ["OUT", "SP", "px", "VDD"]),
    "XMNSW": ("nswitch", ["OUT", "SN", "ny", "VSS"]),
    "XMNSINK": ("sink", ["ny", "VBN", "VSS", "VSS"]),
}
STACK = {role: variant for role, variant, _, _ in ipg_cell.STACK}


def run_netlist(schematic, outdir, home):
    if shutil.which("xschem") is None:
        pytest.fail("not on PATH: xschem", pytrace=False)
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    return subprocess.run([str(NETLIST), str(schematic), str(outdir)],
                          env=env, capture_output=True, text=True, timeout=120)


def spice_lines(path):
    """Netlist lines with the + continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    top = tmp_path_factory.mktemp("ipg_cell")
    result = run_netlist(XSCHEM / "ipg_cell.sch", top / "out", top / "home")
    assert result.returncode == 0, result.stderr
    return top / "out" / "ipg_cell.spice"


def test_subckt_ports_in_symbol_order(netlist):
    headers = [line.split() for line in spice_lines(netlist) if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", "ipg_cell"] + PORTS]


def test_four_kit_devices(netlist):
    devices = [shlex.split(line) for line in spice_lines(netlist) if line[0].isalpha()]
    assert sorted(tokens[0] for tokens in devices) == sorted(DEVICES)

    for tokens in devices:
        role, pins = DEVICES[tokens[0]]
        variant = STACK[role]
        params = dict(token.lower().split("=", 1) for token in tokens[6:])
        assert tokens[5] == f"sky130_fd_pr__{variant.device}", tokens[0]
        assert tokens[1:5] == pins, tokens[0]
        assert float(params["w"]) == pytest.approx(variant.w), tokens[0]
        assert float(params["l"]) == pytest.approx(variant.l), tokens[0]
        assert int(params["nf"]) == 1, tokens[0]
        assert int(params["m"]) == variant.fingers, tokens[0]


def test_missing_schematic_fails(tmp_path):
    result = run_netlist(tmp_path / "absent.sch", tmp_path / "out", tmp_path / "home")

    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0, result.stderr
    assert not (tmp_path / "out" / "absent.spice").exists()


@pytest.mark.parametrize("damage", [
    (r"N 520 -270 520 -240 \{lab=OUT\}", "N 520 -270 5"),
    (r"\{name=MPSW\n", "name=MPSW\n"),
    (r"\nC \{devices/lab_pin.sym\}", "\nthis line is not xschem\nC {devices/lab_pin.sym}"),
], ids=["cut_wire", "open_brace", "stray_line"])
def test_garbled_schematic_fails(tmp_path, damage):
    source = (XSCHEM / "ipg_cell.sch").read_text()
    garbled, count = re.subn(damage[0], damage[1], source, count=1)
    assert count == 1
    (tmp_path / "ipg_cell.sch").write_text(garbled)
    shutil.copy(XSCHEM / "ipg_cell.sym", tmp_path)

    # a stale netlist from an earlier run must go as well
    out = tmp_path / "out"
    out.mkdir()
    (out / "ipg_cell.spice").write_text(".subckt ipg_cell\n.ends\n")

    result = run_netlist(tmp_path / "ipg_cell.sch", out, tmp_path / "home")

    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0, result.stderr
    assert list(out.iterdir()) == []


def test_sink_current_at_tt(netlist, tmp_path):
    deck = tmp_path / "sink.spice"
    deck.write_text(f"""* ipg_cell sink current, switches steered to OUT through the NMOS side
.lib {spice_lib()} tt
.include {netlist}
XDUT VDD 0 OUT VBP VBN SP SN ipg_cell
VDD VDD 0 1.8
VOUT OUT 0 0.72
VBP VBP 0 1.8
VBN VBN 0 0.91
VSP SP 0 1.8
VSN SN 0 1.8
.control
op
print i(VOUT)
.endc
.end
""")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    found = re.search(r"^i\(vout\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr

    # VOUT sources current into OUT, so its own current is negative
    into_cell = -float(found.group(1))
    assert 100e-6 < into_cell < 400e-6, f"{into_cell * 1e6:.1f} uA"
