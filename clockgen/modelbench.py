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
CELLS = ["pfd", "cp", "cp_amp", "bias", "lpf", "ring_stage", "edge_det", "pulse_comb", "outbuf"]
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
TUNE_OFFSET = 0.03

# ISF run
KICKS = 20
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


def run_all(corner, jobs):
    """Run (name, text) jobs side by side, at most WORKERS at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, corner, name, text) for name, text in jobs}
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

def ring_body(corner, band, vctrl_wave):
    """Ring, multiplier and spine load, with a divider's input copy on every phase.

    The equalizer is left out and veq[4:0] sit at vdd/2, where the equalizer
    holds them during the band search. The divider itself is replaced by its
    dummy on ph0, since the dummy matches its clock charge within 0.2%.
    """
    vdd = corner.vdd
    phases = " ".join(f"ph{k}" for k in range(10))
    lines = [f"vdd vdd 0 {vdd}", f"vc vctrl 0 {vctrl_wave}"]
    lines += [f"veq{k} veq{k} 0 {vdd / 2}" for k in range(5)]
    lines += [f"vcoarse vcoarse 0 {vdd / 2}"]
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
    """One transient that holds vctrl at each point for a settle and a measuring span."""
    settles = [TUNE_START] + [TUNE_SETTLE] * (len(points) - 1)
    bounds = [0.0]
    for settle in settles:
        bounds.append(bounds[-1] + (settle + TUNE_MEASURE) * period)
    wave = [(0.0, points[0])]
    for k, v in enumerate(points[1:], start=1):
        wave += [(bounds[k], points[k - 1]), (bounds[k] + 50e-12, v)]
    windows = [(begin + settle * period, end) for begin, end, settle in zip(bounds[:-1], bounds[1:], settles)]
    stop = bounds[-1]
    pwl = " ".join(f"{t:.9g} {v:.6f}" for t, v in wave)
    body = ring_body(corner, band, f"pwl({pwl})") + (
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
    for v, (begin, end) in zip(points, windows):
        inside = edges[(edges > begin) & (edges < end)]
        if len(inside) < TUNE_MEASURE - 1:
            raise SimulationError(f"{folder.name}: {len(inside)} ring edges at vctrl {v:.3f} V")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return frequencies


# ISF run

def isf_deck(corner, band, vlock, period, kicked=True):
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
    body = ring_body(corner, band, f"{vlock:.6f}") + f"ikick 0 ph0 pwl({pwl})\n" + (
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


def ring_noise_deck(corner, band, vlock, points):
    """.noise of the current into ph0 with every phase held at each bias point."""
    vdd = corner.vdd
    phases = " ".join(f"ph{k}" for k in range(10))
    lines = [f"vdd vdd 0 {vdd}", f"vc vctrl 0 {vlock:.6f}"]
    lines += [f"veq{k} veq{k} 0 {vdd / 2}" for k in range(5)]
    lines += [f"vcoarse vcoarse 0 {vdd / 2}"]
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
    control = [".control", options(1e11).strip(),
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


# bench

def planned_points(params, bands_for):
    """Two vctrl points for every target, around its estimated lock point."""
    vdd = params["vdd"]
    low, high = params["window_v"]
    plans = {}
    for n, band in bands_for.items():
        estimate = vdd / 2 + (n * FREF - params["band_f_mid_hz"][band]) / params["band_kv_hz_per_v"][band]
        estimate = min(max(estimate, low + TUNE_OFFSET), high - TUNE_OFFSET)
        plans.setdefault(band, []).extend([estimate - TUNE_OFFSET, estimate + TUNE_OFFSET])
    return {band: sorted(points) for band, points in plans.items()}


def local_line(curve, target):
    """Frequency and slope of the measured pair that brackets the target, or else the nearest pair."""
    pairs = list(zip(curve[:-1], curve[1:]))
    for (v0, f0), (v1, f1) in pairs:
        if min(f0, f1) <= target <= max(f0, f1):
            return v0, f0, (f1 - f0) / (v1 - v0)
    (v0, f0), (v1, f1) = min(pairs, key=lambda pair: abs((pair[0][1] + pair[1][1]) / 2 - target))
    return v0, f0, (f1 - f0) / (v1 - v0)


def fill_bands(params, measured):
    """Measured bands from their pair nearest mid-window, the others stepped 19% from the nearest one."""
    vdd = params["vdd"]
    for band, curve in measured.items():
        pair = min(zip(curve[:-1], curve[1:]), key=lambda pair: abs(pair[0][0] + pair[1][0] - vdd))
        (v0, f0), (v1, f1) = pair
        kv = (f1 - f0) / (v1 - v0)
        params["band_f_mid_hz"][band] = f0 + kv * (vdd / 2 - v0)
        params["band_kv_hz_per_v"][band] = kv
    for band in range(model.BANDS):
        if band not in measured:
            nearest = min(measured, key=lambda b: abs(b - band))
            ratio = model.BAND_STEP ** (nearest - band)
            params["band_f_mid_hz"][band] = params["band_f_mid_hz"][nearest] * ratio
            params["band_kv_hz_per_v"][band] = params["band_kv_hz_per_v"][nearest] * ratio
    params["measured_bands"] = sorted(measured)
    return params


def measure(corner, notes):
    """Block runs at the corner; returns the model's parameters."""
    params = model.parameters(corner.name if corner.name in model.DEFAULTS else "tt")
    params.update({"corner": corner.name, "generator": "clockgen.modelbench", "vdd": corner.vdd,
                   "window_v": [model.WINDOW_MARGIN, corner.vdd - model.WINDOW_MARGIN],
                   "r_ohm": 12e3 * corner.rscale, "c1_f": 40e-12 * corner.cscale,
                   "c2_f": 1.5e-12 * corner.cscale})
    cpu = 0.0

    # tuning runs, again for any band that the measured ones point to
    measured = {}
    for _ in range(4):
        wanted = {n: model.band_for(params, n) for n in DIVIDES}
        missing = {n: b for n, b in wanted.items() if b not in measured}
        if not missing:
            break
        plans = planned_points(params, missing)
        jobs, shapes = [], {}
        for band, points in plans.items():
            period = 1 / params["band_f_mid_hz"][band]
            text, windows, stop = tuning_deck(corner, band, points, period)
            jobs.append((f"tune_b{band}", text))
            shapes[band] = (points, windows, stop)
        for name, (folder, seconds) in run_all(corner, jobs).items():
            band = int(name.split("_b")[1])
            points, windows, stop = shapes[band]
            frequencies = tuning_result(corner, folder, points, windows, stop)
            measured[band] = sorted(measured.get(band, []) + list(zip(points, frequencies)))
            cpu += seconds
            notes.append(f"run {name}: band {band}, " + ", ".join(
                f"{v:.4f} V {f / 1e6:.2f} MHz" for v, f in measured[band]) + f", {seconds:.0f} s CPU")
        fill_bands(params, measured)
    else:
        raise SimulationError("the band choice did not settle after three rounds of tuning runs")

    bands = {n: model.band_for(params, n) for n in DIVIDES}
    locks, slopes = {}, {}
    for n, band in bands.items():
        v0, f0, kv = local_line(measured[band], n * FREF)
        locks[n] = v0 + (n * FREF - f0) / kv
        slopes[n] = kv
        if not params["window_v"][0] <= locks[n] <= params["window_v"][1]:
            raise SimulationError(f"divide by {n}: band {band} locks at {locks[n]:.3f} V, outside the window")
        notes.append(f"divide by {n}: band {band}, Kv {kv / 1e6:.1f} MHz/V, lock at vctrl {locks[n]:.4f} V")

    # ISF and pump currents
    f0 = 8 * FREF
    isf_text, kicks, isf_stop = isf_deck(corner, bands[8], locks[8], 1 / f0)
    reference_text, _, _ = isf_deck(corner, bands[8], locks[8], 1 / f0, kicked=False)
    lock_list = [locks[n] for n in DIVIDES]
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

    # device noise
    points = bias_points(corner, isf_data, period, ISF_SETTLE / f0)
    done = run_all(corner, [("ring_noise", ring_noise_deck(corner, bands[8], locks[8], points)),
                            ("front_noise", front_noise_deck(corner, locks[8], model.PUMP_CODES[bands[8]]))])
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
    params["lock_v"] = {str(n): v for n, v in locks.items()}
    params["kv_lock_hz_per_v"] = {str(n): kv for n, kv in slopes.items()}
    params["bands_used"] = {str(n): b for n, b in bands.items()}
    notes.append(f"run ring_noise and front_noise: white {fits[0][0]:.3g} to {max(w for w, _ in fits):.3g} A2/Hz "
                 f"at ph0, pump duty {duty * 100:.2f}%, filter {idle[0]:.3g} A2/Hz at {f[0]:.0f} Hz")
    return params, cpu


def step_params(corner, band, curve, n=8):
    """Model parameters for a step run fitted to a measured tuning curve {vctrl: frequency}.

    The pump is measured at the curve's lock point, so the model's step
    response rests on the same corner's blocks as the run it is compared with.
    """
    params = model.parameters(corner.name if corner.name in model.DEFAULTS else "tt")
    params.update({"corner": corner.name, "generator": "clockgen.modelbench", "vdd": corner.vdd,
                   "window_v": [model.WINDOW_MARGIN, corner.vdd - model.WINDOW_MARGIN],
                   "r_ohm": 12e3 * corner.rscale, "c1_f": 40e-12 * corner.cscale,
                   "c2_f": 1.5e-12 * corner.cscale})
    v0, f0, kv = local_line(sorted(curve.items()), n * FREF)
    vlock = v0 + (n * FREF - f0) / kv
    params["band_f_mid_hz"][band] = f0 + kv * (corner.vdd / 2 - v0)
    params["band_kv_hz_per_v"][band] = kv
    text, ref, fb, stop = pump_deck(corner, [vlock], [model.PUMP_CODES[band]])
    folder, _ = simulate(corner, "step_pump", text)
    params["icp_a"] = pump_result(corner, folder, [vlock], ref, fb, stop)[0]["icp_a"]
    return params


def figures(params):
    """Bandwidth and peaking over N = 6, 7, 8, jitter at 5 GHz and cold start."""
    results = {"bandwidth": {}, "peaking": {}, "coldstart": {}}
    for n in DIVIDES:
        band = model.band_for(params, n)
        at_lock = dict(params, band_kv_hz_per_v=list(params["band_kv_hz_per_v"]))
        at_lock["icp_a"] = params.get("icp_lock_a", {}).get(str(n), params["icp_a"])
        at_lock["band_kv_hz_per_v"][band] = params.get("kv_lock_hz_per_v", {}).get(
            str(n), params["band_kv_hz_per_v"][band])
        results["bandwidth"][n] = model.bandwidth(at_lock, n, band)
        results["peaking"][n] = model.peaking(at_lock, n, band)
        results["coldstart"][n] = model.cold_start(params, n)[0]
        if n == 8:
            results["jitter"] = model.jitter(at_lock, 8, band)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--write", type=pathlib.Path, help="also write the parameters here")
    parser.add_argument("--plot", nargs=2, type=pathlib.Path, metavar=("PARAMS", "PNG"),
                        help="plot the phase noise of a parameter file and stop")
    args = parser.parse_args(argv)
    sim.LATE = True
    if args.plot:
        plot(model.load_parameters(args.plot[0]), args.plot[1])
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
        note(f"model, divide by {n}: bandwidth {results['bandwidth'][n] / 1e6:.3f} MHz, peaking "
             f"{results['peaking'][n]:.3f} dB, cold start {results['coldstart'][n] * 1e6:.3f} us")
    note("model jitter at 5 GHz by source: " + ", ".join(
        f"{name} {value * 1e12:.3f} ps" for name, value in results["jitter"].items()))
    note(f"block runs {cpu:.0f} s CPU, bench {time.time() - began:.0f} s wall")
    figure("jitter_ps", results["jitter"]["total"] * 1e12)
    figure("bw_min_mhz", min(results["bandwidth"].values()) / 1e6)
    figure("bw_max_mhz", max(results["bandwidth"].values()) / 1e6)
    figure("peaking_db", max(results["peaking"].values()))
    figure("coldstart_us", max(results["coldstart"].values()) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
