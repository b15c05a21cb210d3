"""Model bench: block runs at one corner, then the phase-domain model.

    python3 -m clockgen.modelbench                 under signoff, as a command bench
    python3 -m clockgen.modelbench --corner tt     outside signoff
    python3 -m clockgen.modelbench --corner tt --write tests/cases/model_params_tt.json
"""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

from clockgen import deck as corner_deck
from clockgen import model, sim, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["pfd", "cp", "cp_amp", "bias", "lpf", "coarse_tune", "ring_stage", "edge_det", "pulse_comb", "outbuf"]
LEVELS = ["ring", "mult", "clockgen"]
DIVIDES = (6, 7, 8)
FREF = model.FREF
SPINE_LOAD = 200e-15
WORKERS = 3

# tuning runs, in ring cycles
TUNE_START = 3
TUNE_SETTLE = 2
TUNE_MEASURE = 4
TUNE_STEP = 2e-12
TUNE_MARGIN = 0.01
TUNE_SPAN = 0.03
TUNE_ATTEMPTS = 3
TUNE_ROUNDS = 4
COARSE_STEP = 0.02

# preset and slow path
PRESET_CHECK_CYCLES = 400
PRESET_CHECK_AT = (4, 24, 100, 200, 300, 400)
SWEEP_STEP = 0.01
SLOW_START = 10
SLOW_STOP = 1e6
GATE_INPUT_LIMIT = 1e-9

# ISF run
KICKS = 14
KICK_GAP = 2
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
ISF_SETTLE = 3
ISF_STEP = 2e-12

# .noise
BIAS_POINTS = 10
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_PER_DECADE = 10

# .noise needs an input with an AC value; this one drives nothing of the circuit
NOISE_INPUT = "vinput input 0 dc 0 ac 1\nrinput input 0 1k\n"

SimulationError = sim.SimulationError


class Corner:
    def __init__(self, name, values, workdir, header, netlist):
        self.name = name
        self.vdd = float(values["vdd"])
        self.temp = float(values["temp"])
        self.rscale = float(values["rscale"])
        self.cscale = float(values["cscale"])
        self.workdir = pathlib.Path(workdir)
        self.header = header
        self.netlist = netlist

    @classmethod
    def from_signoff(cls):
        env = os.environ
        values = {"vdd": env["SIGNOFF_VDD"], "temp": env["SIGNOFF_TEMP"],
                  "rscale": env["SIGNOFF_RSCALE"], "cscale": env["SIGNOFF_CSCALE"]}
        return cls(env["SIGNOFF_CORNER"], values, env["SIGNOFF_DIR"],
                   f".include {env['SIGNOFF_HEADER']}\n", f".include {env['SIGNOFF_NETLIST']}\n")

    @classmethod
    def standalone(cls, name, workdir):
        corner = corner_deck.corners()[name]
        values = {"vdd": corner["vdd"], "temp": corner["temp"], **corner["params"]}
        cells = "".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in CELLS)
        return cls(name, values, workdir, corner_deck.header(corner), cells)

    def deck(self, title, body):
        levels = "".join(f".include {ROOT / 'spice' / level}.sp\n" for level in LEVELS)
        return f"* {title}\n{self.header}{self.netlist}{levels}{body}.end\n"


def simulate(corner, name, text):
    """Run one deck with ngspice in its own folder; return the folder and the CPU seconds."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corner_deck.spiceinit())
    (folder / "run.sp").write_text(text)
    for old in folder.glob("*.txt"):
        old.unlink()
    with sim.slot(), open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {process.returncode}, see {folder}/run.log")
    for line in log.splitlines():
        text_line = line.strip().lower()
        if text_line.startswith("error") or "simulation(s) aborted" in text_line or "no convergence" in text_line:
            raise SimulationError(f"{name}: {line.strip()} (see {folder}/run.log)")
    return folder, cpu


def set_workers(count):
    global WORKERS
    WORKERS = count


def run_all(corner, jobs, work=simulate):
    """Run (name, *arguments) jobs through work side by side, at most WORKERS at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(work, corner, name, *arguments) for name, *arguments in jobs}
        return {name: future.result() for name, future in futures.items()}


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    data = waveform.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return data


def options(shunt=1e12, iterations=1000):
    return (f"option rshunt={shunt:g} itl1={iterations} chgtol=1e-19\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n")


# ring with its loads

def ring_body(corner, band, vctrl_wave, vcoarse_wave=None):
    """Ring, multiplier and spine load, with a divider's input copy on every phase.

    The equalizer is left out and veq[4:0] sit at vdd/2, where the equalizer
    holds them during the band search. The divider itself is replaced by its
    dummy on ph0, since the dummy matches its clock charge within 0.2%.
    vcoarse sits at vdd/2, as during the search, unless a wave is given.
    """
    vdd = corner.vdd
    phases = " ".join(f"ph{k}" for k in range(10))
    lines = [f"vdd vdd 0 {vdd}", f"vc vctrl 0 {vctrl_wave}"]
    lines += [f"veq{k} veq{k} 0 {vdd / 2}" for k in range(5)]
    lines += [f"vcoarse vcoarse 0 {vdd / 2 if vcoarse_wave is None else vcoarse_wave}"]
    lines += [f"vth{k} th{k} 0 {vdd if k <= band else 0}" for k in range(1, 8)]
    lines += [f"xring {phases} vctrl vcoarse veq0 veq1 veq2 veq3 veq4 th1 th2 th3 th4 th5 th6 th7 vdd 0 ring",
              f"xmult {phases} pulse0 pulse1 pulse2 pulse3 pulse4 clkout vdd 0 mult",
              f"cspine clkout 0 {SPINE_LOAD * corner.cscale:g}"]
    lines += [f"xload{k} ph{k} vdd 0 div678_dummy" for k in range(10)]
    lines += [f"cw_ph{k} ph{k} 0 {{cwire}}" for k in range(10)]
    lines += [f"cw_pulse{k} pulse{k} 0 {{cwire}}" for k in range(5)]
    # one phase pair held through the operating point starts the ring
    lines += [f".ic v(ph0)={vdd} v(ph5)=0"]
    return "\n".join(lines) + "\n"


def rising_edges(data, node, level):
    t, v = data[node]
    return waveform.crossings(t, v, level, "rise")


def tuning_deck(corner, band, points, period):
    """One transient that holds (vctrl, vcoarse) at each point for a settle and a measuring span."""
    settles = [TUNE_START] + [TUNE_SETTLE] * (len(points) - 1)
    bounds = [0.0]
    for settle in settles:
        bounds.append(bounds[-1] + (settle + TUNE_MEASURE) * period)
    waves = []
    for side in (0, 1):
        wave = [(0.0, points[0][side])]
        for k, point in enumerate(points[1:], start=1):
            wave += [(bounds[k], points[k - 1][side]), (bounds[k] + 50e-12, point[side])]
        waves.append("pwl(" + " ".join(f"{t:.9g} {v:.6f}" for t, v in wave) + ")")
    windows = [(begin + settle * period, end) for begin, end, settle in zip(bounds[:-1], bounds[1:], settles)]
    stop = bounds[-1]
    body = ring_body(corner, band, *waves) + (
        ".control\n" + options() +
        "save v(ph0)\n"
        f"tran 1p {stop:.12g} 0 {TUNE_STEP:.3g}\n"
        "wrdata wave.txt v(ph0)\n"
        ".endc\n")
    return corner.deck(f"ring tuning, band {band}", body), windows, stop


def tuning_result(corner, folder, points, windows, stop):
    data = read_table(folder / "wave.txt", ["v(ph0)"])
    t, _ = data["v(ph0)"]
    if t[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{folder.name}: stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    edges = rising_edges(data, "v(ph0)", corner.vdd / 2)
    frequencies = []
    for (v, c), (begin, end) in zip(points, windows):
        inside = edges[(edges > begin) & (edges < end)]
        if len(inside) < TUNE_MEASURE - 1:
            spacing = float(np.max(np.diff(edges))) if len(edges) >= 2 else None
            raise ShortWindow(f"{folder.name}: {len(inside)} ring edges at vctrl {v:.3f} V, "
                              f"vcoarse {c:.3f} V", spacing)
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return frequencies


class ShortWindow(SimulationError):
    """Too few ring cycles in a measuring window, with the longest period seen in the run."""

    def __init__(self, text, spacing):
        super().__init__(text)
        self.spacing = spacing


def tune_band(corner, name, band, points, period):
    """A band's tuning points, run again with a longer period when a window holds too few cycles.

    The first period comes from a band line that may belong to another
    supply or temperature, so a slow band can overrun its windows.
    """
    cpu = 0.0
    for attempt in range(TUNE_ATTEMPTS):
        text, windows, stop = tuning_deck(corner, band, points, period)
        folder, seconds = simulate(corner, name, text)
        cpu += seconds
        try:
            return tuning_result(corner, folder, points, windows, stop), cpu
        except ShortWindow as short:
            if attempt == TUNE_ATTEMPTS - 1:
                raise
            period = max(2 * period, 1.2 * short.spacing) if short.spacing else 2 * period


# ISF run

def isf_deck(corner, band, vlock, period, kicked=True, vcoarse=None):
    """The ring at lock with small charge kicks into ph0, each later in the cycle than the last.

    The same deck without kicks gives the reference edges, which also takes
    out the slow settling of the ring after its start.
    """
    start = ISF_SETTLE * period
    kicks = [start + k * KICK_GAP * period + (k / KICKS) * period for k in range(KICKS)]
    stop = kicks[-1] + (KICK_GAP + 1) * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH if kicked else 0.0
    points = [(0.0, 0.0)]
    for at in kicks:
        points += [(at - KICK_WIDTH / 2, 0.0), (at, peak), (at + KICK_WIDTH / 2, 0.0)]
    pwl = " ".join(f"{t:.9g} {i:.6g}" for t, i in points)
    phases = " ".join(f"v(ph{k})" for k in range(10))
    coarse = None if vcoarse is None else f"{vcoarse:.6f}"
    body = ring_body(corner, band, f"{vlock:.6f}", coarse) + f"ikick 0 ph0 pwl({pwl})\n" + (
        ".control\n" + options() +
        f"save {phases}\n"
        f"tran 1p {stop:.12g} 0 {ISF_STEP:.3g}\n"
        f"wrdata wave.txt {phases}\n"
        ".endc\n")
    return corner.deck(f"ring ISF, band {band}", body), kicks, stop


def isf_edges(corner, folder, stop):
    data = read_table(folder / "wave.txt", [f"v(ph{k})" for k in range(10)])
    t, _ = data["v(ph0)"]
    if t[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{folder.name}: stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return rising_edges(data, "v(ph0)", corner.vdd / 2), data


def isf_result(corner, kicked_folder, reference_folder, kicks, stop):
    """Timing shift per charge of every kick, against the kick's place in the cycle.

    The shift of a kick is read on the last ph0 edge before the next kick.
    Kicks follow each other in phase as well as in time, so what a kick
    has not settled by then lands on its neighbour in phase.
    """
    edges, _ = isf_edges(corner, kicked_folder, stop)
    reference, data = isf_edges(corner, reference_folder, stop)
    if len(edges) != len(reference):
        raise SimulationError(f"ISF: {len(edges)} ph0 edges with kicks against {len(reference)} without")
    shift = edges - reference
    period = float(np.median(np.diff(reference[len(reference) // 2:])))
    bounds = list(kicks) + [stop]
    phases, sensitivity = [], []
    previous = 0.0
    for k, at in enumerate(kicks):
        before = np.flatnonzero(reference <= at)
        after = np.flatnonzero((reference > at + period) & (reference < bounds[k + 1]))
        if not len(before) or not len(after):
            raise SimulationError(f"ISF: no settled ph0 edge around kick {k}")
        phases.append(((at - reference[before[-1]]) / period) % 1.0)
        sensitivity.append((shift[after[-1]] - previous) / KICK_CHARGE)
        previous = shift[after[-1]]
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivity)[order], period, data


# device noise at the ring's bias points

def bias_points(corner, data, period, start):
    """Voltages of the ten phases at BIAS_POINTS even steps of one cycle from a ph0 rising edge."""
    edges = rising_edges(data, "v(ph0)", corner.vdd / 2)
    edges = edges[edges > start]
    if not len(edges):
        raise SimulationError("no ph0 edge to take the bias points from")
    origin = edges[0]
    points = []
    for m in range(BIAS_POINTS):
        at = origin + m * period / BIAS_POINTS
        points.append([float(np.interp(at, *data[f"v(ph{k})"])) for k in range(10)])
    return points


def ring_noise_deck(corner, band, vlock, points, vcoarse):
    """.noise of the current into ph0 with every phase held at each bias point."""
    vdd = corner.vdd
    phases = " ".join(f"ph{k}" for k in range(10))
    lines = [f"vdd vdd 0 {vdd}", f"vc vctrl 0 {vlock:.6f}"]
    lines += [f"veq{k} veq{k} 0 {vdd / 2}" for k in range(5)]
    lines += [f"vcoarse vcoarse 0 {vcoarse:.6f}"]
    lines += [f"vth{k} th{k} 0 {vdd if k <= band else 0}" for k in range(1, 8)]
    lines += [f"xring {phases} vctrl vcoarse veq0 veq1 veq2 veq3 veq4 th1 th2 th3 th4 th5 th6 th7 vdd 0 ring"]
    lines += [f"vp{k} ph{k} 0 dc {points[0][k]:.6f} ac 0" for k in range(10)]
    lines += ["hsense sense 0 vp0 1", NOISE_INPUT.strip()]
    control = [".control", "option rshunt=1e12", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for m, point in enumerate(points):
        control += [f"alter vp{k} dc = {value:.6f}" for k, value in enumerate(point)]
        control += [f"noise v(sense) vinput dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                    f"setplot noise{2 * m + 1}",
                    f"wrdata noise{m}.txt onoise_spectrum"]
    control += [".endc"]
    return corner.deck(f"ring device noise at {len(points)} bias points", "\n".join(lines + control) + "\n")


def read_spectrum(path):
    """Frequency and one-sided density (A^2/Hz through the 1 Ohm sense) of a noise file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no noise spectrum was written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise SimulationError(f"{path}: not a frequency and onoise_spectrum table")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path}: a line of the noise spectrum is not numeric") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != 2:
        raise SimulationError(f"{path}: the noise spectrum is too short")
    f, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise SimulationError(f"{path}: the noise spectrum is not finite and positive")
    return f, density ** 2


def white_flicker(f, spectrum):
    """Least-squares fit of W + K/f to a spectrum, on relative error."""
    matrix = np.column_stack([1 / spectrum, 1 / (f * spectrum)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def gated(f, spectrum, duty):
    """A noise current switched on for a share `duty` of every reference cycle.

    The white part folds down in proportion to the duty, but flicker noise
    far below Fref passes only as its mean, which scales with the duty squared.
    """
    white, flicker = white_flicker(f, np.maximum(spectrum, 1e-60))
    return duty * white + duty ** 2 * flicker / f


def ring_noise(phases, sensitivity, fits, f0):
    """Fractional frequency noise of the ring, white (s) and flicker coefficients.

    Every one of the ten phase nodes carries the same ISF and noise, shifted
    in time, so ph0's integrals count ten times.
    """
    grid = (np.arange(400) + 0.5) / 400
    isf = np.interp(grid, phases, sensitivity, period=1.0)
    at = np.arange(len(fits)) / len(fits)
    white = np.interp(grid, at, [w for w, _ in fits], period=1.0)
    flicker = np.interp(grid, at, [math.sqrt(k) for _, k in fits], period=1.0)
    period = 1 / f0
    white_s = 10 * f0 * np.mean(isf ** 2 * white) * period
    c0 = f0 * np.mean(isf * flicker) * period
    return {"white_s": float(white_s), "flicker": float(10 * c0 ** 2), "f0_hz": f0}


# pump and filter

def code_sources(vdd, code):
    return "".join(f"vicp{bit} icp{bit} 0 {vdd if code >> bit & 1 else 0}\n" for bit in range(4))


def front_lines(corner, code):
    """Bias, pump, amplifier and filter with vctrl held by vforce through 10 mOhm."""
    vdd = corner.vdd
    return (f"vdd vdd 0 {vdd}\n" + code_sources(vdd, code) +
            "vpreset preset 0 0\n"
            "xbias ibcp ibamp vmid vdd 0 bias\n"
            "xcp up upb dn dnb icp0 icp1 icp2 icp3 ibcp nbias vctrl vbuf vdd 0 cp\n"
            "xlpf vctrl vmid preset vdd 0 lpf\n"
            "cw_up up 0 {cwire}\ncw_upb upb 0 {cwire}\ncw_dn dn 0 {cwire}\ncw_dnb dnb 0 {cwire}\n"
            "cw_ibcp ibcp 0 {cwire}\ncw_nbias nbias 0 {cwire}\ncw_vbuf vbuf 0 {cwire}\n")


def pump_deck(corner, locks, codes):
    """Pump currents at each lock point, driven by the PFD, and the PFD's reset overlap.

    The PFD is held cleared through the operating point, so that cp_amp
    settles with both switches idle. ref and fb first arrive together,
    which gives the overlap that both switches share in lock. Then fb is
    2 ns late (up) and 2 ns early (down).
    As in the pump's own bench, 1 uF on vbuf holds cp_amp where it settled,
    as it is during a short PFD pulse.
    """
    vdd = corner.vdd
    ref = [1e-9, 4e-9, 10e-9]
    fb = [1e-9, 6e-9, 8e-9]

    def train(edges):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + 20e-12, vdd), (edge + 1e-9, vdd), (edge + 1.02e-9, 0.0)]
        return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)

    stop = 11.5e-9
    body = (front_lines(corner, codes[0]) +
            "xamp vctrl vbuf nbias ibamp vdd 0 cp_amp\n"
            "cw_ibamp ibamp 0 {cwire}\n"
            "rhold vbuf hold 1\nchold hold 0 1u\n"
            f"vforce force 0 {locks[0]:.6f}\nrforce force vctrl 10m\n"
            f"ven en 0 pwl(0 0 0.3n 0 0.32n {vdd})\n"
            f"vref refsrc 0 pwl({train(ref)})\nrref refsrc ref 1k\ncw_ref ref 0 {{cwire}}\n"
            f"vfb fbsrc 0 pwl({train(fb)})\nrfb fbsrc fb 1k\ncw_fb fb 0 {{cwire}}\n"
            "xpfd ref fb en up upb dn dnb vdd 0 pfd\n")
    # The pump's operating point needs the shunt and iterations of its own
    # bench. At ff, code 8 low in the window fails with 100 GOhm; 1 GOhm
    # leaks under 0.5 nA from any node, against microamperes of pump current.
    control = [".control", options(1e9, 3000).strip(), "save i(vforce) v(up) v(dn)"]
    for k, (vlock, code) in enumerate(zip(locks, codes)):
        control += [f"alter vicp{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        control += [f"alter vforce dc = {vlock:.6f}",
                    f"tran 1p {stop:.12g} 0 2p",
                    f"wrdata pump{k}.txt i(vforce) v(up) v(dn)"]
    control += [".endc"]
    deck = corner.deck("pump currents and PFD overlap at the lock points", body + "\n".join(control) + "\n")
    return deck, ref, fb, stop


def pump_result(corner, folder, locks, ref, fb, stop):
    """Icp at each lock point and the PFD's reset overlap."""
    vdd = corner.vdd
    results = []
    for k, vlock in enumerate(locks):
        data = read_table(folder / f"pump{k}.txt", ["i(vforce)", "v(up)", "v(dn)"])
        t, current = data["i(vforce)"]
        if t[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{folder.name}: stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")

        def mean(begin, end):
            inside = (t >= begin) & (t <= end)
            if inside.sum() < 5:
                raise SimulationError(f"{folder.name}: too few points from {begin:.3g} s to {end:.3g} s")
            return float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

        rest = mean(ref[1] - 0.5e-9, ref[1] - 0.1e-9)
        # what the pump pushes into vctrl flows on into vforce
        up = mean(ref[1] + 0.5e-9, ref[1] + 1.5e-9) - rest
        down = rest - mean(fb[2] + 0.5e-9, fb[2] + 1.5e-9)
        if not (up > 0 and down > 0):
            raise SimulationError(f"{folder.name}: pump currents of the wrong sign, up {up:.3g} A, down {down:.3g} A")

        pulses = []
        for node in ("v(up)", "v(dn)"):
            rise = waveform.crossings(t, data[node][1], vdd / 2, "rise")
            fall = waveform.crossings(t, data[node][1], vdd / 2, "fall")
            rise = rise[(rise > ref[0]) & (rise < ref[0] + 1e-9)]
            fall = fall[(fall > ref[0]) & (fall < ref[0] + 1e-9)]
            if not len(rise) or not len(fall) or fall[0] < rise[0]:
                raise SimulationError(f"{folder.name}: no reset pulse on {node} when ref and fb meet")
            pulses.append((rise[0], fall[0]))
        overlap = min(pulses[0][1], pulses[1][1]) - max(pulses[0][0], pulses[1][0])
        results.append({"vlock": vlock, "icp_up_a": up, "icp_dn_a": down, "icp_a": (up + down) / 2,
                        "overlap_s": overlap})
    return results


def front_noise_deck(corner, vlock, code):
    """.noise of the current into vctrl held at lock, with the switches idle and with both on.

    vbuf is held at vctrl, where cp_amp holds it in lock. cp_amp stays in
    and feeds the nbias diode as a current, so its noise and the diode's
    still reach the down source.
    """
    vdd = corner.vdd
    body = (front_lines(corner, code) +
            "xamp vctrl vbuf nbias ibamp vdd 0 cp_amp\ncw_ibamp ibamp 0 {cwire}\n"
            f"vbuf vbuf 0 {vlock:.6f}\n"
            f"vforce vctrl 0 dc {vlock:.6f} ac 0\nhsense sense 0 vforce 1\n" + NOISE_INPUT +
            f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n")
    # The operating point at ff with code 8 fails at a 100 GOhm shunt. The
    # 10 GOhm shunt's own noise is under 1e-30 A2/Hz a node.
    control = [".control", options(1e10).strip(),
               f"noise v(sense) vinput dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
               "setplot noise1", "wrdata idle.txt onoise_spectrum",
               f"alter vup dc = {vdd}", "alter vupb dc = 0", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
               f"noise v(sense) vinput dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
               "setplot noise3", "wrdata on.txt onoise_spectrum", ".endc"]
    return corner.deck("pump and filter noise at lock", body + "\n".join(control) + "\n")


# equalizer

# The averaging circuit shares two 15 fF holds with a 30 fF capacitor, so
# each update leaves kT/(60 fF) on every veq. The ring moves 0.1 ps per mV
# of common veq, summed over the five periods (Ring phases section of Blocks
# and ports).
EQ_SHARE_CAPACITANCE = 60e-15
EQ_SENSITIVITY = 0.1e-12 / 1e-3


def equalizer_noise(corner, f0):
    kelvin = corner.temp + 273.15
    sampled = model.BOLTZMANN * kelvin / (EQ_SHARE_CAPACITANCE * corner.cscale)
    # sampled once a reference cycle, and the common mode of five averages
    veq_v2 = 2 * sampled / 5 / FREF
    return {"veq_v2": veq_v2}, EQ_SENSITIVITY * f0 * f0


# preset path and slow path

def preset_deck(corner):
    """DC sweeps of the preset switches and of vmid, and the slow path's AC response.

    vmid is held at vdd/2 while vctrl, through the filter, and vcoarse, at
    the coarse hold, are swept over the window and past it, so each switch
    current is read against vdd/2. The slow path's input is tied to its
    output there, so its own path carries no current. The bias block alone
    takes a current into vmid for its source resistance. With preset low,
    an AC source on the slow path's input gives its transfer and the load
    it puts on vctrl, and an AC current into its output the node's
    capacitance.
    """
    vdd = corner.vdd
    body = (f"vdd vdd 0 {vdd}\nvpreset preset 0 {vdd}\nvref vref 0 {vdd / 2}\n"
            f"vsweep drive 0 {vdd / 2}\n"
            "vm_lpf drive vctrl 0\nvm_hold drive vcoarse 0\nvm_in drive hold_in 0\n"
            "xlpf vctrl vref preset vdd 0 lpf\n"
            "xhold hold_in vref preset vcoarse vdd 0 coarse_tune\n"
            "xbias ibcp ibamp vmid vdd 0 bias\nimid 0 vmid dc 0\n"
            "rload_cp ibcp vdd 10k\nrload_amp ibamp vdd 10k\n"
            f"vslow slow_in 0 dc {vdd / 2} ac 1\nvslow_preset slow_preset 0 0\n"
            "xslow slow_in vref slow_preset slow_out vdd 0 coarse_tune\n"
            "islow 0 slow_out dc 0 ac 0\n")
    low, high = model.WINDOW_MARGIN - 2 * SWEEP_STEP, vdd - model.WINDOW_MARGIN + 2 * SWEEP_STEP
    control = [".control", options(1e12, 3000).strip(),
               f"dc vsweep {low:.4f} {high:.4f} {SWEEP_STEP:g}",
               "wrdata switches.txt i(vm_lpf) i(vm_hold) v(xlpf.n1)",
               "dc imid -20u 20u 5u",
               "wrdata vmid.txt v(vmid)",
               f"ac dec 10 {SLOW_START:g} {SLOW_STOP:g}",
               "let transfer_re = real(v(slow_out) / v(slow_in))",
               "let transfer_im = imag(v(slow_out) / v(slow_in))",
               "let load_re = real(-i(vslow) / v(slow_in))",
               "let load_im = imag(-i(vslow) / v(slow_in))",
               "wrdata transfer.txt transfer_re transfer_im load_re load_im",
               "alter vslow acmag = 0", "alter islow acmag = 1",
               f"ac dec 10 {SLOW_START:g} {SLOW_STOP:g}",
               "let node_re = real(1 / v(slow_out))",
               "let node_im = imag(1 / v(slow_out))",
               "wrdata node.txt node_re node_im",
               ".endc"]
    return corner.deck("preset switches, vmid and the slow path", body + "\n".join(control) + "\n")


def read_columns(path, scale, names):
    """Columns of a wrdata table whose first column is the sweep's scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: not written")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != [scale] + names:
        raise SimulationError(f"{path}: header {' '.join(header)!r}, not {' '.join([scale] + names)!r}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path}: a line is not numeric") from None
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: too few rows or a short row")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value is not finite")
    return table


def switch_tables(corner, folder):
    """Current from vctrl, n1 and vcoarse into vmid through each preset switch, against the node voltage.

    The vctrl and n1 switches are the same device with 2 and 8 fins, so the
    n1 switch carries four times the vctrl switch's current at the same
    voltages. The filter's current into vctrl is the vctrl switch's plus
    R1's, which n1's switch carries on.
    """
    table = read_columns(folder / "switches.txt", "v-sweep", ["i(vm_lpf)", "i(vm_hold)", "v(xlpf.n1)"])
    v, into_vctrl, into_hold, n1 = table.T
    r1 = model.FILTER_R_OHM * corner.rscale
    vctrl_switch = into_vctrl - (v - n1) / r1
    centre = corner.vdd / 2
    tables = {"v": v, "n1_switch_a": 4 * vctrl_switch, "vctrl_switch_a": vctrl_switch, "hold_a": into_hold}
    for key in ("n1_switch_a", "vctrl_switch_a", "hold_a"):
        tables[key] = tables[key] - np.interp(centre, v, tables[key])
        rising = np.diff(tables[key])
        if not np.all(rising > 0):
            raise SimulationError(f"{folder.name}: the {key[:-2].replace('_', ' ')} current does not rise with "
                                  "its node voltage")

    # n1's own current checks the fin ratio where n1 is clear of vmid
    clear = np.abs(n1 - centre) > 5e-3
    own = (v - n1)[clear] / r1
    ratio = own / np.interp(n1[clear], v, tables["n1_switch_a"])
    if not np.all(np.abs(ratio - 1) < 0.15):
        raise SimulationError(f"{folder.name}: n1's switch carries {ratio.min():.2f} to {ratio.max():.2f} times "
                              "four times the vctrl switch's current")
    return {key: value.tolist() for key, value in tables.items()}, float(ratio.min()), float(ratio.max())


def vmid_source(folder):
    table = read_columns(folder / "vmid.txt", "i-sweep", ["v(vmid)"])
    current, vmid = table.T
    slope, _ = np.polyfit(current, vmid, 1)
    # the current source pushes into vmid, so vmid rises with it
    if not slope > 0:
        raise SimulationError(f"{folder.name}: vmid falls as current is pushed into it")
    return float(slope)


def slow_path(folder):
    """The slow path as g / (s + p) from vctrl to vcoarse, its load on vctrl and its node's capacitance."""
    table = read_columns(folder / "transfer.txt", "frequency", ["transfer_re", "transfer_im", "load_re", "load_im"])
    f = table[:, 0]
    omega = 2 * np.pi * f
    transfer = table[:, 1] + 1j * table[:, 2]
    load = table[:, 3] + 1j * table[:, 4]
    inverse = 1 / transfer
    gain = float(np.sum(omega ** 2) / np.sum(omega * inverse.imag))
    # A transconductor's own poles lie far above its unity gain and only
    # bend the top decade, so the median keeps them out of the DC figure.
    pole = float(gain * np.median(inverse.real))
    fitted = gain / (1j * omega + pole)
    if not gain > 0 or np.max(np.abs(fitted - transfer) / np.abs(transfer)) > 0.02:
        raise SimulationError(f"{folder.name}: the slow path is not a first-order low-pass or integrator")

    node = read_columns(folder / "node.txt", "frequency", ["node_re", "node_im"])
    capacitance = float(np.median(node[:, 2] / (2 * np.pi * node[:, 0])))
    if not capacitance > 0:
        raise SimulationError(f"{folder.name}: the coarse node shows no capacitance")

    # A gate input draws only leakage and its own capacitance, far below the
    # microsiemens of a series resistor into vctrl.
    if np.max(np.abs(load)) < GATE_INPUT_LIMIT:
        path = model.integrating_path(gain / (2 * np.pi), capacitance, max(pole, 0.0) / (2 * np.pi))
    else:
        resistance = (1 - transfer) / load
        r = float(np.median(resistance.real))
        if np.max(np.abs(resistance / r - 1)) > 0.02:
            raise SimulationError(f"{folder.name}: the slow path's load on vctrl is not its series resistor")
        path = {"form": "lowpass" if abs(pole / gain - 1) < 0.02 else "leaky",
                "gain_hz": gain / (2 * np.pi), "pole_hz": pole / (2 * np.pi), "load_ohm": r, "c_f": capacitance}
    return path


def preset_transient_deck(corner, rail):
    """The real preset path from vctrl, n1 and vcoarse at a rail, preset rising 1 ns in."""
    vdd = corner.vdd
    body = (f"vdd vdd 0 {vdd}\nvpreset preset 0 pwl(0 0 1n 0 1.02n {vdd})\n"
            "xbias ibcp ibamp vmid vdd 0 bias\nrload_cp ibcp vdd 10k\nrload_amp ibamp vdd 10k\n"
            "xlpf vctrl vmid preset vdd 0 lpf\nxcoarse vctrl vmid preset vcoarse vdd 0 coarse_tune\n"
            f".ic v(vctrl)={rail:.4f} v(xlpf.n1)={rail:.4f} v(vcoarse)={rail:.4f}\n")
    stop = 1e-9 + PRESET_CHECK_CYCLES / FREF
    control = [".control", options(1e12, 3000).strip(), f"tran 1n {stop:.6g} 0 1n",
               "wrdata wave.txt v(vctrl) v(xlpf.n1) v(vcoarse) v(vmid)", ".endc"]
    return corner.deck(f"preset path from {rail:.3f} V", body + "\n".join(control) + "\n"), stop


def preset_check(corner, waits=None):
    """Transistor preset runs from both rails against the plant, with the first count's error after each wait.

    Returns lines of text. The plant takes the switch tables of this
    corner's own preset deck, and the first count is band 4 at N = 8. The
    waits default to the sequencer's own.
    """
    folder, _ = simulate(corner, "preset", preset_deck(corner))
    tables, _, _ = switch_tables(corner, folder)
    params = model.parameters(corner.name if corner.name in model.DEFAULTS else "tt")
    params["preset"] = {**tables, "vmid_ohm": vmid_source(folder), "vmid_f": 2e-12 * corner.cscale}
    params["slow_path"] = slow_path(folder)
    timing = model.sequencer_timing()
    waits = [timing["preset"]] if waits is None else waits
    band, n = 4, 8
    lines = []
    for rail in params["window_v"][::-1]:
        text, stop = preset_transient_deck(corner, rail)
        run, _ = simulate(corner, f"preset_from_{rail:.3f}", text)
        data = read_table(run / "wave.txt", ["v(vctrl)", "v(xlpf.n1)", "v(vcoarse)", "v(vmid)"])
        t, _ = data["v(vctrl)"]
        if t[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{run.name}: stopped at {t[-1] * 1e9:.1f} ns of {stop * 1e9:.1f} ns")
        plant = model.Plant(params)
        plant.vctrl = plant.n1 = plant.vcoarse = rail
        for cycle in range(PRESET_CHECK_CYCLES + 1):
            if cycle in PRESET_CHECK_AT:
                at = 1e-9 + cycle / FREF
                schematic = [float(np.interp(at, *data[node])) for node in
                             ("v(vctrl)", "v(xlpf.n1)", "v(vcoarse)", "v(vmid)")]
                lines.append(f"from {rail:.3f} V, cycle {cycle}: vctrl, n1, vcoarse, vmid "
                             + " ".join(f"{v * 1e3:.1f}" for v in schematic) + " mV on transistors, "
                             + " ".join(f"{v * 1e3:.1f}" for v in (plant.vctrl, plant.n1, plant.vcoarse,
                                                                   plant.vmid)) + " mV in the plant")
            if cycle < PRESET_CHECK_CYCLES:
                plant.step(band, n, True, False, False)

        # the first window after the reset synchroniser, the wait and the settle
        for wait in waits:
            plant = model.Plant(params)
            plant.vctrl = plant.n1 = plant.vcoarse = rail
            for _ in range(model.SYNCHRONISER + wait + timing["settle"]):
                plant.step(band, n, True, False, False)
            before = plant.divided_phase
            for _ in range(timing["window"]):
                plant.step(band, n, True, False, False)
            settled = timing["window"] * plant.frequency(band, plant.centre, plant.centre) / (n * FREF)
            lines.append(f"from {rail:.3f} V: first count {plant.divided_phase - before - settled:+.3f} from the "
                         f"settled {settled:.2f} after a {wait}-cycle wait (plant)")
    return lines


# bench

def quadratic(points):
    """Coefficients of the parabola through three or more (vctrl, frequency) points."""
    v, f = np.array(points).T
    return np.polyfit(v, f, 2)


def root_near(coefficients, target, near, span):
    """The vctrl within span of near where the parabola meets the target."""
    shifted = np.array(coefficients, dtype=float)
    shifted[-1] -= target
    roots = [r.real for r in np.roots(shifted) if abs(r.imag) < 1e-12 and abs(r.real - near) <= span]
    if not roots:
        raise SimulationError(f"the tuning curve does not reach {target / 1e6:.2f} MHz within "
                              f"{span * 1e3:.0f} mV of {near:.4f} V")
    return min(roots, key=lambda r: abs(r - near))


def measured_handover(curve, centre, target):
    """vctrl where a band's measured vmid points meet the target, on the line through the two nearest."""
    at_mid = sorted((v, f) for v, c, f in curve if abs(c - centre) < 1e-9)
    if len(at_mid) < 2:
        return None
    (v0, f0), (v1, f1) = sorted(sorted(at_mid, key=lambda point: abs(point[1] - target))[:2])
    if f1 == f0:
        return None
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def planned_points(params, bands_for, measured=None):
    """Tuning points of every band the targets use, their owners and coarse points.

    Each target gets three points with vcoarse at vmid, from TUNE_MARGIN
    below to TUNE_MARGIN above both lock points that the band's line
    predicts, or that its measured points give for the hand-over once the
    band has some. Each band gets one more point with vcoarse moved as well, at
    the settled vctrl of its target furthest from vmid, for the coarse gain.
    Returns the points, {n: (band, indexes of its three points)} and
    {band: index of the coarse point}.
    """
    centre = params["vdd"] / 2
    low, high = params["window_v"]
    plans, owners, furthest = {}, {}, {}
    for n, band in sorted(bands_for.items()):
        handover = model.lock_point(params, n, "handover", band)["vctrl_v"]
        found = measured_handover(measured[band], centre, n * FREF) if measured and band in measured else None
        if found is not None:
            handover = found
        settled, coarse = model.settled_voltages(params, n, band)
        first = max(min(handover, settled) - TUNE_MARGIN, low)
        last = min(max(handover, settled) + TUNE_MARGIN, high)
        if last - first < TUNE_SPAN:
            middle = min(max((first + last) / 2, low + TUNE_SPAN / 2), high - TUNE_SPAN / 2)
            first, last = middle - TUNE_SPAN / 2, middle + TUNE_SPAN / 2
        points = plans.setdefault(band, [])
        owners[n] = (band, list(range(len(points), len(points) + 3)))
        points += [(first, centre), ((first + last) / 2, centre), (last, centre)]
        settled = min(max(settled, first), last)
        if band not in furthest or abs(coarse - centre) > abs(furthest[band][1] - centre):
            furthest[band] = (settled, coarse)
    coarse_points = {}
    for band, (settled, coarse) in furthest.items():
        if abs(coarse - centre) < COARSE_STEP:
            coarse = centre + COARSE_STEP if coarse >= centre else centre - COARSE_STEP
        coarse_points[band] = len(plans[band])
        plans[band].append((settled, coarse))
    return plans, owners, coarse_points


def reaches(measured, owner, target):
    """Whether a target's three vmid points span N x Fref.

    A line guessed from another condition can put the points beside the
    target where the curve is steep, so such a target is planned again from
    the measured band.
    """
    band, indexes = owner
    frequencies = [measured[band][k][2] for k in indexes]
    return min(frequencies) <= target <= max(frequencies)


def lock_analysis(params, measured, owners, coarse_points):
    """Both lock points of every target from its band's tuning points.

    The three vmid points of a target give a parabola, which meets N x Fref
    at the hand-over point, and the band's coarse point gives Kc against
    that parabola. The settled point is where the parabola plus Kc times
    vcoarse - vmid meets N x Fref, with vcoarse where the slow path rests.
    Kf there is read on the vmid parabola, so it carries the ring's gain at
    a tail current Kc (vcoarse - vmid) / Kf lower than in lock.
    """
    centre = params["vdd"] / 2
    path = params["slow_path"]
    fits = {n: quadratic([measured[band][k][::2] for k in indexes]) for n, (band, indexes) in owners.items()}
    kc_of = {}
    for band, index in coarse_points:
        v, coarse, f = measured[band][index]
        # against the parabola of the target whose points span this vctrl
        spans = {n: [measured[band][k][0] for k in indexes] for n, (b, indexes) in owners.items() if b == band}
        inside = [n for n, volts in spans.items() if min(volts) - 1e-9 <= v <= max(volts) + 1e-9]
        # A target planned again can leave the band's coarse point just
        # outside the points it keeps, so a parabola within its own width
        # of the coarse point serves as well.
        outside = {n: max(min(volts) - v, v - max(volts)) for n, volts in spans.items()}
        near = [n for n, distance in outside.items() if distance <= max(spans[n]) - min(spans[n])]
        if not inside and not near:
            continue
        owner = inside[0] if inside else min(near, key=outside.get)
        kc = (f - np.polyval(fits[owner], v)) / (coarse - centre)
        if not kc > 0:
            raise SimulationError(f"band {band}: the coarse gain is {kc / 1e6:.1f} MHz/V, not positive")
        kc_of.setdefault(band, kc)
    lacking = sorted({band for band, _ in owners.values()} - set(kc_of))
    if lacking:
        raise SimulationError(f"bands {lacking}: no coarse point inside a target's tuning points")

    locks = {}
    for n, (band, indexes) in owners.items():
        target = n * FREF
        fit = fits[n]
        volts = [measured[band][k][0] for k in indexes]
        span = max(volts) - min(volts)
        near = sum(volts) / len(volts)
        handover = root_near(fit, target, near, span)
        kc = kc_of[band]
        if path["pole_hz"] > 0:
            ratio = path["gain_hz"] / path["pole_hz"]
            line = np.array(fit, dtype=float)
            line[1] += kc * ratio
            line[2] -= kc * ratio * centre
            settled = root_near(line, target, near, span)
            coarse = centre + ratio * (settled - centre)
        else:
            settled = centre
            coarse = centre + (target - np.polyval(fit, centre)) / kc
        derivative = np.polyder(fit)
        locks[n] = {
            "handover": {"band": band, "vctrl_v": float(handover), "vcoarse_v": centre,
                         "kf_hz_per_v": float(np.polyval(derivative, handover)), "kc_hz_per_v": float(kc)},
            "settled": {"band": band, "vctrl_v": float(settled), "vcoarse_v": float(coarse),
                        "kf_hz_per_v": float(np.polyval(derivative, settled)), "kc_hz_per_v": float(kc)},
        }
    return locks, kc_of


def fill_bands(params, measured, kc_of=None):
    """Measured bands from their vmid pair nearest mid-window, the others a band step from the nearest one."""
    vdd = params["vdd"]
    centre = vdd / 2
    for band, curve in measured.items():
        at_mid = sorted((v, f) for v, c, f in curve if abs(c - centre) < 1e-9)
        pair = min(zip(at_mid[:-1], at_mid[1:]), key=lambda pair: abs(pair[0][0] + pair[1][0] - vdd))
        (v0, f0), (v1, f1) = pair
        kv = (f1 - f0) / (v1 - v0)
        params["band_f_mid_hz"][band] = f0 + kv * (centre - v0)
        params["band_kv_hz_per_v"][band] = kv
        if kc_of and band in kc_of:
            params["band_kc_hz_per_v"][band] = kc_of[band]
    for band in range(model.BANDS):
        if band not in measured:
            nearest = min(measured, key=lambda b: abs(b - band))
            ratio = model.BAND_STEP ** (nearest - band)
            for key in ("band_f_mid_hz", "band_kv_hz_per_v", "band_kc_hz_per_v"):
                params[key][band] = params[key][nearest] * ratio
    params["measured_bands"] = sorted(measured)
    return params


def corner_parameters(corner):
    """The defaults nearest the corner, with its supply, window and filter."""
    params = model.parameters(corner.name if corner.name in model.DEFAULTS else "tt")
    params.update({"corner": corner.name, "generator": "clockgen.modelbench", "vdd": corner.vdd,
                   "window_v": [model.WINDOW_MARGIN, corner.vdd - model.WINDOW_MARGIN],
                   "r_ohm": model.FILTER_R_OHM * corner.rscale, "c1_f": model.FILTER_C1_F * corner.cscale,
                   "c2_f": model.FILTER_C2_F * corner.cscale})
    return params


def measure(corner, notes):
    """Block runs at the corner; returns the model's parameters."""
    params = corner_parameters(corner)
    centre = corner.vdd / 2
    cpu = 0.0

    # preset switches, vmid and the slow path
    folder, seconds = simulate(corner, "preset", preset_deck(corner))
    cpu += seconds
    tables, low_ratio, high_ratio = switch_tables(corner, folder)
    params["preset"] = {**tables, "vmid_ohm": vmid_source(folder), "vmid_f": 2e-12 * corner.cscale}
    params["slow_path"] = slow_path(folder)
    path = params["slow_path"]
    notes.append(f"run preset: vmid source {params['preset']['vmid_ohm'] / 1e3:.2f} kOhm, switches at vmid "
                 + ", ".join(f"{name} {1 / model.Table(tables['v'], tables[key])(centre)[1] / 1e3:.2f} kOhm"
                             for name, key in (("n1", "n1_switch_a"), ("vctrl", "vctrl_switch_a"),
                                               ("hold", "hold_a")))
                 + f", n1's own current {low_ratio:.3f} to {high_ratio:.3f} of four vctrl switches; slow path "
                 f"{path['form']}, g {path['gain_hz']:.4g} Hz, p {path['pole_hz']:.4g} Hz, load "
                 + (f"{path['load_ohm'] / 1e6:.3f} MOhm" if path["load_ohm"] else "none")
                 + f", node {path['c_f'] * 1e12:.2f} pF, {seconds:.1f} s CPU")

    # tuning runs, again for any target whose band the measured ones move.
    # Where two bands' counts tie, the search can flip between them as the
    # measured bands fill in, so a target goes back to points of a band
    # that already span it rather than running them again.
    measured = {}
    owners, coarse_points, spanned = {}, [], {}
    for round_ in range(TUNE_ROUNDS + 1):
        wanted = {n: model.band_for(params, n) for n in DIVIDES}
        for n, band in wanted.items():
            if owners.get(n, (None,))[0] != band and (n, band) in spanned:
                owners[n] = (band, spanned[(n, band)])
        missing = {n: b for n, b in wanted.items()
                   if owners.get(n, (None,))[0] != b or not reaches(measured, owners[n], n * FREF)}
        if not missing:
            break
        if round_ == TUNE_ROUNDS:
            raise SimulationError(f"the band choice or the tuning points did not settle after {TUNE_ROUNDS} "
                                  "rounds of tuning runs")
        plans, new_owners, new_coarse = planned_points(params, missing, measured)
        jobs = [(f"tune_b{band}" + (f"_{round_}" if round_ else ""), band, points,
                 1 / params["band_f_mid_hz"][band]) for band, points in plans.items()]
        done = run_all(corner, jobs, tune_band)
        for name, band, points, _ in jobs:
            frequencies, seconds = done[name]
            offset = len(measured.setdefault(band, []))
            measured[band] += [(v, c, f) for (v, c), f in zip(points, frequencies)]
            for n, (owner, indexes) in new_owners.items():
                if owner == band:
                    owners[n] = (band, [offset + k for k in indexes])
            coarse_points.append((band, offset + new_coarse[band]))
            cpu += seconds
            notes.append(f"run {name}: band {band}, " + ", ".join(
                f"{v:.4f} V / {c:.4f} V {f / 1e6:.2f} MHz" for v, c, f in measured[band][offset:])
                + f" (vctrl / vcoarse), {seconds:.0f} s CPU")
        for n, (band, indexes) in owners.items():
            if reaches(measured, owners[n], n * FREF):
                spanned[(n, band)] = indexes
        fill_bands(params, measured)

    bands = {n: owners[n][0] for n in DIVIDES}
    locks, kc_of = lock_analysis(params, measured, owners, coarse_points)
    fill_bands(params, measured, kc_of)
    low, high = params["window_v"]
    for n in DIVIDES:
        for which, point in locks[n].items():
            if not low <= point["vctrl_v"] <= high:
                raise SimulationError(f"divide by {n}: band {bands[n]} locks at {point['vctrl_v']:.3f} V at the "
                                      f"{which} point, outside the window")
        handover, settled = locks[n]["handover"], locks[n]["settled"]
        notes.append(f"divide by {n}: band {bands[n]}, hand-over at vctrl {handover['vctrl_v']:.4f} V with Kf "
                     f"{handover['kf_hz_per_v'] / 1e6:.1f} MHz/V, settled at vctrl {settled['vctrl_v']:.4f} V "
                     f"and vcoarse {settled['vcoarse_v']:.4f} V with Kf {settled['kf_hz_per_v'] / 1e6:.1f} MHz/V, "
                     f"Kc {settled['kc_hz_per_v'] / 1e6:.1f} MHz/V (Kc/Kf "
                     f"{settled['kc_hz_per_v'] / settled['kf_hz_per_v']:.2f})")

    # ISF and pump currents at the settled points
    f0 = 8 * FREF
    at8 = locks[8]["settled"]
    isf_text, kicks, isf_stop = isf_deck(corner, bands[8], at8["vctrl_v"], 1 / f0, vcoarse=at8["vcoarse_v"])
    reference_text, _, _ = isf_deck(corner, bands[8], at8["vctrl_v"], 1 / f0, kicked=False,
                                    vcoarse=at8["vcoarse_v"])
    lock_list = [locks[n]["settled"]["vctrl_v"] for n in DIVIDES]
    codes = [model.PUMP_CODES[bands[n]] for n in DIVIDES]
    pump_text, ref, fb, pump_stop = pump_deck(corner, lock_list, codes)
    done = run_all(corner, [("isf", isf_text), ("isf_reference", reference_text), ("pump", pump_text)])
    cpu += sum(seconds for _, seconds in done.values())
    phases, sensitivity, period, isf_data = isf_result(corner, done["isf"][0], done["isf_reference"][0],
                                                      kicks, isf_stop)
    pumps = pump_result(corner, done["pump"][0], lock_list, ref, fb, pump_stop)
    notes.append(f"run isf: {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC into ph0, ring at "
                 f"{1e-6 / period:.2f} MHz, ISF from {sensitivity.min() * 1e-3:.3g} to "
                 f"{sensitivity.max() * 1e-3:.3g} ps/fC, {done['isf'][1] + done['isf_reference'][1]:.0f} s CPU")
    for n, pump in zip(DIVIDES, pumps):
        notes.append(f"run pump: divide by {n}, code {model.PUMP_CODES[bands[n]]}, at {pump['vlock']:.4f} V, "
                     f"up {pump['icp_up_a'] * 1e6:.2f} uA, "
                     f"down {pump['icp_dn_a'] * 1e6:.2f} uA, reset overlap {pump['overlap_s'] * 1e12:.1f} ps")
    for n, pump in zip(DIVIDES, pumps):
        for point in locks[n].values():
            point["icp_a"] = pump["icp_a"]

    # device noise
    points = bias_points(corner, isf_data, period, ISF_SETTLE / f0)
    done = run_all(corner, [("ring_noise", ring_noise_deck(corner, bands[8], at8["vctrl_v"], points,
                                                           at8["vcoarse_v"])),
                            ("front_noise", front_noise_deck(corner, at8["vctrl_v"],
                                                             model.PUMP_CODES[bands[8]]))])
    cpu += sum(seconds for _, seconds in done.values())
    fits = []
    for m in range(BIAS_POINTS):
        f, density = read_spectrum(done["ring_noise"][0] / f"noise{m}.txt")
        fits.append(white_flicker(f, density))
    f, idle = read_spectrum(done["front_noise"][0] / "idle.txt")
    _, on = read_spectrum(done["front_noise"][0] / "on.txt")
    duty = pumps[-1]["overlap_s"] * FREF

    params["icp_a"] = pumps[-1]["icp_a"]
    params["icp_lock_a"] = {str(n): pump["icp_a"] for n, pump in zip(DIVIDES, pumps)}
    params["pfd_overlap_s"] = pumps[-1]["overlap_s"]
    eq_noise, eq_gain = equalizer_noise(corner, f0)
    params["equalizer"]["kv_hz_per_v"] = eq_gain
    params["noise"] = {
        "ring": ring_noise(phases, sensitivity, fits, 1 / period),
        "pump": {"f_hz": f.tolist(), "a2_per_hz": gated(f, on - idle, duty).tolist()},
        "filter": {"f_hz": f.tolist(), "a2_per_hz": idle.tolist()},
        "equalizer": eq_noise,
    }
    params["isf"] = {"phase": phases.tolist(), "s_per_c": sensitivity.tolist()}
    params["lock"] = {str(n): point for n, point in locks.items()}
    params["bands_used"] = {str(n): b for n, b in bands.items()}
    params["tuning"] = {str(band): [list(point) for point in curve] for band, curve in measured.items()}
    notes.append(f"run ring_noise and front_noise: white {fits[0][0]:.3g} to {max(w for w, _ in fits):.3g} A2/Hz "
                 f"at ph0, pump duty {duty * 100:.2f}%, filter {idle[0]:.3g} A2/Hz at {f[0]:.0f} Hz")
    return params, cpu


def step_params(corner, band, curve, n=8):
    """Model parameters for a step run fitted to a measured tuning curve {vctrl: frequency}.

    The pump is measured at the curve's lock point, so the model's step
    response rests on the same corner's blocks as the run it is compared
    with. The settling run's behavioural ring has no slow path, and its
    front has no coarse node on vctrl, so the model leaves both out.
    """
    params = corner_parameters(corner)
    params["band_kc_hz_per_v"] = [0.0] * model.BANDS
    params["slow_path"] = dict(params["slow_path"], load_ohm=None)
    v0, f0, kv = local_line(sorted(curve.items()), n * FREF)
    vlock = v0 + (n * FREF - f0) / kv
    params["band_f_mid_hz"][band] = f0 + kv * (corner.vdd / 2 - v0)
    params["band_kv_hz_per_v"][band] = kv
    text, ref, fb, stop = pump_deck(corner, [vlock], [model.PUMP_CODES[band]])
    folder, _ = simulate(corner, "step_pump", text)
    params["icp_a"] = pump_result(corner, folder, [vlock], ref, fb, stop)[0]["icp_a"]
    return params


def local_line(curve, target):
    """Frequency and slope of the measured pair that brackets the target, or else the nearest pair."""
    pairs = list(zip(curve[:-1], curve[1:]))
    for (v0, f0), (v1, f1) in pairs:
        if min(f0, f1) <= target <= max(f0, f1):
            return v0, f0, (f1 - f0) / (v1 - v0)
    (v0, f0), (v1, f1) = min(pairs, key=lambda pair: abs((pair[0][1] + pair[1][1]) / 2 - target))
    return v0, f0, (f1 - f0) / (v1 - v0)


LOCK_POINTS = ("handover", "settled")


def figures(params):
    """Bandwidth and peaking over N = 6, 7, 8 at both lock points, jitter at 5 GHz and cold start."""
    results = {"bandwidth": {}, "peaking": {}, "jitter": {}, "coldstart": {}}
    for n in DIVIDES:
        for which in LOCK_POINTS:
            local, point = model.at_point(params, n, which)
            results["bandwidth"][n, which] = model.bandwidth(local, n, point["band"])
            results["peaking"][n, which] = model.peaking(local, n, point["band"])
            if n == 8:
                results["jitter"][which] = model.jitter(local, 8, point["band"])
        results["coldstart"][n] = model.cold_start(params, n)
    return results


def note(text):
    print(f"# {text}".replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def plot(params, path):
    """Phase noise at the output by source, at N = 8."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = model.noise_grid()
    sources = model.phase_noise(params, 8, f)
    figure_, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for name, density in sources.items():
        axes.semilogx(f, 10 * np.log10(density / 2), label=name)
    axes.semilogx(f, 10 * np.log10(sum(sources.values()) / 2), "k", label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 5 GHz (dBc/Hz)")
    axes.set_title(f"Model phase noise by source, {params['corner']}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path)


def handover_run(params, n=8, step=100e-12, cycles=64):
    """The model's errors after a phase step from the hand-over point and from the settled point."""
    return {which: model.step_errors(params, step, cycles, n, start=which) for which in LOCK_POINTS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--write", type=pathlib.Path, help="also write the parameters here")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--plot", nargs=2, type=pathlib.Path, metavar=("PARAMS", "PNG"),
                        help="plot the phase noise of a parameter file and stop")
    parser.add_argument("--preset-check", action="store_true",
                        help="with --corner, the preset path from each rail on transistors and in the plant")
    parser.add_argument("--waits", help="with --preset-check, preset waits in cycles, such as 16,192,256")
    parser.add_argument("--handover", type=pathlib.Path, metavar="PARAMS",
                        help="print the model's 100 ps step at N = 8 from both lock points of a parameter file")
    args = parser.parse_args(argv)
    sim.LATE = True
    if args.plot:
        plot(model.load_parameters(args.plot[0]), args.plot[1])
        return 0
    if args.handover:
        for which, errors in handover_run(model.load_parameters(args.handover)).items():
            print(f"{which}: " + " ".join(f"{e * 1e12:.1f}" for e in errors) + " ps")
        return 0
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    set_workers(args.jobs)
    if args.preset_check:
        if not args.corner:
            parser.error("--preset-check needs --corner")
        corner = Corner.standalone(args.corner, ROOT / "build" / "model" / f"preset_{args.corner}")
        try:
            waits = [int(w) for w in args.waits.split(",")] if args.waits else None
            for line in preset_check(corner, waits):
                print(line)
        except (SimulationError, waveform.WaveformError) as failure:
            print(f"error: {failure}", file=sys.stderr)
            return 1
        return 0
    if args.corner:
        corner = Corner.standalone(args.corner, ROOT / "build" / "model" / args.corner)
    elif "SIGNOFF_DIR" in os.environ:
        corner = Corner.from_signoff()
    else:
        parser.error("give --corner outside signoff")

    began = time.time()
    notes = []
    try:
        params, cpu = measure(corner, notes)
    except (SimulationError, waveform.WaveformError) as failure:
        for line in notes:
            note(line)
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for line in notes:
        note(line)

    try:
        results = figures(params)
    except (ValueError, KeyError) as failure:
        print(f"error: the model failed on the measured parameters: {failure}", file=sys.stderr)
        return 1
    generated = {"generated_by": f"python3 -m clockgen.modelbench --corner {corner.name} (make model-params)"}
    text = json.dumps({**generated, **params}, indent=1)
    (corner.workdir / "model_params.json").write_text(text)
    if args.write:
        args.write.write_text(text + "\n")

    for n in DIVIDES:
        start = results["coldstart"][n]
        note(f"model, divide by {n}: bandwidth {results['bandwidth'][n, 'handover'] / 1e6:.3f} MHz at the "
             f"hand-over and {results['bandwidth'][n, 'settled'] / 1e6:.3f} MHz settled, peaking "
             f"{results['peaking'][n, 'handover']:.3f} and {results['peaking'][n, 'settled']:.3f} dB, cold start "
             f"{start.time_s * 1e6:.3f} us in band {start.band} ("
             + ", ".join(f"{state} {count}" for state, count in start.cycles.items()) + " cycles)")
    for which, result in results["jitter"].items():
        note(f"model jitter at 5 GHz by source, {which}: " + ", ".join(
            f"{name} {value * 1e12:.3f} ps" for name, value in result.items()))
    note(f"block runs {cpu:.0f} s CPU, bench {time.time() - began:.0f} s wall")
    note("each figure is the worse of the hand-over and settled points")
    figure("jitter_ps", max(result["total"] for result in results["jitter"].values()) * 1e12)
    figure("bw_min_mhz", min(results["bandwidth"].values()) / 1e6)
    figure("bw_max_mhz", max(results["bandwidth"].values()) / 1e6)
    figure("peaking_db", max(results["peaking"].values()))
    figure("coldstart_us", max(start.time_s for start in results["coldstart"].values()) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
