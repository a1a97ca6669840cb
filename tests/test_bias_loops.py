import pytest

from benchrun import ROOT, run_bench
from test_bias_bench import ran

BIAS = "benches/bias.sp"

# loop: (sensed node, the pair device that senses it, the node after it in the device's pins)
LOOPS = {"n": ("nz", "XM1", "tailn"), "p": ("pz", "XM5", "tailp")}

# name: (process, temperature, ibias_scale, vref_lift), the supply given apart
POINTS = {"tt": ("tt", 27, 1.8, 1.0, 0.0), "fs_cold_low": ("fs", -40, 1.62, 1.1, 0.0),
          "ss_hot_low": ("ss", 85, 1.62, 0.9, 0.05)}

BROKEN = """* ipg_bias with one loop broken at the gate that senses its diode
.param vsup={vdd}
Vdd vdd 0 {vsup}
Iref vdd ibias {20u * SCALE}
Vref vref 0 {0.4 * vsup + LIFT}
Xbias vdd 0 ibias vref vbp_big vbp_small vbn_big vbn_small vstarve ipg_bias
.option klu
.control
ac dec 40 10k 1g
let loop = -v(xbias.NODE) / v(xbias.NODE_gate)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_fu when loop_mag=1 fall=1
meas ac loop_phase_fu find loop_phase when loop_mag=1 fall=1
let broken_fu_mhz = loop_fu / 1e6
let broken_pm_deg = 180 + loop_phase_fu
print broken_fu_mhz broken_pm_deg
.endc
.end
"""


def broken_netlist(netlist, side, folder):
    """The schematic netlist with the sensing pair's gate fed through a 1 GH choke and an AC source on 1 F."""
    node, device, after = LOOPS[side]
    lines = netlist.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    assert len(found) == 1, device
    words = lines[found[0]].split()
    assert words[2:4] == [node, after], words
    words[2] = f"{node}_gate"
    lines[found[0]] = " ".join(words)
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[end:end] = [f"Lbreak {node} {node}_gate 1e9", f"Cbreak inject {node}_gate 1",
                      "Vinject inject 0 dc 0 ac 1"]
    path = folder / f"ipg_bias_broken_{side}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, includes, folder, point):
    """One run at a point of POINTS, the bench's own parameters set after its defaults."""
    process, temp, vdd, scale, lift = point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    copy = folder / "deck.sp"
    copy.write_text((ROOT / deck).read_text().replace("SCALE", str(scale)).replace("LIFT", str(lift)))
    return ran(run_bench(copy, includes, folder, corner=process, vdd=vdd, params=f".temp {temp}",
                         overrides=f".param ibias_scale={scale} vref_lift={lift}"))


@pytest.fixture(scope="module")
def benches(ipg_cell_netlist, ipg_bias_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return {name: simulate(BIAS, [ipg_cell_netlist, ipg_bias_netlist], folder / name, point)
            for name, point in POINTS.items()}


# The bench's reading from VREF skips the pair's mirror pole, which the broken
# loop keeps, and the two differ by -1.1 to +6.8 degrees over these points.
@pytest.mark.parametrize("name", sorted(POINTS))
@pytest.mark.parametrize("side", sorted(LOOPS))
def test_loop_gain_against_the_broken_loop(benches, ipg_bias_netlist, tmp_path, side, name):
    deck = tmp_path / "broken.sp"
    deck.write_text(BROKEN.replace("NODE", LOOPS[side][0]))
    broken = simulate(deck, [broken_netlist(ipg_bias_netlist, side, tmp_path)], tmp_path / "run", POINTS[name])
    bench = benches[name]

    assert bench[f"{side}_loop_pm_deg"] == pytest.approx(broken["broken_pm_deg"], abs=8.0)
    assert bench[f"{side}_loop_fu_mhz"] == pytest.approx(broken["broken_fu_mhz"], rel=0.2)
