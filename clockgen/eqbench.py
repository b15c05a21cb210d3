"""Block measurements of the equalizer at one corner, for the model and the equalizer document.

    python3 -m clockgen.eqbench --corner tt
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import sys
import time

import numpy as np

from clockgen import deck as corner_deck
from clockgen import modelbench, spread, waveform
from clockgen.sim import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["ring_stage", "edge_det", "pulse_comb", "outbuf", "dvvc", "avg"]
FREF = 125e6
DIVIDE = 8
TARGET = DIVIDE * FREF
UPDATE = 1 / FREF
BAND_STEP = 1.19
FIRST_BAND = 3
WORKERS = 4

# ring runs, in ring cycles
SETTLE = 3
RESETTLE = 2
MEASURE = 4
RING_STEP = 2e-12
VEQ_STEP = 20e-3
TUNE_SPAN = 0.05
TUNE_TOLERANCE = 3e-3
SLOWEST = 0.55


class Corner(modelbench.Corner):
    """The model bench's corner with the equalizer cells in its netlist."""

    @classmethod
    def standalone(cls, name, workdir):
        corner = corner_deck.corners()[name]
        values = {"vdd": corner["vdd"], "temp": corner["temp"], **corner["params"]}
        cells = "".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in CELLS)
        return cls(name, values, workdir, corner_deck.header(corner), cells)


def run_jobs(corner, jobs, workers=WORKERS):
    """Run (name, text) decks side by side through the pool; {name: (folder, cpu)}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(modelbench.simulate, corner, name, text) for name, text in jobs}
        return {name: future.result() for name, future in futures.items()}


# ring sensitivity to veq

def ring_lines(corner, band, vctrl, veq):
    """Ring, multiplier, spine and divider loads; veq is a list of five source values or waves."""
    vdd = corner.vdd
    phases = " ".join(f"ph{k}" for k in range(10))
    lines = [f"vdd vdd 0 {vdd}", f"vc vctrl 0 {vctrl:.6f}", f"vcoarse vcoarse 0 {vdd / 2}"]
    lines += [f"vveq{n} veq{n} 0 {wave}" for n, wave in enumerate(veq)]
    lines += [f"vth{k} th{k} 0 {vdd if k <= band else 0}" for k in range(1, 8)]
    lines += [f"xring {phases} vctrl vcoarse veq0 veq1 veq2 veq3 veq4 th1 th2 th3 th4 th5 th6 th7 vdd 0 ring",
              f"xmult {phases} pulse0 pulse1 pulse2 pulse3 pulse4 clkout vdd 0 mult",
              f"cspine clkout 0 {modelbench.SPINE_LOAD * corner.cscale:g}"]
    lines += [f"xload{k} ph{k} vdd 0 div678_dummy" for k in range(10)]
    lines += [f"cw_ph{k} ph{k} 0 {{cwire}}" for k in range(10)]
    lines += [f"cw_pulse{k} pulse{k} 0 {{cwire}}" for k in range(5)]
    lines += [f"cw_veq{n} veq{n} 0 {{cwire}}" for n in range(5)]
    lines += [f".ic v(ph0)={vdd} v(ph5)=0"]
    return "\n".join(lines) + "\n"


def step_wave(level, step, begin, flip, edge=20e-12):
    """level, then level + step from begin, then level - step from flip."""
    points = [(0, level), (begin, level), (begin + edge, level + step), (flip, level + step),
              (flip + edge, level - step)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.6f}" for t, v in points) + ")"


def sensitivity_decks(corner, band, vctrl, period=1 / TARGET):
    """One deck for each veq, which steps it up and then down by VEQ_STEP."""
    begin = SETTLE * period
    flip = begin + (RESETTLE + MEASURE) * period
    stop = flip + (RESETTLE + MEASURE) * period
    windows = ((begin + RESETTLE * period, flip), (flip + RESETTLE * period, stop))
    control = (".control\n" + modelbench.options() + "save v(ph0) v(clkout)\n"
               f"tran 1p {stop:.12g} 0 {RING_STEP:.3g}\n"
               "wrdata wave.txt v(ph0) v(clkout)\n.endc\n")
    jobs = []
    for n in range(5):
        veq = [f"{corner.vdd / 2:.6f}"] * 5
        veq[n] = step_wave(corner.vdd / 2, VEQ_STEP, begin, flip)
        body = ring_lines(corner, band, vctrl, veq) + control
        jobs.append((f"veq{n}", corner.deck(f"ring periods with veq{n} stepped, band {band}", body)))
    return jobs, windows, stop


def window_periods(t, ring, out, level, window):
    """The five output periods averaged over the whole ring cycles of a window."""
    ring_edges = waveform.crossings(t, ring, level, "rise")
    out_edges = waveform.crossings(t, out, level, "rise")
    inside = ring_edges[(ring_edges >= window[0]) & (ring_edges < window[1])]
    if inside.size < 3:
        raise SimulationError(f"{inside.size} ring edges from {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
    periods, _, _ = spread.period_spread(out_edges, inside, inside.size - 2)
    return periods


def sensitivity_matrix(corner, folders, windows, stop):
    """S[j, n]: output period j over veq n (ps per mV), from the up and down windows of each run."""
    matrix = np.zeros((5, 5))
    for n in range(5):
        data = modelbench.read_table(folders[n] / "wave.txt", ["v(ph0)", "v(clkout)"])
        t, ring = data["v(ph0)"]
        if t[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"veq{n}: stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
        _, out = data["v(clkout)"]
        up = window_periods(t, ring, out, corner.vdd / 2, windows[0])
        down = window_periods(t, ring, out, corner.vdd / 2, windows[1])
        matrix[:, n] = (up - down) / (2 * VEQ_STEP) * 1e12 / 1e3
    return matrix


def sensitivity(corner, band, vctrl, workers=WORKERS):
    """The 5 x 5 sensitivity of the output periods to veq (ps per mV) at a band and vctrl; and CPU s."""
    jobs, windows, stop = sensitivity_decks(corner, band, vctrl)
    done = run_jobs(corner, jobs, workers)
    folders = [done[f"veq{n}"][0] for n in range(5)]
    return sensitivity_matrix(corner, folders, windows, stop), sum(cpu for _, cpu in done.values())


def tune(corner, workers=WORKERS):
    """Band and vctrl that put the ring within TUNE_TOLERANCE of TARGET, with veq and vcoarse at vmid."""
    vdd = corner.vdd
    low, high = 0.2, vdd - 0.2
    measured, cpu, band = {}, 0.0, FIRST_BAND
    for attempt in range(4):
        # the first band can run far from the target, so its windows are sized for a slow ring
        period = 1 / (SLOWEST * TARGET) if attempt == 0 else 1 / TARGET
        points = [vdd / 2 - TUNE_SPAN, vdd / 2 + TUNE_SPAN]
        text, windows, stop = modelbench.tuning_deck(corner, band, points, period)
        folder, seconds = modelbench.simulate(corner, f"tune_b{band}", text)
        cpu += seconds
        measured[band] = list(zip(points, modelbench.tuning_result(corner, folder, points, windows, stop)))
        middle = math.sqrt(measured[band][0][1] * measured[band][1][1])
        following = min(7, max(0, band + round(math.log(middle / TARGET) / math.log(BAND_STEP))))
        if following in measured:
            break
        band = following
    band = min(measured, key=lambda b: abs(math.log(math.sqrt(measured[b][0][1] * measured[b][1][1]) / TARGET)))
    (v0, f0), (v1, f1) = measured[band]
    vctrl = v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
    if not low <= vctrl <= high:
        raise SimulationError(f"band {band} needs vctrl {vctrl:.3f} V, outside {low:.3f} to {high:.3f} V")
    text, windows, stop = modelbench.tuning_deck(corner, band, [vctrl], 1 / TARGET)
    folder, seconds = modelbench.simulate(corner, f"tune_b{band}_lock", text)
    cpu += seconds
    frequency = modelbench.tuning_result(corner, folder, [vctrl], windows, stop)[0]
    if abs(frequency / TARGET - 1) > TUNE_TOLERANCE:
        kv = (f1 - f0) / (v1 - v0)
        vctrl += (TARGET - frequency) / kv
    return band, vctrl, frequency, cpu


# loop modes

def wiring():
    """Difference and averaging matrices of the equalizer's wiring.

    DVVC j reads period j against period j+3 and feeds averaging circuits
    2j and 2j+1 (mod 5), each of which takes the mean of its two DVVCs.
    """
    difference = np.eye(5)
    average = np.zeros((5, 5))
    for j in range(5):
        difference[j, (j + 3) % 5] -= 1
        average[(2 * j) % 5, j] += 0.5
        average[(2 * j + 1) % 5, j] += 0.5
    return difference, average


def mode_gains(matrix):
    """Eigenvalues of difference x S x average without the common mode (ps per mV), by magnitude."""
    difference, average = wiring()
    values = np.linalg.eigvals(difference @ np.asarray(matrix) @ average)
    values = values[np.argsort(np.abs(values))]
    return values[1:]


# command line

def note(text):
    print(f"# {text}".replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if args.corner:
        corner = Corner.standalone(args.corner, args.out or ROOT / "build" / "eqbench" / args.corner)
    elif "SIGNOFF_DIR" in os.environ:
        corner = Corner.from_signoff()
    else:
        parser.error("give --corner outside signoff")
    began = time.time()
    try:
        band, vctrl, frequency, cpu = tune(corner, args.workers)
        note(f"ring at band {band}, vctrl {vctrl:.4f} V ({frequency / 1e6:.2f} MHz at the last tuning run), "
             f"veq and vcoarse at vdd/2")
        matrix, seconds = sensitivity(corner, band, vctrl, args.workers)
        cpu += seconds
    except (SimulationError, waveform.WaveformError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for j in range(5):
        for n in range(5):
            figure(f"eq_s_{j}{n}_ps_per_mv", matrix[j, n])
    gains = mode_gains(matrix)
    for k, value in enumerate(gains):
        note(f"mode {k}: {abs(value):.4f} ps/mV at {math.degrees(math.atan2(value.imag, -value.real)):+.1f} "
             "degrees from the negative real axis")
    note(f"CPU {cpu:.0f} s, wall {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
