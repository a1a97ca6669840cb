import importlib.util
import shlex

import pytest

from test_schematic import XSCHEM, run_netlist, spice_lines

PORTS = ["VDD", "VSS", "IBIAS", "VREF", "VBP_BIG", "VBP_SMALL", "VBN_BIG", "VBN_SMALL", "VSTARVE"]

# name: (pins, kit device, W, L, mult); the poly resistors have a fixed width
DEVICES = {
    # self-biased NMOS master and its cascoded copies
    "XRB": (["nmg", "IBIAS", "VSS"], "res_high_po_0p35", None, 10.5, 1),
    "XMNC0": (["nmg", "IBIAS", "nc0", "VSS"], "nfet_01v8", 20, 0.5, 2),
    "XMN0": (["nc0", "nmg", "VSS", "VSS"], "nfet_01v8", 20, 2, 2),
    "XMNCF": (["pz", "IBIAS", "ncf", "VSS"], "nfet_01v8", 20, 0.5, 16),
    "XMNFP": (["ncf", "nmg", "VSS", "VSS"], "nfet_01v8", 20, 2, 16),
    "XMNCP": (["pm", "IBIAS", "ncp", "VSS"], "nfet_01v8", 20, 0.5, 2),
    "XMNPM": (["ncp", "nmg", "VSS", "VSS"], "nfet_01v8", 20, 2, 2),

    # loop tails, plain copies
    "XMNT": (["tailn", "nmg", "VSS", "VSS"], "nfet_01v8", 20, 2, 1),
    "XMNTP": (["tailp", "nmg", "VSS", "VSS"], "nfet_01v8", 20, 2, 1),

    # PMOS master and copies
    "XMP0": (["pm", "pm", "VDD", "VDD"], "pfet_01v8", 20, 1.05, 2),
    "XMPFN": (["nz", "pm", "VDD", "VDD"], "pfet_01v8", 20, 1.05, 16),
    "XMPST": (["VSTARVE", "pm", "VDD", "VDD"], "pfet_01v8", 20, 1.05, 2),

    # diodes, each drain held at VREF
    "XMDPS": (["px", "vbpd", "VDD", "VDD"], "pfet_01v8", 2.02, 0.18, 8),
    "XMDPW": (["pz", "VSS", "px", "VDD"], "pfet_01v8", 1.82, 0.15, 8),
    "XMDNW": (["nz", "VDD", "ny", "VSS"], "nfet_01v8_lvt", 0.91, 0.15, 8),
    "XMDNS": (["ny", "vbnd", "VSS", "VSS"], "nfet_01v8", 0.91, 0.4, 8),

    # level loops
    "XM1": (["o1", "nz", "tailn", "VSS"], "nfet_01v8_lvt", 6, 0.45, 32),
    "XM2": (["vbnd", "VREF", "tailn", "VSS"], "nfet_01v8_lvt", 6, 0.45, 32),
    "XM3": (["o1", "o1", "VDD", "VDD"], "pfet_01v8", 4, 0.75, 2),
    "XM4": (["vbnd", "o1", "VDD", "VDD"], "pfet_01v8", 4, 0.75, 2),
    "XM5": (["o2", "pz", "tailp", "VSS"], "nfet_01v8_lvt", 6, 0.45, 32),
    "XM6": (["vbpd", "VREF", "tailp", "VSS"], "nfet_01v8_lvt", 6, 0.45, 32),
    "XM7": (["o2", "o2", "VDD", "VDD"], "pfet_01v8", 4, 0.75, 2),
    "XM8": (["vbpd", "o2", "VDD", "VDD"], "pfet_01v8", 4, 0.75, 2),

    # lines
    "XMST": (["VSTARVE", "VSTARVE", "VSS", "VSS"], "nfet_01v8", 2, 1.5, 4),
    "XRPB": (["VBP_BIG", "vbpd", "VSS"], "res_high_po_0p35", None, 4, 1),
    "XRPS": (["VBP_SMALL", "vbpd", "VSS"], "res_high_po_0p35", None, 4, 1),
    "XRNB": (["VBN_BIG", "vbnd", "VSS"], "res_high_po_0p35", None, 4, 1),
    "XRNS": (["VBN_SMALL", "vbnd", "VSS"], "res_high_po_0p35", None, 4, 1),

    # decoupling
    "XCPB": (["VBP_BIG", "VDD", "VBP_BIG", "VSS"], "nfet_01v8", 20, 3, 17),
    "XCPS": (["VBP_SMALL", "VDD", "VBP_SMALL", "VSS"], "nfet_01v8", 20, 3, 9),
    "XCNB": (["VSS", "VBN_BIG", "VSS", "VSS"], "nfet_01v8", 20, 3, 27),
    "XCNS": (["VSS", "VBN_SMALL", "VSS", "VSS"], "nfet_01v8", 20, 3, 10),
    "XCZ": (["nz", "VDD", "nz", "VSS"], "nfet_01v8", 20, 3, 5),
    "XCZP": (["pz", "VDD", "pz", "VSS"], "nfet_01v8", 20, 3, 5),
    "XCST": (["VSS", "VSTARVE", "VSS", "VSS"], "nfet_01v8", 20, 3, 3),

    # MIM over the decoupling, top plate first: capm's top is the line, capm2's the supply
    "XMPB1": (["VBP_BIG", "VDD"], "cap_mim_m3_1", 93.23, 22.62, 1),
    "XMPB2": (["VDD", "VBP_BIG"], "cap_mim_m3_2", 93.23, 22.62, 1),
    "XMPS1": (["VBP_SMALL", "VDD"], "cap_mim_m3_1", 30.45, 22.62, 1),
    "XMPS2": (["VDD", "VBP_SMALL"], "cap_mim_m3_2", 30.45, 22.62, 1),
    "XMNB1": (["VBN_BIG", "VSS"], "cap_mim_m3_1", 89.67, 22.62, 1),
    "XMNB2": (["VSS", "VBN_BIG"], "cap_mim_m3_2", 89.67, 22.62, 1),
    "XMNS1": (["VBN_SMALL", "VSS"], "cap_mim_m3_1", 45.39, 22.62, 1),
    "XMNS2": (["VSS", "VBN_SMALL"], "cap_mim_m3_2", 45.39, 22.62, 1),
}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    top = tmp_path_factory.mktemp("ipg_bias")
    result = run_netlist(XSCHEM / "ipg_bias.sch", top / "out", top / "home")
    assert result.returncode == 0, result.stderr
    return top / "out" / "ipg_bias.spice"


def instances(path):
    """name: (pins, model, parameters) for every instance line."""
    found = {}
    for line in spice_lines(path):
        if not line[0].isalpha():
            continue
        tokens = shlex.split(line)
        words = [token for token in tokens if "=" not in token]
        params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        found[words[0]] = (words[1:-1], words[-1], params)
    return found


def test_subckt_ports(netlist):
    headers = [line.split() for line in spice_lines(netlist) if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", "ipg_bias"] + PORTS]


def test_devices_match_the_design(netlist):
    found = instances(netlist)
    assert sorted(found) == sorted(DEVICES)

    for name, (pins, device, width, length, mult) in DEVICES.items():
        wired, model, params = found[name]
        assert wired == pins, name
        assert model == f"sky130_fd_pr__{device}", name
        if width is not None:
            assert float(params["w"]) == pytest.approx(width), name
        assert float(params["l"]) == pytest.approx(length), name
        assert int(params.get("mult", params.get("mf"))) == int(params["m"]) == mult, name


def test_own_subcircuits_carry_no_m(netlist):
    own = {symbol.stem for symbol in XSCHEM.glob("*.sym")}
    for name, (_, model, params) in instances(netlist).items():
        if model in own:
            assert "m" not in params, name


def test_drawing_script_gives_the_committed_schematic():
    spec = importlib.util.spec_from_file_location("draw_ipg_bias", XSCHEM / "draw_ipg_bias.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert script.schematic() == (XSCHEM / "ipg_bias.sch").read_text()
