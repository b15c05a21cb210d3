"""Band hold of the ring over supply and temperature, and the gains of its two tuning paths.

    python3 -m clockgen.bandhold                        under signoff, as a command bench
    python3 -m clockgen.bandhold --corner tt            outside signoff
    python3 -m clockgen.bandhold --corner tt --every-end --fine
    python3 -m clockgen.bandhold gains --corner tt      both gains and the slow path at the 5 GHz lock point
    python3 -m clockgen.bandhold kv --corner tt --band 3 --vctrl 0.424
                                                        Kv of clockgen_osc with preset high
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

from clockgen import deck as corner_deck
from clockgen import model, sim, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["ring_stage", "coarse_tune", "edge_det"]
OSC_CELLS = CELLS + ["pulse_comb", "outbuf", "div678", "dvvc", "avg", "phigen"]
LEVELS = ["ring", "clockgen"]
OSC_LEVELS = LEVELS + ["mult", "equalizer"]

WORKERS = 3
TARGETS_MHZ = {6: 750.0, 7: 875.0, 8: 1000.0}
SEARCH_WINDOW = 64
BAND_STEP = 1.21
FIRST_BAND = 3
WINDOW_MARGIN = 0.2
SPINE_LOAD = 200e-15

# supply and temperature of the three conditions, each a search and a hold
CONDITIONS = {"A": (0.700, 25.0), "B": (0.665, 125.0), "C": (0.735, -40.0)}

# counted cycles
# The first cycle after the kick runs some 7% slow and the second within
# 0.15% of the settled period (0.05% at the top of the window, always on the
# slow side), so the second is the one counted.
SKIPPED = 1
COUNTED = 1
FIRST_RISE = 0.2e-9
RUN_MARGIN = 1.15
MAX_STEP = 3e-12
ATTEMPTS = 3

# guesses of each end as a share of the band centre at the same condition,
# on the slow side, so that a run is seldom too short
GUESS = {"centre": 0.9, "top": 1.15, "bottom": 0.3}


class SimulationError(RuntimeError):
    pass


class StepError(SimulationError):
    """ngspice gave up on too small a time step."""


class Setup:
    """Models, corner parameters and cells, from signoff or from the limits file."""

    def __init__(self, name, workdir, header, cells):
        self.name = name
        self.workdir = pathlib.Path(workdir)
        self.header = header
        self.cells = cells
        self.levels = {}
        self.lock = threading.Lock()

    @classmethod
    def from_signoff(cls):
        env = os.environ
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_DIR"],
                   f".include {env['SIGNOFF_HEADER']}\n", f".include {env['SIGNOFF_NETLIST']}\n")

    @classmethod
    def standalone(cls, name, workdir):
        corner = corner_deck.corners()[name]
        cells = "".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in OSC_CELLS)
        return cls(name, workdir, corner_deck.header(corner), cells)

    def deck(self, title, body, levels=LEVELS):
        included = "".join(f".include {ROOT / 'spice' / level}.sp\n" for level in levels)
        return f"* {title}\n{self.header}{self.cells}{included}{body}.end\n"

    def run(self, name, text):
        """One ngspice run in its own folder; returns the folder and its stdout."""
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(corner_deck.spiceinit())
        (folder / "run.sp").write_text(text)
        (folder / "wave.txt").unlink(missing_ok=True)
        with sim.slot():
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        out = result.stdout
        (folder / "run.log").write_text(out)
        if result.returncode != 0 and "Timestep too small" not in out:
            raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {folder}/run.log")
        if "Timestep too small" in out:
            raise StepError(f"{name}: time step too small (see {folder}/run.log)")
        for line in out.splitlines():
            if line.lstrip().lower().startswith("error") or "simulation(s) aborted" in line:
                raise SimulationError(f"{name}: {line.strip()} (see {folder}/run.log)")
        return folder, out


# decks

def thermometer(band, vdd):
    return "".join(f"vth{k} th{k} 0 {vdd if k <= band else 0}\n" for k in range(1, 8))


def ring_body(vdd, band, vctrl):
    body = (f"vsupply vdd 0 {vdd}\n"
            f"vctrl vctrl 0 {vctrl:.6f}\n"
            f"vmid vmid 0 {vdd / 2}\n"
            "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vctrl vcoarse veq0 veq1 veq2 veq3 veq4 "
            "th1 th2 th3 th4 th5 th6 th7 vdd 0 ring\n"
            + "".join(f"rveq{k} veq{k} vmid 1\n" for k in range(5))
            + thermometer(band, vdd))
    return body


def load_body():
    """What the ring drives: five edge detectors and ten copies of the divider's input.

    The combiner, the spine buffer and the divider's counter sit behind those
    inputs. Left out, they move the ring by under 0.005% and halve the run.
    """
    body = ("".join(f"xdetect{k} ph{2 * k} ph{2 * k + 1} pulse{k} vdd 0 edge_det\n" for k in range(5))
            + "".join(f"xdivider_input{k} ph{k} vdd 0 div678_dummy\n" for k in range(10))
            + "".join(f"cw_ph{k} ph{k} 0 {{cwire}}\n" for k in range(10))
            + "".join(f"cw_pulse{k} pulse{k} 0 {{cwire}}\n" for k in range(5))
            + "".join(f"cw_veq{k} veq{k} 0 {{cwire}}\n" for k in range(5)))
    return body


def kick(vdd, prefix=""):
    """Alternate phases at opposite rails, and the veq filters at vmid."""
    held = {"ph0": 0, "ph5": vdd, "ph6": vdd, "ph1": 0, "ph2": 0, "ph7": vdd}
    nodes = {f"{prefix}{node}": value for node, value in held.items()}
    nodes.update({f"{prefix}xring.xstage{k}.eq_gate": vdd / 2 for k in range(5)})
    return nodes


def initial(nodes):
    return "".join(f".ic v({node})={value:.6f}\n" for node, value in nodes.items())


def transient(stop, temp, vectors, step=None):
    return (".options klu chgtol=1e-19 rshunt=1e12\n"
            ".control\n"
            f"option temp={temp:g}\n"
            f"tran 1p {stop:.9g} 0 {step or MAX_STEP:.6g} uic\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata wave.txt {' '.join(vectors)}\n"
            ".endc\n")


def period_of(folder, vdd, stop, vector="v(ph0)"):
    """Period of the counted cycles, and the last period seen if the run was too short."""
    data = waveform.read_wrdata(folder / "wave.txt")
    t, v = data[vector]
    if t[-1] < stop * (1 - 1e-5):
        raise SimulationError(f"{folder.name}: stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    rises = waveform.crossings(t, v, vdd / 2, "rise")
    if len(rises) <= SKIPPED + COUNTED:
        early = rises[-1] - rises[-2] if len(rises) >= 2 else None
        return None, early
    return (rises[SKIPPED + COUNTED] - rises[SKIPPED]) / COUNTED, None


def run_length(period):
    return FIRST_RISE + (SKIPPED + COUNTED) * period * RUN_MARGIN


def settled_frequency(setup, name, make_deck, vdd, period_guess):
    """Run until the counted cycles are in.

    A short run is repeated longer, and one that ngspice gives up on is
    repeated with half the time step.
    """
    stop, step = run_length(period_guess), MAX_STEP
    for _ in range(ATTEMPTS):
        try:
            folder, _ = setup.run(name, make_deck(stop, step))
        except StepError:
            step /= 2
            continue
        period, early = period_of(folder, vdd, stop)
        if period:
            return 1.0 / period
        stop = run_length(1.2 * early) if early else 2 * stop
    raise SimulationError(f"{name}: the ring did not reach its counted cycles in {ATTEMPTS} runs")


# one point of a band

class Point:
    """A band at one supply, temperature and control voltage.

    With coarse None the coarse node is as in operation: held at vmid for a
    centre, as in the search, and released at its DC level at a window end.
    A number holds it there instead.
    """

    def __init__(self, band, condition, end, vctrl=None, coarse=None, supply=None):
        self.band, self.condition, self.end = band, condition, end
        self.vdd, self.temp = supply or CONDITIONS[condition]
        ends = {"centre": self.vdd / 2, "top": self.vdd - WINDOW_MARGIN, "bottom": WINDOW_MARGIN}
        self.vctrl = ends[end] if vctrl is None else vctrl
        self.coarse = coarse

    @property
    def name(self):
        if self.end in ("centre", "top", "bottom") and self.coarse is None:
            return f"b{self.band}_{self.condition}_{self.end}"
        return f"b{self.band}_{self.condition}_{self.end}_{1e3 * self.vctrl:.1f}_{1e3 * (self.coarse or 0):.1f}"


def stopped_ring(vdd):
    forced = {"ph0": 0, "ph5": vdd, "ph6": vdd, "ph1": 0, "ph2": 0, "ph7": vdd,
              "ph8": vdd, "ph3": 0, "ph4": 0, "ph9": vdd}
    return "".join(f"vforce_{node} {node} 0 {value}\n" for node, value in forced.items())


def coarse_level(setup, point):
    """DC level of vcoarse with preset low and the ring stopped, its gate leakage included.

    The band loads carry no DC current, so one level serves every band at a
    supply, temperature and vctrl.
    """
    key = (point.vdd, point.temp, round(point.vctrl, 6))
    with setup.lock:
        if key not in setup.levels:
            setup.levels[key] = operating_level(setup, point)
        return setup.levels[key]


def operating_level(setup, point):
    body = (ring_body(point.vdd, point.band, point.vctrl)
            + "vpreset preset 0 0\n"
            + "xcoarse vctrl vmid preset vcoarse vdd 0 coarse_tune\n"
            + stopped_ring(point.vdd)
            + ".control\n"
            f"option temp={point.temp:g}\n"
            "op\n"
            "print v(vcoarse)\n"
            ".endc\n")
    _, out = setup.run(point.name + "_op", setup.deck("coarse level", body, ["ring"]))
    found = re.search(r"^v\(vcoarse\)\s*=\s*(\S+)", out, re.M)
    if not found:
        raise SimulationError(f"{point.name}: the operating point printed no v(vcoarse)")
    return float(found[1])


def measure(setup, point, centre_guess_mhz):
    """Ring frequency at the point, and the coarse node's level there.

    In the transient the coarse node is driven at its level by a source. Its
    time constant is thousands of runs long, and the ring's kickback onto
    Ccoarse moves it by microvolts.
    """
    vdd = point.vdd
    if point.coarse is not None:
        level = point.coarse
    elif point.end == "centre":
        level = vdd / 2
    else:
        level = coarse_level(setup, point)

    def make_deck(stop, step):
        body = (ring_body(vdd, point.band, point.vctrl) + f"vcoarse_level vcoarse 0 {level:.6f}\n"
                + load_body() + initial(kick(vdd)) + transient(stop, point.temp, ["v(ph0)"], step))
        return setup.deck(f"band {point.band}, condition {point.condition}, {point.end}", body)

    guess = 1e-6 / (centre_guess_mhz * GUESS.get(point.end, GUESS["centre"]))
    frequency = settled_frequency(setup, point.name, make_deck, vdd, guess) / 1e6
    return {"mhz": frequency, "vcoarse": level}


# the search

def predicted(measured):
    """Centres of every band from the measured ones, at the nominal band step."""
    known = sorted(measured)
    centres = dict(measured)
    for band in range(8):
        if band not in centres:
            nearest = min(known, key=lambda k: abs(k - band))
            centres[band] = measured[nearest] * BAND_STEP ** (nearest - band)
    return centres


def brackets(centres):
    """For every target, the slowest band at or above it and the fastest below it."""
    bands = set()
    for target in TARGETS_MHZ.values():
        above = [band for band, mhz in centres.items() if mhz >= target]
        below = [band for band, mhz in centres.items() if mhz < target]
        if above:
            bands.add(max(above))
        if below:
            bands.add(min(below))
    return bands


def count_error(mhz, target):
    """Distance of a band's count of fb edges from the search window, in counts."""
    return abs(SEARCH_WINDOW * mhz / target - SEARCH_WINDOW)


def choose(centres, target):
    """The band with the nearest count, and every band that the search can pick instead.

    The logic counts whole fb edges, so a count can come out one lower or
    higher than its fraction suggests, depending on where the window starts
    in the fb cycle. A band whose least whole error can reach the nearest
    band's largest one can win the search, and it is held as well.
    """
    errors = {band: count_error(mhz, target) for band, mhz in centres.items()}
    nearest = min(errors, key=errors.get)
    reach = math.floor(errors[nearest]) + 1
    return nearest, sorted(band for band, error in errors.items() if math.floor(error) <= reach)


# the hold

def hold_end(band, target, centres):
    """The end of the window that the loop moves towards to reach the target at a hold condition."""
    return "top" if target > predicted(centres)[band] else "bottom"


def room_pct(end, mhz, target):
    """How far the ring can move past the target before vctrl reaches the window end, in %."""
    return 100 * (mhz / target - 1) if end == "top" else 100 * (1 - mhz / target)


class Runner:
    """Points side by side, each measured once."""

    def __init__(self, setup):
        self.setup = setup
        self.pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
        self.results = {}
        self.running = {}

    def start(self, point, guess):
        if point.name not in self.results and point.name not in self.running:
            self.running[point.name] = (point, self.pool.submit(measure, self.setup, point, guess))

    def finish(self):
        for name, (point, job) in list(self.running.items()):
            self.results[name] = (point, job.result())
            del self.running[name]

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def centres(self, condition):
        return {point.band: result["mhz"] for point, result in self.results.values()
                if point.end == "centre" and point.condition == condition}


def search(runner):
    """Centres at every condition, until both bands around each target are counted.

    The first guesses at B and C come from the centres at A, which lie
    within 10% of theirs.
    """
    runner.start(Point(FIRST_BAND, "A", "centre"), 900.0)
    runner.finish()
    while True:
        for condition in CONDITIONS:
            guess = predicted(runner.centres(condition) or runner.centres("A"))
            for band in sorted(brackets(guess)):
                runner.start(Point(band, condition, "centre"), guess[band])
        if not runner.running:
            break
        runner.finish()
    return {condition: runner.centres(condition) for condition in CONDITIONS}


def holds(centres, every_end):
    """Every (band, hold condition, end) that the searches need, with the cases that need it."""
    cases = []
    for searched in CONDITIONS:
        for n, target in TARGETS_MHZ.items():
            nearest, bands = choose(centres[searched], target)
            for band in bands:
                for held in CONDITIONS:
                    if held == searched:
                        continue
                    end = hold_end(band, target, centres[held])
                    ends = ("top", "bottom") if every_end else (end,)
                    cases += [(searched, n, band, held, each) for each in ends]
    return cases


def rooms(cases, ends):
    """Least room of each (search, N, hold), over the bands the search can pick and the ends measured."""
    least = {}
    for searched, n, band, held, end in cases:
        room = room_pct(end, ends[(band, held, end)]["mhz"], TARGETS_MHZ[n])
        key = (searched, n, held)
        if key not in least or room < least[key][0]:
            least[key] = (room, band, end)
    return least


def worst_case(least):
    """The (search, N, hold) with the least room, and that room."""
    key = min(least, key=lambda k: least[k][0])
    return key, least[key]


def run_hold(setup, every_end):
    began = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = Runner(setup)
    try:
        centres = search(runner)
        cases = holds(centres, every_end)
        for searched, n, band, held, end in cases:
            runner.start(Point(band, held, end), predicted(centres[held])[band])
        runner.finish()
    finally:
        runner.close()
    ends = {(p.band, p.condition, p.end): r for p, r in runner.results.values() if p.end != "centre"}
    least = rooms(cases, ends)
    (searched, n, held), (margin, band, end) = worst_case(least)

    figures = []
    for condition in CONDITIONS:
        for b, mhz in sorted(centres[condition].items()):
            figures.append((f"centre_{condition}_b{b}_mhz", mhz))
    for (b, condition, which), result in sorted(ends.items()):
        figures += [(f"b{b}_{condition}_{which}_mhz", result["mhz"]),
                    (f"b{b}_{condition}_{which}_vcoarse_v", result["vcoarse"])]
    for s in CONDITIONS:
        for count_n, target in TARGETS_MHZ.items():
            nearest, bands = choose(centres[s], target)
            figures.append((f"band_{s}_n{count_n}", nearest))
            if len(bands) > 1:
                note(f"search at {s} for N of {count_n}: bands {', '.join(map(str, bands))} can be picked, "
                     "all are held")
            for h in CONDITIONS:
                if h != s:
                    figures.append((f"room_{s}_n{count_n}_{h}_pct", least[(s, count_n, h)][0]))
    vdd_s, temp_s = CONDITIONS[searched]
    vdd_h, temp_h = CONDITIONS[held]
    note(f"least room {margin:.2f}%: band {band} for N of {n}, searched at {searched} ({vdd_s:g} V, {temp_s:g} C), "
         f"held at {held} ({vdd_h:g} V, {temp_h:g} C), {end} of the window")
    figures += [("worst_band", band), ("worst_n", n), ("cpu_s", cpu_since(before)),
                ("wall_s", time.time() - began), ("margin_pct", margin)]
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


def note(text):
    print(f"# {text}".replace("=", ":"), flush=True)


def cpu_since(before):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# gains of the two paths at the 5 GHz lock point

def lock_band(setup, supply, target):
    """Band of the target at this supply and temperature, from centres with vcoarse at vmid."""
    measured = {}
    wanted = [FIRST_BAND]
    while True:
        if measured:
            guess = predicted(measured)
            nearest = min(guess, key=lambda band: abs(guess[band] - target))
            wanted = [k for k in (nearest - 1, nearest, nearest + 1) if 0 <= k <= 7 and k not in measured]
        if not wanted:
            return nearest, measured
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = {k: pool.submit(measure, setup, Point(k, "corner", "centre", supply=supply),
                                   guess[k] if measured else 900.0) for k in wanted}
            measured.update({k: job.result()["mhz"] for k, job in jobs.items()})


def transconductor(setup, supply, band, level):
    """Current of the slow path into vcoarse held at level, over vctrl around vmid.

    The ring is stopped on its stages, so the coarse gates' leakage is part of
    the current. Returns the vctrl offset from vmid at which the current is
    zero (where the slow path rests), its transconductance and its output
    conductance there.
    """
    vdd, temp = supply
    mid = vdd / 2
    span, step, nudge = 0.04, 0.002, 0.01
    body = (ring_body(vdd, band, mid) + "vpreset preset 0 0\n"
            + f"vlevel vcoarse 0 {level:.6f}\n"
            + "xcoarse vctrl vmid preset vcoarse vdd 0 coarse_tune\n" + stopped_ring(vdd)
            + ".control\n"
            f"option temp={temp:g}\n"
            f"dc vctrl {mid - span:.6f} {mid + span:.6f} {step}\n"
            "print i(vlevel)\n"
            f"alter vlevel dc={level + nudge:.6f}\n"
            f"dc vctrl {mid - span:.6f} {mid + span:.6f} {step}\n"
            "print i(vlevel)\n"
            ".endc\n")
    _, out = setup.run(f"transconductor_b{band}", setup.deck("slow path transconductor", body, ["ring"]))
    sweeps = [re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", block, re.M) for block in out.split("Index")[1:]]
    if len(sweeps) != 2 or not all(sweeps) or len(sweeps[0]) != len(sweeps[1]):
        raise SimulationError(f"transconductor_b{band}: the two sweeps of i(vlevel) were not printed whole")
    vctrl = np.array([float(v) for v, _ in sweeps[0]])
    current = [np.array([float(i) for _, i in sweep]) for sweep in sweeps]
    return transconductor_figures(vctrl, current[0], current[1], nudge, mid)


def transconductor_figures(vctrl, current, nudged, nudge, mid):
    """Rest offset, gm and output conductance from the slow path's current at two coarse levels.

    current is what the cell sources into vcoarse, which rises with vctrl.
    """
    rising = np.flatnonzero((current[:-1] < 0) & (current[1:] >= 0))
    if len(rising) != 1:
        raise SimulationError(f"the slow path's current crosses zero {len(rising)} times over vctrl, not once")
    k = int(rising[0])
    gm = (current[k + 1] - current[k]) / (vctrl[k + 1] - vctrl[k])
    rest = vctrl[k] - current[k] / gm
    fraction = (rest - vctrl[k]) / (vctrl[k + 1] - vctrl[k])
    at_nudge = nudged[k] + fraction * (nudged[k + 1] - nudged[k])
    g_out = -at_nudge / nudge
    if not (gm > 0 and g_out > 0):
        raise SimulationError(f"slow path gm {gm:.3g} S and output conductance {g_out:.3g} S, not both positive")
    return {"rest": rest - mid, "gm": gm, "g_out": g_out}


NOISE_POINTS_HZ = (1e3, 1e4, 1e5, 1e6)


def slow_noise(setup, supply, rest):
    """Noise density at vcoarse, and referred to vctrl, with vctrl where the slow path rests.

    ngspice's KLU solver breaks .noise, so this deck keeps the default one.
    """
    vdd, temp = supply
    mid = vdd / 2
    body = (f"vsupply vdd 0 {vdd}\nvmid vmid 0 {mid}\nvpreset preset 0 0\n"
            f"vctrl vctrl 0 dc {mid + rest:.6f} ac 1\n"
            "xcoarse vctrl vmid preset vcoarse vdd 0 coarse_tune\n"
            ".control\n"
            f"option temp={temp:g}\n"
            "noise v(vcoarse) vctrl dec 10 100 10meg\n"
            "setplot noise1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
            "wrdata noise.txt onoise_spectrum inoise_spectrum\n"
            ".endc\n")
    folder, _ = setup.run("slow_noise", setup.deck("slow path noise", body, []))
    return noise_figures(folder / "noise.txt")


def noise_figures(path):
    """Output and input noise densities at NOISE_POINTS_HZ from a wrdata file of the noise plot."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
        names = lines[0].split()
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except (OSError, ValueError, IndexError) as failure:
        raise SimulationError(f"{path}: no readable noise spectrum ({failure})") from None
    if names[:3] != ["frequency", "onoise_spectrum", "inoise_spectrum"] or rows.ndim != 2 \
            or rows.shape[1] != 3 or len(rows) < 2:
        raise SimulationError(f"{path}: not a noise spectrum of vcoarse and vctrl")
    frequency = rows[:, 0]
    figures = []
    for point in NOISE_POINTS_HZ:
        if not frequency[0] <= point <= frequency[-1]:
            raise SimulationError(f"{path}: the spectrum does not reach {point:g} Hz")
        for column, label in ((1, "vcoarse"), (2, "vctrl")):
            density = np.exp(np.interp(np.log(point), np.log(frequency), np.log(rows[:, column])))
            figures.append((f"noise_{label}_{point / 1e3:g}k_nv", 1e9 * density))
    return figures


def run_gains(setup, supply, rscale, cscale):
    target = TARGETS_MHZ[8]
    vdd, _ = supply
    mid = vdd / 2
    band, centres = lock_band(setup, supply, target)

    # vcoarse that holds the target with vctrl back at vmid
    toward = 0.03 if target > centres[band] else -0.03
    second = measure(setup, Point(band, "corner", "coarse", mid, mid + toward, supply), centres[band])["mhz"]
    level = mid + toward * (target - centres[band]) / (second - centres[band])

    step = 0.01
    points = {"lock": (mid, level), "fine": (mid + step, level), "coarse": (mid, level + step)}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {key: pool.submit(measure, setup, Point(band, "corner", key, v, c, supply), target)
                for key, (v, c) in points.items()}
        cell = pool.submit(transconductor, setup, supply, band, level)
        mhz = {key: job.result()["mhz"] for key, job in jobs.items()}
        slow = cell.result()
    kf = (mhz["fine"] - mhz["lock"]) / step * 1e6
    kc = (mhz["coarse"] - mhz["lock"]) / step * 1e6
    capacitance = CCOARSE * cscale
    figures = [("band", band), ("centre_mhz", centres[band]), ("vcoarse_lock_v", level), ("lock_mhz", mhz["lock"]),
               ("kf_mhz_per_v", kf / 1e6), ("kc_mhz_per_v", kc / 1e6), ("kc_over_kf", kc / kf),
               ("rest_offset_mv", 1e3 * slow["rest"]), ("gm_us", 1e6 * slow["gm"]),
               ("gout_ns", 1e9 * slow["g_out"]), ("dc_gain", slow["gm"] / slow["g_out"]),
               ("unity_khz", slow["gm"] / (2 * np.pi * capacitance) / 1e3)]
    figures += loop_figures(kf, kc, slow["gm"], slow["g_out"], vdd, rscale, cscale, target * 1e6)
    figures += slow_noise(setup, supply, slow["rest"])
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


# loop with the slow path

FREF = 125e6
DIVIDE = 8
ICP_TT = 27.5e-6
VDD_TT = 0.7
CCOARSE = 16e-12
FILTER = (model.FILTER_R_OHM, model.FILTER_C1_F, model.FILTER_C2_F)


def loop_values(vdd, rscale, cscale):
    """Pump current of code 5 and the filter at the corner; Icp follows vdd/2 over Rref."""
    r, c1, c2 = FILTER
    return {"icp": ICP_TT * vdd / VDD_TT / rscale, "r": r * rscale, "c1": c1 * cscale, "c2": c2 * cscale,
            "c": CCOARSE * cscale}


def slow_path(frequency, gm, g_out, values):
    """vcoarse over vctrl: the transconductor into Ccoarse."""
    return gm / (2j * np.pi * frequency * values["c"] + g_out)


def open_loop(frequency, kf, kc, gm, g_out, values):
    s = 2j * np.pi * frequency
    r, c1, c2 = values["r"], values["c1"], values["c2"]
    filter_z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    kv = 2 * np.pi * (kf + kc * slow_path(frequency, gm, g_out, values))
    return values["icp"] / (2 * np.pi) * filter_z * kv / (s * DIVIDE) * np.exp(-s / FREF / 2)


def crossover(kf, kc, gm, g_out, values):
    grid = np.logspace(4, 8, 20001)
    gain = open_loop(grid, kf, kc, gm, g_out, values)
    index = int(np.argmax(np.abs(gain) < 1))
    return grid[index], 180 + np.degrees(np.angle(gain[index]))


def phase_response(kf, kc, gm, g_out, values, step, start, stop):
    """Phase error at the PFD (s of reference time) after a reference phase step
    or, with start set, after the coarse node is released from vmid with
    vctrl start volts away from it.

    The transconductor is taken as linear. Its current saturates at some
    10 nA, so the real hand-over is slower and its ramp smaller.
    """
    from scipy.integrate import solve_ivp
    icp, r, c1, c2, c = (values[key] for key in ("icp", "r", "c1", "c2", "c"))

    def slope(_, y):
        error, x, n1, coarse = y
        current = icp * error / (2 * np.pi)
        return [-2 * np.pi * (kf * x + kc * coarse) / DIVIDE, (current - (x - n1) / r) / c2,
                (x - n1) / r / c1, (gm * (x + start) - g_out * coarse) / c]

    first = [2 * np.pi * FREF * step, 0, 0, 0]
    times = np.linspace(0, stop, 40001)
    solved = solve_ivp(slope, (0, stop), first, t_eval=times, method="LSODA", rtol=1e-9, atol=1e-15,
                       max_step=stop / 4000)
    if not solved.success:
        raise SimulationError(f"loop model: {solved.message}")
    return times, solved.y[0] / (2 * np.pi * FREF)


def loop_figures(kf, kc, gm, g_out, vdd, rscale, cscale, f_target):
    values = loop_values(vdd, rscale, cscale)
    fc_fine, pm_fine = crossover(kf, 0.0, gm, g_out, values)
    fc_both, pm_both = crossover(kf, kc, gm, g_out, values)
    pole = g_out / (2 * np.pi * values["c"])
    zero = pole * (1 + gm / g_out * kc / kf)
    figures = [("crossover_fine_mhz", fc_fine / 1e6), ("crossover_mhz", fc_both / 1e6),
               ("phase_margin_fine_deg", pm_fine), ("phase_margin_deg", pm_both),
               ("slow_pole_hz", pole), ("slow_zero_khz", zero / 1e3)]

    # tail of a 100 ps step, against the loop without the slow path
    stop = 10 / (2 * np.pi * zero)
    times, with_coarse = phase_response(kf, kc, gm, g_out, values, 100e-12, 0.0, stop)
    _, fine_only = phase_response(kf, 0.0, gm, g_out, values, 100e-12, 0.0, stop)
    late = times > 2e-6
    figures.append(("step_tail_ps", 1e12 * float(np.max(np.abs(with_coarse - fine_only)[late]))))

    # release after the search with a target midway between bands
    offset = (math.sqrt(BAND_STEP) - 1) * f_target / kf
    _, glide = phase_response(kf, kc, gm, g_out, values, 0.0, offset, stop)
    figures += [("release_offset_mv", 1e3 * offset), ("release_error_ps", 1e12 * float(np.max(np.abs(glide))))]
    return figures
# Kv of the whole oscillator

OSC_FIRST_RISE = 12
OSC_LAST_RISE = 14


def osc_frequency(setup, band, vctrl, vdd, temp, guess_mhz):
    """clockgen_osc with preset high and eq_en low, as the loop bench's tuning runs use it."""
    held = kick(vdd, "xosc.")
    held.update({f"xosc.xeq.window_b{n}": vdd for n in range(5)})

    # The hold switch would take some 0.1 us to bring vcoarse up from 0 V,
    # longer than the run, so it starts at vmid.
    held["xosc.vcoarse"] = vdd / 2
    body = (f"vsupply vdd 0 {vdd}\nvctrl vctrl 0 {vctrl:.6f}\n"
            f"vmidsrc midsrc 0 {vdd / 2}\nrmid midsrc vmid 5k\nveq_en eq_en 0 0\nvpreset preset 0 {vdd}\n"
            + thermometer(band, vdd) + f"vnsel0 nsel0 0 0\nvnsel1 nsel1 0 {vdd}\n"
            "xosc vctrl vmid preset eq_en nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 fb clkout vdd 0 clockgen_osc\n"
            f"cspine clkout 0 {SPINE_LOAD}\n" + initial(held))
    stop = 1e-6 / guess_mhz * 1.1 * (OSC_LAST_RISE + 1)
    name = f"osc_b{band}_{1e3 * vctrl:.1f}"
    text = setup.deck("clockgen_osc tuning point", body + transient(stop, temp, ["v(xosc.ph0)"]), OSC_LEVELS)
    folder, _ = setup.run(name, text)
    data = waveform.read_wrdata(folder / "wave.txt")
    t, v = data["v(xosc.ph0)"]
    if t[-1] < stop * (1 - 1e-5):
        raise SimulationError(f"{name}: stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    rises = waveform.crossings(t, v, vdd / 2, "rise")
    if len(rises) < OSC_LAST_RISE:
        raise SimulationError(f"{name}: only {len(rises)} rising edges")
    return (OSC_LAST_RISE - OSC_FIRST_RISE) / (rises[OSC_LAST_RISE - 1] - rises[OSC_FIRST_RISE - 1]) / 1e6


def run_kv(setup, supply, band, vctrl):
    vdd, temp = supply
    step = 0.01
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        low = pool.submit(osc_frequency, setup, band, vctrl - step / 2, vdd, temp, 900.0)
        high = pool.submit(osc_frequency, setup, band, vctrl + step / 2, vdd, temp, 900.0)
        low, high = low.result(), high.result()
    for name, value in [("osc_low_mhz", low), ("osc_high_mhz", high), ("kv_mhz_per_v", (high - low) / step)]:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


def main(argv=None):
    global WORKERS, MAX_STEP, SKIPPED, COUNTED
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", nargs="?", default="hold", choices=["hold", "gains", "kv"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--every-end", action="store_true", help="both ends of each band at every hold")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--fine", action="store_true", help="half the time step, and later and longer counts")
    parser.add_argument("--band", type=int, help="kv: the band")
    parser.add_argument("--vctrl", type=float, help="kv: the lock point")
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args(argv)
    WORKERS = args.workers
    if args.fine:
        MAX_STEP, SKIPPED, COUNTED = MAX_STEP / 2, 2 * SKIPPED, 2 * COUNTED
    if args.corner:
        corner = corner_deck.corners()[args.corner]
        setup = Setup.standalone(args.corner, args.out or ROOT / "build" / f"bandhold-{args.bench}" / args.corner)
        supply = (corner["vdd"], corner["temp"])
        rscale, cscale = corner["params"]["rscale"], corner["params"]["cscale"]
    elif "SIGNOFF_DIR" in os.environ:
        setup = Setup.from_signoff()
        env = os.environ
        supply = (float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
        rscale, cscale = float(env["SIGNOFF_RSCALE"]), float(env["SIGNOFF_CSCALE"])
    else:
        parser.error("give --corner outside signoff")
    try:
        if args.bench == "gains":
            return run_gains(setup, supply, rscale, cscale)
        if args.bench == "kv":
            if args.band is None or args.vctrl is None:
                parser.error("kv needs --band and --vctrl")
            return run_kv(setup, supply, args.band, args.vctrl)
        return run_hold(setup, args.every_end)
    except (SimulationError, waveform.WaveformError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
