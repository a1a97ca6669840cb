import importlib.util

import pytest

from benchrun import ROOT

spec = importlib.util.spec_from_file_location("cell_wiring", ROOT / "studies/cell_wiring/run.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)

# VDD feeds two sources: 10 ohm of rail, then 20 and 40 ohm to each terminal
NETWORK = """* two fingers
.subckt two VDD VBP OUT
X0 OUT VBP VDD__a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 OUT VBP VDD__b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
R0 VDD VDD__n 10
R1 VDD__n VDD__a 20
R2 VDD__n VDD__b 40
C0 VDD VBP 1f
C1 VDD__a VBP 0.5f
.ends
"""


def test_two_terminals_against_hand_calculation():
    resistors, transistors, _ = wiring.read_netlist(NETWORK)
    terminals = wiring.path_terminals(transistors, "VDD", "VBP")
    mean, worst = wiring.effective_resistance(resistors, "VDD", terminals)
    # half an ampere each: 10 * 1 + 20 * 0.5 and 10 * 1 + 40 * 0.5
    assert mean == pytest.approx((20 + 30) / 2)
    assert worst == pytest.approx(30)


def test_worst_terminal_in_both_orders():
    swapped = NETWORK.replace("VDD__n VDD__a 20", "VDD__n VDD__a 40").replace("VDD__n VDD__b 40", "VDD__n VDD__b 20")
    for text in (NETWORK, swapped):
        resistors, transistors, _ = wiring.read_netlist(text)
        _, worst = wiring.effective_resistance(resistors, "VDD", wiring.path_terminals(transistors, "VDD", "VBP"))
        assert worst == pytest.approx(30)


def test_share_factor_of_eleven_fingers():
    # end stripe with one finger, five shared by two
    assert wiring.share_factor([1, 2, 2, 2, 2, 2]) == pytest.approx(21 / 121)
    assert wiring.share_factor([1]) == 1


@pytest.mark.parametrize("damaged, message", [
    ("R1 VDD__n VDD__a", "resistor without a value"),
    ("R1 VDD__n VDD__a -20", "resistor of"),
    ("Q1 a b c npn", "unexpected line"),
    ("R1 VDD__n VDD__a 20\nC2 VDD VBP", "capacitor without a value"),
    ("R1 VDD__n VDD__a 20\nC2 VDD VBP 1x", "unreadable value"),
], ids=["no_value", "negative", "stray", "cap_no_value", "cap_garbled"])
def test_garbled_netlist_fails(damaged, message):
    with pytest.raises(ValueError, match=message):
        wiring.read_netlist(NETWORK.replace("R1 VDD__n VDD__a 20", damaged))


def test_capacitance_only_netlist_fails():
    text = "\n".join(line for line in NETWORK.splitlines() if not line.startswith("R"))
    with pytest.raises(ValueError, match="parasitics"):
        wiring.read_netlist(text)


def test_terminal_off_the_network_fails():
    resistors, _, _ = wiring.read_netlist(NETWORK)
    with pytest.raises(ValueError, match="not on the network"):
        wiring.effective_resistance(resistors, "VDD", ["VDD__a", "VDD__c"])
    with pytest.raises(ValueError, match="no device terminals"):
        wiring.effective_resistance(resistors, "VDD", [])


def test_missing_netlist_exits_non_zero(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice")]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_contact_values_from_the_kit():
    contacts = wiring.contact_ohms()
    assert contacts["pdc"] == pytest.approx(585)
    assert contacts["ndc"] == pytest.approx(185)
    assert contacts["mcon"] == pytest.approx(9.3)
    assert contacts["m2c"] == pytest.approx(4.5)


def test_coupling_adds_the_pieces_of_a_net():
    _, _, capacitors = wiring.read_netlist(NETWORK)
    assert wiring.coupling(capacitors, "VBP", "VDD") == pytest.approx(1.5e-15)
    assert wiring.coupling(capacitors, "VBP", "OUT") == 0
