#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run (extracted integrator core, other blocks schematic, typical corner).

Usage: python3 scripts/plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is the
configuration's folder under build/signoff (for example build/signoff/pdm).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import pwm  # noqa: E402


def triangle(run, out):
    time, (itri, slope) = pwm.read_wrdata(os.path.join(run, "spec", "integrator", "tt", "triangle.txt"), 2)
    marks = pwm.crossings(time, slope, pwm.logic_level(slope), True)
    start = marks[marks > 60e-6][0]
    keep = (time >= start) & (time <= start + 2.2e-5)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot((time[keep] - start) * 1e6, itri[keep] * 1e6, color="tab:blue", label="Itri")
    axis.axhline(0.475, color="gray", linestyle=":", linewidth=0.8)
    axis.axhline(4.275, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("Itri (uA)")
    axis.set_title("Triangle current, integrator bench, tt, extracted core", fontsize=9)
    right = axis.twinx()
    right.plot((time[keep] - start) * 1e6, slope[keep], color="tab:orange", linewidth=0.8, label="slope")
    right.set_ylabel("slope (V)")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "triangle_tt.png"))


def tone(run, out):
    time, (value,) = pwm.read_wrdata(os.path.join(run, "spec", "tone", "tt", "tone.txt"), 1)
    centres, duties, carrier = pwm.period_duties(time, value)
    start, stop = 60e-6, 60e-6 + 1e-3
    keep = (centres >= start) & (centres < stop)
    mean, amplitudes = pwm.harmonic_fit(centres, duties, 1e3, start, 1, carrier)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    axes[0].plot((centres[keep] - start) * 1e3, duties[keep] * 100, ".", markersize=3)
    axes[0].set_xlabel("time (ms)")
    axes[0].set_ylabel("duty of each period (%)")
    axes[0].set_title("1 kHz, 3.2 uApp, tone bench, tt, extracted core", fontsize=9)
    axes[1].bar(range(1, 9), 20 * np.log10(np.maximum(amplitudes / amplitudes[0], 1e-6)))
    axes[1].set_xlabel("harmonic")
    axes[1].set_ylabel("relative to fundamental (dB)")
    thd_pct = pwm.thd(os.path.join(run, "spec", "tone", "tt", "tone.txt"), 1e3, start, 1)["thd_pct"]
    axes[1].set_title("THD %.2f %%" % thd_pct, fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "tone_tt.png"))


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    try:
        triangle(run, out)
        tone(run, out)
    except pwm.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
