import re

import pytest

from benchrun import ROOT, SIZES, assert_void, figures_in, run_bench
from klomp.cells import bench_sizes

STANDIN = ROOT / "tests/cases/unit_standin.sp"

# a bench trim of the unit bench's NMOS diode, with no counterpart in the cell
BENCH_ONLY_SIZES = {"level_l"}

# The diodes' source finger keeps literal sizes: L = 0.18 um is the edge of two
# pfet_01v8 model bins, and ngspice in HSPICE mode bins a literal and a
# parameter on opposite sides of it, while the extracted cell's fingers are literal.
LITERAL_SIZES = {"XMpsource": "src"}


def figures_for(tmp_path, ip, current_n, standin=STANDIN):
    params = f".param standin_ip={ip}u standin_in={current_n}u"
    figures, run = run_bench("benches/unit.sp", [standin], tmp_path, params=params)
    assert run.returncode == 0, run.stdout[-1500:] + run.stderr[-1500:]
    return figures


@pytest.mark.parametrize("ip, current_n, expected", [
    (208.4, 200.0, 4.2),     # just past the 4% row, PMOS high
    (200.0, 208.4, 4.031),   # just past, NMOS high
    (207.9, 200.0, 3.95),    # just inside
])
def test_pn_error_both_orders(tmp_path, ip, current_n, expected):
    figures = figures_for(tmp_path, ip, current_n)
    assert figures["i_p_ua"] == pytest.approx(ip, rel=1e-4)
    assert figures["i_n_ua"] == pytest.approx(current_n, rel=1e-4)
    assert figures["ip_ua"] == figures["i_p_ua"] and figures["in_ua"] == figures["i_n_ua"]
    assert figures["pn_err_pct"] == pytest.approx(expected, abs=0.002)
    assert (figures["pn_err_pct"] > 4) == (expected > 4)


def test_wrong_sense_fails_the_row(tmp_path):
    figures = figures_for(tmp_path, -220.0, -220.0)
    assert figures["pn_err_pct"] == 1000


# off cell of the stand-in leaking a known current into OUT, or out of it
@pytest.mark.parametrize("leak, expected_na", [("VDD OUT", 5.0), ("OUT VSS", -5.0)])
def test_off_cell_current_sense(tmp_path, leak, expected_na):
    standin = tmp_path / "leaky.sp"
    standin.write_text(STANDIN.read_text().replace(".ends", f"Bleak {leak} I = 5n\n.ends"))
    figures = figures_for(tmp_path, 220.0, 220.0, standin)
    assert figures["i_off_na"] == pytest.approx(expected_na, rel=1e-4)


def test_missing_cell_gives_no_figure(tmp_path):
    figures, run = run_bench("benches/unit.sp", [], tmp_path)
    assert_void(figures, run, "unknown subckt")


def test_garbled_cell_gives_no_figure(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(STANDIN.read_text().replace("Bn OUT VSS I =", "Bn OUT VSS"))
    figures, run = run_bench("benches/unit.sp", [garbled], tmp_path,
                             params=".param standin_ip=220u standin_in=220u")
    assert_void(figures, run, "mal formed B source instance")


def test_figure_lines_parse_or_raise():
    assert figures_in("i_p_ua = 2.131439e+02\nNo. of Data Rows : 1\n") == {"i_p_ua": 213.1439}
    with pytest.raises(ValueError, match="pn_err_pct = failed"):
        figures_in("i_p_ua = 2.131439e+02\npn_err_pct = failed\n")
    with pytest.raises(ValueError, match="pn_err_pct = nan"):
        figures_in("pn_err_pct = nan\n")


def test_size_deck_is_current():
    assert SIZES.read_text() == bench_sizes()


def kit_device_sizes(deck):
    """(line, key, value) of every w= and l= on a kit device line of a deck."""
    for line in deck.read_text().splitlines():
        if re.match(r"(?i)x\S*\s.*\ssky130_fd_pr__", line):
            for key, value in re.findall(r"(?i)\b([wl])\s*=\s*(\S+)", line):
                yield line, key, value


def test_bench_sizes_come_from_the_size_deck():
    sizes = dict(re.findall(r"(\w+)=(\S+)", SIZES.read_text()))
    names = set(sizes) | BENCH_ONLY_SIZES
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert len(decks) >= 2
    seen = 0
    for deck in decks:
        for line, key, value in kit_device_sizes(deck):
            seen += 1
            prefix = LITERAL_SIZES.get(line.split()[0])
            if prefix:
                assert float(value) == float(sizes[f"{prefix}_{key.lower()}"]), f"{deck.name}: stale size in: {line}"
                continue
            assert re.fullmatch(r"\{(\w+)\}", value), f"{deck.name}: literal size in: {line}"
            assert value[1:-1] in names, f"{deck.name}: {value} is no size of the size deck: {line}"
    assert seen >= 20


BIN_DECK = """* the source finger written with a literal and with the size parameters
Vdd vdd 0 {vdd}
Vg g 0 0.9
Vd d 0 1.1
XMliteral d g vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 nf=1
XMnamed d g vdd vdd sky130_fd_pr__pfet_01v8 w={src_w} l={src_l} nf=1
.control
op
let literal_vth = @m.xmliteral.msky130_fd_pr__pfet_01v8[vth]
let named_vth = @m.xmnamed.msky130_fd_pr__pfet_01v8[vth]
print literal_vth named_vth
.endc
.end
"""


def test_source_finger_still_sits_on_a_bin_edge(tmp_path):
    # signoff runs ngspice in HSPICE mode, which the start-up file in the run's folder sets here
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = tmp_path / "bins.sp"
    deck.write_text(BIN_DECK)
    figures, run = run_bench(deck, [], tmp_path, corner="ff", vdd=1.98)
    assert run.returncode == 0, run.stdout[-1500:] + run.stderr[-1500:]
    assert "Compatibility modes selected: hs a" in run.stdout
    assert figures["literal_vth"] != pytest.approx(figures["named_vth"], abs=1e-3), \
        "the literal and the parameter now bin alike: give XMpsource its size parameters"


def test_size_check_catches_a_literal(tmp_path):
    deck = tmp_path / "literal.sp"
    deck.write_text("* a deck\nXMa d g s b sky130_fd_pr__nfet_01v8 w={sink_w} l=0.4 nf=1\n")
    assert [(key, value) for _, key, value in kit_device_sizes(deck)] == [("w", "{sink_w}"), ("l", "0.4")]
