"""Plot the pulse plan (shape, staircase spectrum, slot window): pulse_plan.py [PNG]."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import sympy

from klomp import pulse


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).with_name("pulse_plan.png")
    plan = pulse.plan()
    slot = plan["slot_ns"] * 1e-9
    sigma = plan["shape"]["sigma_ns"] * 1e-9
    tau = plan["tau_ps"] * 1e-12
    levels = [row["sign"] * row["planned_ratio"] for row in plan["lobes"]]
    counts = [plan["groups"][row["group"]] * row["sign"] / plan["groups"]["big"] for row in plan["lobes"]]

    figure, (shape_axis, spectrum_axis, window_axis) = plt.subplots(1, 3, figsize=(15, 4.2))

    # shape against the staircase
    time = np.linspace(-3.5, 3.5, 3000) * slot
    curve = sympy.lambdify(pulse.t, pulse.shape()["expression"], "numpy")(time / sigma)
    curve = curve / np.abs(pulse.shape()["values"]).max()
    start = -2 * slot
    stairs = np.zeros_like(time)
    for index, level in enumerate(counts):
        stairs[(time >= start + index * slot) & (time < start + (index + 1) * slot)] = level
    step = time[1] - time[0]
    decay = np.exp(-step / tau)
    smooth = np.zeros_like(stairs)
    for index in range(1, len(stairs)):
        smooth[index] = decay * smooth[index - 1] + (1 - decay) * stairs[index]
    shape_axis.plot(time * 1e9, curve, color="0.6", label=f"5th derivative, sigma {plan['shape']['sigma_ns']} ns")
    shape_axis.plot(time * 1e9, smooth, label=f"6/14 cell staircase, {plan['tau_ps']:g} ps pole")
    shape_axis.set_xlabel("time (ns)")
    shape_axis.set_ylabel("level (of the big lobe)")
    shape_axis.legend(loc="lower left", fontsize=8)
    shape_axis.grid(alpha=0.3)

    # spectrum at the chosen slot
    freq = np.linspace(1e6, 1.6e9, 4000)
    power = pulse.staircase_power(freq, slot, levels, tau)
    db = 10 * np.log10(power / power.max())
    band = plan["band_mhz"]
    spectrum_axis.plot(freq / 1e6, db)
    spectrum_axis.axhline(-10, color="0.5", linestyle=":")
    for edge in (band["f_lo"], band["f_hi"]):
        spectrum_axis.axvline(edge, color="C1", linestyle="--")
    spectrum_axis.axvspan(960, 1600, color="C3", alpha=0.1)
    spectrum_axis.set_ylim(-40, 2)
    spectrum_axis.set_xlabel("frequency (MHz)")
    spectrum_axis.set_ylabel("PSD (dB of peak)")
    margin = plan["sidelobe_margin_db"]["nominal"]
    spectrum_axis.axhline(-10 - margin, color="C3", linestyle=":", linewidth=0.8)
    spectrum_axis.text(1000, -14 - margin, f"sidelobe {margin:.2f} dB\nunder -10 dB", fontsize=8, color="C3",
                       verticalalignment="top")
    spectrum_axis.set_title(f"T = {plan['slot_ns']:g} ns: {band['f_lo']:.0f} to {band['f_hi']:.0f} MHz", fontsize=10)
    spectrum_axis.grid(alpha=0.3)

    # band against slot width
    slots = np.linspace(0.6e-9, 1.7e-9, 45)
    bands = [pulse.staircase_band(value, levels, tau) for value in slots]
    for key, label in (("f_lo", "low edge"), ("f_hi", "high edge"), ("bandwidth", "bandwidth")):
        window_axis.plot(slots * 1e9, [entry[key] / 1e6 for entry in bands], label=label)
    window_axis.axhline(960, color="C3", linestyle=":")
    window_axis.axhline(300, color="C2", linestyle=":")
    low, high = plan["slot_window_ns"]
    window_axis.axvspan(low, high, color="C2", alpha=0.1)
    short, long = plan["slot_range_ns"]
    window_axis.axvspan(short, long, color="C0", alpha=0.1, label="corners and trim")
    window_axis.axvline(plan["slot_ns"], color="k", linestyle="--")
    window_axis.set_xlabel("slot width T (ns)")
    window_axis.set_ylabel("MHz")
    window_axis.set_title(f"window {low:.2f} to {high:.2f} ns", fontsize=10)
    window_axis.legend(fontsize=8)
    window_axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
