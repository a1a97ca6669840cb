import math
import re

import pytest

from benchrun import ROOT, assert_void, run_bench
from klomp import devices
from klomp.cells.ipg_cell import FINGERS

STANDIN = ROOT / "tests/cases/switch_standin.sp"
BENCH = ROOT / "benches/switch.sp"
VDD = 1.8
FIGURES = ("q_p_err_pct", "q_n_err_pct", "pn_charge_pct", "kick_p_fc", "kick_n_fc", "spike_p_mv", "spike_n_mv")

# bench load and edges
LOAD_OHM = 50.0
PAD_F = 0.5e-12
EDGE_S = 100e-12


def standin_params(ip=220.0, current_n=220.0, qp=0.0, qn=0.0, leak=0.0, cp=0.0, cn=0.0):
    return (f".param standin_ip={ip}u standin_in={current_n}u standin_qp={qp}f standin_qn={qn}f"
            f" standin_leak={leak}u standin_cp={cp}f standin_cn={cn}f")


def standin_figures(tmp_path, **values):
    figures, run = run_bench("benches/switch.sp", [STANDIN], tmp_path, params=standin_params(**values))
    assert run.returncode == 0, run.stdout[-1500:] + run.stderr[-1500:]
    return figures


def test_ideal_slot_carries_its_dc_charge(tmp_path):
    figures = standin_figures(tmp_path, ip=220.0, current_n=180.0)
    assert figures["i_p_dc_ua"] == pytest.approx(220.0, rel=1e-6)
    assert figures["i_n_dc_ua"] == pytest.approx(180.0, rel=1e-6)
    assert figures["q_p_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["q_n_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["spike_p_mv"] < 0.01 and figures["spike_n_mv"] < 0.01
    assert figures["plateau_p_mv"] == pytest.approx(LOAD_OHM * 220e-6 * 1e3, rel=0.01)
    assert figures["plateau_n_mv"] == pytest.approx(-LOAD_OHM * 180e-6 * 1e3, rel=0.01)


# 11 fC is 5% of 220 uA for 1 ns; unequal in both orders so a swapped path shows
@pytest.mark.parametrize("qp, qn, expected_p, expected_n", [
    (11.0, -6.6, 5.0, -3.0),
    (-6.6, 11.0, -3.0, 5.0),
])
def test_extra_charge_on_turn_on(tmp_path, qp, qn, expected_p, expected_n):
    figures = standin_figures(tmp_path, qp=qp, qn=qn)
    assert figures["q_p_err_pct"] == pytest.approx(expected_p, abs=0.01)
    assert figures["q_n_err_pct"] == pytest.approx(expected_n, abs=0.01)


# slot P/N just past the 4% row and just inside, in both orders
@pytest.mark.parametrize("ip, current_n, expected", [
    (208.4, 200.0, 4.2),
    (200.0, 208.4, -4.031),
    (207.9, 200.0, 3.95),
])
def test_slot_pn_both_orders(tmp_path, ip, current_n, expected):
    figures = standin_figures(tmp_path, ip=ip, current_n=current_n)
    assert figures["pn_charge_delta_pct"] == pytest.approx(expected, abs=0.005)
    assert figures["pn_charge_pct"] == pytest.approx(abs(expected), abs=0.005)


def test_slot_pn_counts_the_extra_charge(tmp_path):
    # 11 fC more on the PMOS turn-on is 231 fC against 220 fC
    figures = standin_figures(tmp_path, qp=11.0)
    assert figures["pn_charge_delta_pct"] == pytest.approx(5.0, abs=0.01)


def test_slot_charge_the_wrong_way_fails_the_row(tmp_path):
    figures = standin_figures(tmp_path, ip=-220.0)
    assert figures["pn_charge_pct"] == 1000


def test_standby_current_is_taken_out(tmp_path):
    # 2 uA into OUT from every cell: the PMOS DC current reads 222 uA and the
    # NMOS one 218 uA, while each slot still carries 220 fC of its own
    figures = standin_figures(tmp_path, leak=2.0)
    assert figures["i_p_idle_na"] == pytest.approx(2000.0, rel=1e-4)
    assert figures["i_n_idle_na"] == pytest.approx(2000.0, rel=1e-4)
    assert figures["q_p_err_pct"] == pytest.approx(100 * (220 / 222 - 1), abs=0.01)
    assert figures["q_n_err_pct"] == pytest.approx(100 * (220 / 218 - 1), abs=0.01)


def test_kick_of_a_known_capacitor(tmp_path):
    # each gate line sees a capacitor to a node that swings the full supply at turn-on
    figures = standin_figures(tmp_path, cp=3.0, cn=2.0)
    assert figures["kick_p_fc"] == pytest.approx(3.0 * VDD, rel=1e-3)
    assert figures["kick_n_fc"] == pytest.approx(2.0 * VDD, rel=1e-3)


def peak_by_hand(current_a, extra_c):
    """Load voltage at the end of a linear current edge carrying a square charge pulse, through the pad's RC."""
    tau = LOAD_OHM * PAD_F
    settled = 1 - math.exp(-EDGE_S / tau)
    # the ramp lags by tau there, the pulse has nearly settled
    return LOAD_OHM * (current_a * (1 - tau / EDGE_S * settled) + extra_c / EDGE_S * settled) * 1e3


@pytest.mark.parametrize("qp, qn", [(22.0, 11.0), (11.0, 22.0)])
def test_spike_of_a_known_pulse(tmp_path, qp, qn):
    figures = standin_figures(tmp_path, qp=qp, qn=qn)
    expected_p = peak_by_hand(220e-6, qp * 1e-15) - figures["plateau_p_mv"]
    expected_n = peak_by_hand(220e-6, qn * 1e-15) + figures["plateau_n_mv"]
    assert figures["spike_p_mv"] == pytest.approx(expected_p, rel=0.03)
    assert figures["spike_n_mv"] == pytest.approx(expected_n, rel=0.03)


def test_a_pulse_against_the_plateau_is_no_spike(tmp_path):
    figures = standin_figures(tmp_path, qp=-11.0, qn=-11.0)
    assert figures["spike_p_mv"] < 0.01 and figures["spike_n_mv"] < 0.01


def test_missing_cell_gives_no_figure(tmp_path):
    figures, run = run_bench("benches/switch.sp", [], tmp_path)
    assert_void(figures, run, "unknown subckt")


def test_garbled_cell_gives_no_figure(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(STANDIN.read_text().replace("Bp VDD OUT I =", "Bp VDD OUT"))
    figures, run = run_bench("benches/switch.sp", [garbled], tmp_path, params=standin_params())
    assert_void(figures, run, "mal formed B source instance")


def test_failed_measure_gives_no_figure(tmp_path):
    # without the node px the level measure fails, and the deck must stop with exit status 1
    broken = tmp_path / "no_px.sp"
    broken.write_text(STANDIN.read_text().replace("Rpx px VSS 1e12\n", ""))
    figures, run = run_bench("benches/switch.sp", [broken], tmp_path, params=standin_params(cp=1.0, cn=1.0))
    assert run.returncode == 1
    assert "meas tran px_on_v find v(xpdc.px) at=2.9n failed!" in run.stdout
    assert "switch: a measure failed" in run.stdout
    assert not set(FIGURES) & set(figures)


def test_every_printed_figure_is_in_the_guard():
    control = BENCH.read_text().split(".control", 1)[1]
    printed = {name for line in re.findall(r"(?m)^\s*print (.*)$", control) for name in line.split()}
    summed = {name for line in re.findall(r"(?m)^let figures_\w+ = (.*)$", control) for name in line.split(" + ")}
    assert set(FIGURES) <= printed
    assert printed == summed


def test_bias_is_the_unit_benchs():
    def bias(deck):
        return [line for line in deck.read_text().splitlines()
                if re.match(r"(Iref|XM|XR|\.param level_l)", line)]
    assert bias(BENCH) == bias(ROOT / "benches/unit.sp")
    assert len(bias(BENCH)) == 12


FINGER_DECK = """* source and sink fingers at the switching bench's levels
Vdd vdd 0 {vdd}
Vgp gp 0 VBP
Vdp dp 0 PX
XMp dp gp vdd vdd sky130_fd_pr__pfet_01v8 w={src_w} l={src_l} nf=1
Vgn gn 0 VBN
Vdn dn 0 NY
XMn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} nf=1
.control
op
let p_vgs_on = @m.xmp.msky130_fd_pr__pfet_01v8[vgs]
let p_vth_on = @m.xmp.msky130_fd_pr__pfet_01v8[vth]
let p_cgdo = @m.xmp.msky130_fd_pr__pfet_01v8[cgdo]
let n_vgs_on = @m.xmn.msky130_fd_pr__nfet_01v8[vgs]
let n_vth_on = @m.xmn.msky130_fd_pr__nfet_01v8[vth]
let n_cgdo = @m.xmn.msky130_fd_pr__nfet_01v8[cgdo]
print p_vgs_on p_vth_on p_cgdo n_vgs_on n_vth_on n_cgdo
alter vdp {vdd}
alter vdn 0
op
let p_vgs_off = @m.xmp.msky130_fd_pr__pfet_01v8[vgs]
let p_vth_off = @m.xmp.msky130_fd_pr__pfet_01v8[vth]
let n_vgs_off = @m.xmn.msky130_fd_pr__nfet_01v8[vgs]
let n_vth_off = @m.xmn.msky130_fd_pr__nfet_01v8[vth]
print p_vgs_off p_vth_off n_vgs_off n_vth_off
showmod m.xmp.msky130_fd_pr__pfet_01v8 : toxe epsrox
showmod m.xmn.msky130_fd_pr__nfet_01v8 : toxe epsrox
.endc
.end
"""


def model_values(text, name):
    values = [float(value) for value in re.findall(rf"(?m)^\s*{name}\s+(\S+)\s*$", text)]
    assert len(values) == 2, f"{name}: {values}"
    return values


def test_kick_against_hand_calculation(ipg_cell_netlist, tmp_path):
    simulated, run = run_bench("benches/switch.sp", [ipg_cell_netlist], tmp_path)
    assert run.returncode == 0, run.stdout[-1500:] + run.stderr[-1500:]

    # each finger alone at the bench's own line and drain levels, on and with its drain collapsed
    deck = FINGER_DECK.replace("VBP", str(simulated["vbp_v"])).replace("PX", str(simulated["px_on_v"]))
    deck = deck.replace("VBN", str(simulated["vbn_v"])).replace("NY", str(simulated["ny_on_v"]))
    (tmp_path / "fingers.sp").write_text(deck)
    op, run = run_bench(tmp_path / "fingers.sp", [], tmp_path)
    assert run.returncode == 0, run.stdout[-1500:] + run.stderr[-1500:]
    toxe, epsrox = model_values(run.stdout, "toxe"), model_values(run.stdout, "epsrox")
    epsilon0 = 8.854e-12

    # Turn-on moves a gate line by the overlap charge of the drain swing and by
    # the channel charge between triode at Vds = 0 and saturation:
    #   kick = fingers * (Cgdo * swing + Cox * W * L * (Vov_off - 2/3 * Vov_on))
    # Each Vov comes from its own op point. With its drain collapsed the 0.18 um
    # source's threshold is about 32 mV higher (DIBL), which takes some 40% off
    # the plain third of Cox W L Vov.
    hand = {}
    for index, (path, size, swing) in enumerate((
            ("p", devices.IPG_SOURCE, VDD - simulated["px_on_v"]),
            ("n", devices.IPG_SINK, simulated["ny_on_v"]))):
        cox = epsrox[index] * epsilon0 / toxe[index]
        gate_area = size.w * size.l * 1e-12
        vov_on = abs(op[f"{path}_vgs_on"]) - abs(op[f"{path}_vth_on"])
        vov_off = abs(op[f"{path}_vgs_off"]) - abs(op[f"{path}_vth_off"])
        overlap = op[f"{path}_cgdo"] * swing
        channel = cox * gate_area * (vov_off - 2 / 3 * vov_on)
        hand[path] = FINGERS * (overlap + channel) * 1e15

    for path in ("p", "n"):
        ratio = simulated[f"kick_{path}_fc"] / hand[path]
        assert 0.65 <= ratio <= 1.35, f"kick_{path}_fc {simulated[f'kick_{path}_fc']:.2f} fC, hand calculation {hand[path]:.2f} fC"
