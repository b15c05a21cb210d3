"""Plots for the README, made by `make plots` (tuning curves and lock transient at tt)."""
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from clockgen import loopbench, measure, ringbench, sim, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
WORK = ROOT / "build" / "plots"
VCTRL = (0.2, 0.275, 0.35, 0.425, 0.5)


def tuning():
    corner = sim.Corner.standalone("tt", WORK / "tuning", loopbench.CELLS, loopbench.LEVELS)
    ring = sim.Corner.standalone("tt", WORK / "tuning" / "ring", ringbench.CELLS, ringbench.LEVELS)
    state, kick_period, _ = ringbench.kick(ring)
    phases = {f"ph{k}": state[f"ph{k}"] for k in range(10)}
    points = [(band, vctrl) for band in range(8) for vctrl in VCTRL]
    frequencies = sim.together([
        lambda band=band, vctrl=vctrl: loopbench.tune_point(
            corner, phases, band, vctrl, f"{vctrl * 1000:.0f}mv", loopbench.DIVIDE,
            ringbench.period_guess(kick_period, band, "lo"))[0]
        for band, vctrl in points])
    results = [(band, vctrl, frequency) for (band, vctrl), frequency in zip(points, frequencies)]
    (WORK / "tuning.json").write_text(json.dumps(results))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        volts = [v for b, v, _ in results if b == band]
        freqs = [f / 1e6 for b, _, f in results if b == band]
        axes.plot(volts, freqs, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(750, 1000, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring tuning at tt, schematic (make plots)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "tuning_tt.png")


def lock(folder):
    """Phase error of the settling run and of the short transistor run."""
    vdd = 0.7
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    for name, label in (("settle", "settling run (behavioural ring and divider)"),
                        ("short", "short run (every block on transistors)")):
        data = waveform.read_wrdata(folder / name / "wave.txt")
        t, ref = data["v(ref)"]
        _, fb = data["v(fb)"]
        rises = waveform.crossings(t, ref, vdd / 2)
        fb_rises = waveform.crossings(t, fb, vdd / 2)
        fb_rises = fb_rises[fb_rises > rises[0] - loopbench.TREF / 2]
        errors = measure.pfd_phase_error(rises[:-1], fb_rises)
        top.plot(rises[:-1] * 1e9, errors * 1e12, marker=".", label=label)
        key = "v(vctrl)" if name == "settle" else "v(xcg.vctrl)"
        tv, vctrl = data[key]
        bottom.plot(tv * 1e9, vctrl * 1e3, linewidth=0.8, label=label)
    top.set_ylabel("PFD phase error (ps)")
    top.set_title("Lock at 5 GHz, tt (make lock, then make plots)", fontsize=10)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_xlabel("time in each run (ns)")
    bottom.set_ylabel("vctrl (mV)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "lock_tt.png")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    runs = ROOT / "build" / "signoff" / "clockgen.sim.loop" / "spec" / "loop" / "tt"
    if not (runs / "short" / "wave.txt").is_file():
        print(f"error: no loop run in {runs}, run make lock first", file=sys.stderr)
        return 1
    lock(runs)
    tuning()
    return 0


if __name__ == "__main__":
    sys.exit(main())
