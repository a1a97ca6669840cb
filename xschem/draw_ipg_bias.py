#!/usr/bin/env python3
"""Writes xschem/ipg_bias.sch, every device pin tied to a net label."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from klomp.cells import ipg_bias  # noqa: E402

OUT = Path(__file__).with_name("ipg_bias.sch")

FET_PARAMETERS = """nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

# (title, devices); a device is (name, model, W, L, mult, drain, gate, source, body)
# and a resistor (name, model, None, L, 1, plus end, minus end, body)
GROUPS = (
    ("NMOS master, self-biased through RB, and its cascoded copies (20/2 under 20/0.5)", (
        ("RB", "res_high_po_0p35", None, 10.5, 1, "IBIAS", "nmg", "VSS"),
        ("MNC0", "nfet_01v8", 20, 0.5, 2, "nmg", "IBIAS", "nc0", "VSS"),
        ("MN0", "nfet_01v8", 20, 2, 2, "nc0", "nmg", "VSS", "VSS"),
        ("MNCF", "nfet_01v8", 20, 0.5, 16, "pz", "IBIAS", "ncf", "VSS"),
        ("MNFP", "nfet_01v8", 20, 2, 16, "ncf", "nmg", "VSS", "VSS"),
        ("MNCP", "nfet_01v8", 20, 0.5, 2, "pm", "IBIAS", "ncp", "VSS"),
        ("MNPM", "nfet_01v8", 20, 2, 2, "ncp", "nmg", "VSS", "VSS"),
    )),
    ("loop tails, plain copies", (
        ("MNT", "nfet_01v8", 20, 2, 1, "tailn", "nmg", "VSS", "VSS"),
        ("MNTP", "nfet_01v8", 20, 2, 1, "tailp", "nmg", "VSS", "VSS"),
    )),
    ("PMOS master and copies (20/1.05, 10 uA a finger)", (
        ("MP0", "pfet_01v8", 20, 1.05, 2, "pm", "pm", "VDD", "VDD"),
        ("MPFN", "pfet_01v8", 20, 1.05, 16, "nz", "pm", "VDD", "VDD"),
        ("MPST", "pfet_01v8", 20, 1.05, 2, "VSTARVE", "pm", "VDD", "VDD"),
    )),
    ("PMOS diode, the cell's PMOS path with its drain pz held at VREF", (
        ("MDPS", "pfet_01v8", 2.02, 0.18, 8, "px", "vbpd", "VDD", "VDD"),
        ("MDPW", "pfet_01v8", 1.82, 0.15, 8, "pz", "VSS", "px", "VDD"),
    )),
    ("NMOS diode, the cell's NMOS path with its drain nz held at VREF", (
        ("MDNW", "nfet_01v8_lvt", 0.91, 0.15, 8, "nz", "VDD", "ny", "VSS"),
        ("MDNS", "nfet_01v8", 0.91, 0.4, 8, "ny", "vbnd", "VSS", "VSS"),
    )),
    ("NMOS level loop, nz to VREF", (
        ("M1", "nfet_01v8_lvt", 6, 0.45, 32, "o1", "nz", "tailn", "VSS"),
        ("M2", "nfet_01v8_lvt", 6, 0.45, 32, "vbnd", "VREF", "tailn", "VSS"),
        ("M3", "pfet_01v8", 4, 0.75, 2, "o1", "o1", "VDD", "VDD"),
        ("M4", "pfet_01v8", 4, 0.75, 2, "vbnd", "o1", "VDD", "VDD"),
    )),
    ("PMOS level loop, pz to VREF", (
        ("M5", "nfet_01v8_lvt", 6, 0.45, 32, "o2", "pz", "tailp", "VSS"),
        ("M6", "nfet_01v8_lvt", 6, 0.45, 32, "vbpd", "VREF", "tailp", "VSS"),
        ("M7", "pfet_01v8", 4, 0.75, 2, "o2", "o2", "VDD", "VDD"),
        ("M8", "pfet_01v8", 4, 0.75, 2, "vbpd", "o2", "VDD", "VDD"),
    )),
    ("gate lines, each through its own resistor", (
        ("RPB", "res_high_po_0p35", None, 4, 1, "vbpd", "VBP_BIG", "VSS"),
        ("RPS", "res_high_po_0p35", None, 4, 1, "vbpd", "VBP_SMALL", "VSS"),
        ("RNB", "res_high_po_0p35", None, 4, 1, "vbnd", "VBN_BIG", "VSS"),
        ("RNS", "res_high_po_0p35", None, 4, 1, "vbnd", "VBN_SMALL", "VSS"),
    )),
    ("starving diode", (
        ("MST", "nfet_01v8", 2, 1.5, 4, "VSTARVE", "VSTARVE", "VSS", "VSS"),
    )),
)

# decoupling instance names by net
DECAP_NAMES = {"VBP_BIG": "CPB", "VBP_SMALL": "CPS", "VBN_BIG": "CNB", "VBN_SMALL": "CNS", "nz": "CZ", "pz": "CZP",
               "VSTARVE": "CST"}
MIM_NAMES = {"VBP_BIG": "MPB", "VBP_SMALL": "MPS", "VBN_BIG": "MNB", "VBN_SMALL": "MNS"}


def decoupling():
    """The MOS decoupling of the bias cell (20/3) and each line's two MIM plates, as the layout draws them."""
    mos = []
    for net, gate, fingers in ipg_bias.decoupling():
        if gate == "VDD":
            mos.append((DECAP_NAMES[net], "nfet_01v8", 20, 3, fingers, net, "VDD", net, "VSS"))
        else:
            mos.append((DECAP_NAMES[net], "nfet_01v8", 20, 3, fingers, "VSS", net, "VSS", "VSS"))
    plates = []
    supplies = {line: supply for row in ipg_bias.PLATED_ROWS for line, supply, _ in row}
    for line, (width, length) in ipg_bias.mim_plates_um().items():
        # the top plate comes first: capm's is the line on met4, capm2's the supply on met5
        plates.append((f"{MIM_NAMES[line]}1", "cap_mim_m3_1", width, length, line, supplies[line]))
        plates.append((f"{MIM_NAMES[line]}2", "cap_mim_m3_2", width, length, supplies[line], line))
    return (("MOS decoupling (20/3); VBP lines and the loop nodes under a gate on VDD", tuple(mos)),
            ("MIM over the decoupling, capm and capm2 of each line", tuple(plates)))


PINS = (("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IBIAS"), ("ipin", "VREF"), ("opin", "VBP_BIG"),
        ("opin", "VBP_SMALL"), ("opin", "VBN_BIG"), ("opin", "VBN_SMALL"), ("opin", "VSTARVE"))

COLUMN = 520      # x pitch of the groups
ROW = 140         # y pitch of the devices in a group


def label(x, y, net, count, right):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count} sig_type=std_logic lab={net}}}"


def fet(name, model, w, l, mult, x, y):
    return (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={w:g}\nL={l:g}\n{FET_PARAMETERS}\n"
            f"mult={mult}\nmodel={model}\nspiceprefix=X\n}}")


def resistor(name, model, l, x, y):
    return f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l:g}\nmodel={model}\nspiceprefix=X\nmult=1}}"


def mim(name, model, w, l, x, y):
    return (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nmodel={model}\nW={w:g}\nL={l:g}\nMF=1\n"
            f"spiceprefix=X\n}}")


def schematic():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Drawn by xschem/draw_ipg_bias.py: edit the script, not this file} 0 -260 0 0 0.4 0.4 {}"]
    labels = 0
    for index, (kind, net) in enumerate(PINS):
        lines.append(f"C {{devices/{kind}.sym}} 0 {-200 + 40 * index} 0 {1 if kind == 'iopin' else 0} "
                     f"{{name=p{index + 1} lab={net}}}")
        labels += 1
        lines.append(label(0, -200 + 40 * index, net, labels, kind == "opin"))
    for column, (title, parts) in enumerate(GROUPS + decoupling()):
        x = 400 + COLUMN * column
        lines.append(f"T {{{title}}} {x - 120} -200 0 0 0.3 0.3 {{}}")
        for row, part in enumerate(parts):
            y = -100 + ROW * row
            if len(part) == 6:
                name, model, w, l, top, bottom = part
                lines.append(mim(name, model, w, l, x, y))
                for py, net in ((y - 30, top), (y + 30, bottom)):
                    labels += 1
                    lines.append(label(x, py, net, labels, True))
                continue
            if part[2] is None:
                name, model, _, length, _, plus, minus, body = part
                lines.append(resistor(name, model, length, x, y))
                for px, py, net, right in ((x, y - 30, plus, True), (x, y + 30, minus, True), (x - 20, y, body, False)):
                    labels += 1
                    lines.append(label(px, py, net, labels, right))
                continue
            name, model, w, l, mult, drain, gate, source, body = part
            lines.append(fet(name, model, w, l, mult, x, y))
            pmos = model.startswith("pfet")
            pins = ((x + 20, y + 30 if pmos else y - 30, drain, True), (x - 20, y, gate, False),
                    (x + 20, y - 30 if pmos else y + 30, source, True), (x + 20, y, body, True))
            for px, py, net, right in pins:
                labels += 1
                lines.append(label(px, py, net, labels, right))
    return "\n".join(lines) + "\n"


def main():
    OUT.write_text(schematic())
    return 0


if __name__ == "__main__":
    sys.exit(main())
