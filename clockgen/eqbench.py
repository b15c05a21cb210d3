"""Block measurements of the equalizer at one corner: the update, the sensitivity of the periods to veq and the loop's modes.

    python3 -m clockgen.eqbench --corner tt
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

from clockgen import deck as corner_deck
from clockgen import modelbench, spread, waveform
from clockgen.sim import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["ring_stage", "edge_det", "pulse_comb", "outbuf", "dvvc", "avg", "phigen"]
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
TUNE_SPAN = 0.04
TUNE_TOLERANCE = 3e-3
# band 3 runs near 0.55 of the target at ss, so the first run is sized for a slower ring
SLOWEST = 0.4

# wiring
DISTANCE = 2
HOLD_WEIGHTS = ((3, 2, 0.5), (3, 4, 0.25), (3, 1, 0.25))
RADIUS_LIMIT = 0.6
DESIGN_GAIN = 7.0

UPDATE_FIGURES = ("eq_beta", "eq_alpha", "eq_alpha_beta", "update_lag_ns", "veq_step_mv",
                  "veq_kick_mv", "end_ns")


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


# one update

def update_deck(corner):
    """benches/avg.sp with the corner's header and netlist in place of its own includes."""
    lines = (ROOT / "benches" / "avg.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    if body[-1].strip().lower() == ".end":
        body = body[:-1]
    return corner.deck(lines[0], "\n".join(body) + "\n")


def read_figures(text, names):
    """The named 'name = number' lines of a log; every one must be there once, and finite."""
    if re.search(r"^\s*meas\S* .* failed!?$", text, re.M | re.I):
        raise SimulationError("a measurement failed")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        if name in names:
            if name in found:
                raise SimulationError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise SimulationError(f"{name} = {value} is not a number") from None
            if not math.isfinite(found[name]):
                raise SimulationError(f"{name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the log")
    return found


def update(corner):
    """Share and update fractions of one update with a parked ring stage on veq; figures and CPU s."""
    folder, cpu = modelbench.simulate(corner, "update", update_deck(corner))
    figures = read_figures((folder / "run.log").read_text(errors="replace"), UPDATE_FIGURES)
    if figures["end_ns"] < 6 - 1e-6:
        raise SimulationError(f"update: stopped at {figures['end_ns']:.3f} ns of 6 ns")
    return figures, cpu


# ring sensitivity to veq

def ring_lines(corner, band, vctrl, vcoarse, veq):
    """Ring, multiplier, spine and divider loads; veq is a list of five source values or waves."""
    vdd = corner.vdd
    phases = " ".join(f"ph{k}" for k in range(10))
    lines = [f"vdd vdd 0 {vdd}", f"vc vctrl 0 {vctrl:.6f}", f"vcoarse vcoarse 0 {vcoarse:.6f}"]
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


def sensitivity_decks(corner, band, vcoarse, period=1 / TARGET):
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
        body = ring_lines(corner, band, corner.vdd / 2, vcoarse, veq) + control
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


def sensitivity(corner, band, vcoarse, workers=WORKERS):
    """The 5 x 5 sensitivity of the output periods to veq (ps per mV) at a band and vcoarse; and CPU s."""
    jobs, windows, stop = sensitivity_decks(corner, band, vcoarse)
    done = run_jobs(corner, jobs, workers)
    folders = [done[f"veq{n}"][0] for n in range(5)]
    return sensitivity_matrix(corner, folders, windows, stop), sum(cpu for _, cpu in done.values())


def next_band(band, frequency):
    """The band whose centre the band steps put nearest the target."""
    return min(7, max(0, band + round(math.log(frequency / TARGET) / math.log(BAND_STEP))))


def tune(corner, workers=WORKERS):
    """Band and vcoarse that put the ring within TUNE_TOLERANCE of TARGET, with vctrl and veq at vmid.

    This is where the slow path leaves the ring once the loop has settled.
    """
    vdd = corner.vdd
    centre = vdd / 2
    low, high = 0.2, vdd - 0.2
    measured, cpu, band = {}, 0.0, FIRST_BAND
    for attempt in range(4):
        period = 1 / (SLOWEST * TARGET) if attempt == 0 else 1 / TARGET
        points = [(centre, centre - TUNE_SPAN), (centre, centre + TUNE_SPAN)]
        text, windows, stop = modelbench.tuning_deck(corner, band, points, period)
        folder, seconds = modelbench.simulate(corner, f"tune_b{band}", text)
        cpu += seconds
        frequencies = modelbench.tuning_result(corner, folder, points, windows, stop)
        measured[band] = [(c, f) for (_, c), f in zip(points, frequencies)]
        following = next_band(band, math.sqrt(frequencies[0] * frequencies[1]))
        if following in measured:
            break
        band = following
    band = min(measured, key=lambda b: abs(math.log(math.sqrt(measured[b][0][1] * measured[b][1][1]) / TARGET)))
    (c0, f0), (c1, f1) = measured[band]
    gain = (f1 - f0) / (c1 - c0)
    vcoarse = c0 + (TARGET - f0) / gain
    for attempt in range(2):
        if not low <= vcoarse <= high:
            raise SimulationError(f"band {band} needs vcoarse {vcoarse:.3f} V, outside {low:.3f} to {high:.3f} V")
        text, windows, stop = modelbench.tuning_deck(corner, band, [(centre, vcoarse)], 1 / TARGET)
        folder, seconds = modelbench.simulate(corner, f"tune_b{band}_lock{attempt}", text)
        cpu += seconds
        frequency = modelbench.tuning_result(corner, folder, [(centre, vcoarse)], windows, stop)[0]
        if abs(frequency / TARGET - 1) <= TUNE_TOLERANCE:
            break
        vcoarse += (TARGET - frequency) / gain
    else:
        raise SimulationError(f"band {band}: {frequency / 1e6:.2f} MHz at vcoarse {vcoarse:.4f} V, "
                              f"not within {TUNE_TOLERANCE:.1%} of {TARGET / 1e6:.0f} MHz")
    return band, vcoarse, frequency, cpu


# loop modes

def wiring(distance=DISTANCE, weights=HOLD_WEIGHTS):
    """Difference and averaging matrices of the equalizer's wiring.

    DVVC j reads period j against period j + distance, and averaging
    circuit n takes DVVC (step n + offset) mod 5 at each (step, offset,
    weight) of weights.
    """
    difference = np.eye(5)
    average = np.zeros((5, 5))
    for j in range(5):
        difference[j, (j + distance) % 5] -= 1
    for n in range(5):
        for step, offset, weight in weights:
            average[n, (step * n + offset) % 5] += weight
    return difference, average


def update_matrix(matrix, gain, alpha, lag, wiring_matrices=None):
    """One update of the sampled loop, on (levels, veq, veq of the update before).

    Each level moves by gain (mV per ps) times its DVVC's period difference,
    read for a fraction lag of the update on the veq before the last update
    and for the rest on the present veq. veq then moves alpha of the way to
    the weighted mean of its levels.
    """
    difference, average = wiring_matrices or wiring()
    reading = difference @ np.asarray(matrix, dtype=float)
    identity, zero = np.eye(5), np.zeros((5, 5))
    now, before = gain * (1 - lag) * reading, gain * lag * reading
    return np.block([[identity, now, before],
                     [alpha * average, (1 - alpha) * identity + alpha * average @ now, alpha * average @ before],
                     [zero, identity, zero]])


def radius(matrix, gain, alpha, lag, wiring_matrices=None):
    """Largest eigenvalue magnitude of the update but for the common mode, which the common-mode loop holds."""
    values = np.linalg.eigvals(update_matrix(matrix, gain, alpha, lag, wiring_matrices))
    values = sorted(values, key=lambda value: abs(value - 1))
    return float(max(abs(value) for value in values[1:]))


def gain_range(matrix, alpha, lag, limit=RADIUS_LIMIT, gains=None):
    """Lowest and highest gain (mV per ps per update) of radius at most limit, and the best gain and radius."""
    gains = np.geomspace(0.5, 100, 800) if gains is None else np.asarray(gains)
    radii = np.array([radius(matrix, gain, alpha, lag) for gain in gains])
    best = int(np.argmin(radii))
    inside = gains[radii <= limit]
    if inside.size == 0:
        return None, None, float(gains[best]), float(radii[best])
    if radii[0] <= limit or radii[-1] <= limit:
        raise SimulationError("the radius is within the limit at the end of the gains searched")
    return float(inside.min()), float(inside.max()), float(gains[best]), float(radii[best])


def lag_fraction(figures):
    """Fraction of an update that the DVVCs read on the veq before the update."""
    return figures["update_lag_ns"] * 1e-9 / UPDATE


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
    parser.add_argument("--gain", type=float, default=DESIGN_GAIN,
                        help="DVVC gain for the radius, mV per ps per update")
    args = parser.parse_args(argv)
    if args.corner:
        corner = Corner.standalone(args.corner, args.out or ROOT / "build" / "eqbench" / args.corner)
    elif "SIGNOFF_DIR" in os.environ:
        corner = Corner.from_signoff()
    else:
        parser.error("give --corner outside signoff")
    began = time.time()
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
            pending = side.submit(update, corner)
            band, vcoarse, frequency, cpu = tune(corner, max(1, args.workers - 1))
            note(f"ring at band {band}, vcoarse {vcoarse:.4f} V ({frequency / 1e6:.2f} MHz at the last tuning "
                 f"run), vctrl and veq at vdd/2")
            matrix, seconds = sensitivity(corner, band, vcoarse, args.workers)
            cpu += seconds
            figures, seconds = pending.result()
            cpu += seconds
        lag = lag_fraction(figures)
        low, high, best_gain, best_radius = gain_range(matrix, figures["eq_alpha_beta"], lag)
    except (SimulationError, waveform.WaveformError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for name in UPDATE_FIGURES[:-1]:
        figure(name, figures[name])
    for j in range(5):
        for n in range(5):
            figure(f"eq_s_{j}{n}_ps_per_mv", matrix[j, n])
    note(f"radius of the update with alpha x beta {figures['eq_alpha_beta']:.3f} and lag {lag:.3f}, "
         f"DVVC j against j+{DISTANCE}, holds " + ", ".join(f"{w:g} of DVVC {s}n+{o}" for s, o, w in HOLD_WEIGHTS))
    figure("eq_radius", radius(matrix, args.gain, figures["eq_alpha_beta"], lag))
    figure("eq_gain", args.gain)
    figure("eq_radius_best", best_radius)
    figure("eq_gain_best", best_gain)
    if low is None:
        note(f"no gain gives a radius of {RADIUS_LIMIT} or less")
    else:
        figure("eq_gain_low", low)
        figure("eq_gain_high", high)
    note(f"CPU {cpu:.0f} s, wall {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
