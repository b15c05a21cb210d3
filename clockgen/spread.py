"""Output period spread of the oscillator core with seeded threshold offsets.

    python3 -m clockgen.spread                under signoff, as a command bench
    python3 -m clockgen.spread --corner tt    outside signoff
"""
import argparse
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from clockgen import deck as corner_deck
from clockgen import sim, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["ring_stage", "coarse_tune", "dvvc", "avg", "phigen", "div678", "edge_det", "pulse_comb", "outbuf"]
LEVELS = ["ring", "mult", "equalizer", "clockgen"]
TOP = "clockgen_osc"

SEED_NAME = "spread-a"
SIGMA = 0.010

FREF = 125e6
DIVIDE = 8
TARGET = DIVIDE * FREF
UPDATE = DIVIDE / TARGET
OUTPUT_PERIOD = 1 / (5 * TARGET)
SPINE_LOAD = 200e-15
FB_LOAD = 0.3e-15
BAND_STEP = 1.21
FIRST_BAND = 3

# vmid as the bias block presents it, two 6 kOhm resistors with 2 pF
VMID_RESISTANCE = 3e3
VMID_CAPACITANCE = 2e-12

# steps and tolerances
COARSE_STEP = 4e-12
FINE_STEP = OUTPUT_PERIOD / 200
# With a 10 ps step, a looser chgtol or rshunt in the transient, the
# equalizer runs stopped with a time step too small at vmid. A run that
# still stops that way is repeated once at half its step.
OPTIONS = "klu chgtol=1e-19"
OP_SHUNT = 1e10

# run lengths
TUNE_STOP = 4.5e-9
TUNE_FROM = 1e-9
TUNE_TOLERANCE = 2e-3
KV_PER_HZ = 0.9
ENABLE_AT = 0.5e-9
RAIL_HOLD = 2e-9
RAIL_MARGIN = 0.1
UPDATES = 6
JUDGED_CYCLES = 8
WINDOW_LEAD = 0.3e-9


class SimulationError(RuntimeError):
    pass


class StepCollapse(SimulationError):
    pass


# mismatched netlist

def seed_number(name):
    """The integer seed of a readable seed name: the first 8 bytes of its SHA-256, big-endian."""
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "big")


def device_offset(seed, path, sigma=SIGMA):
    """Threshold offset of one device, drawn from the seed and the device's own instance path.

    Drawing by path rather than in netlist order keeps every other device's
    offset when a device is added or removed elsewhere.
    """
    key = int.from_bytes(hashlib.sha256(path.encode()).digest()[:8], "big")
    return float(sigma * np.random.default_rng([seed, key]).standard_normal())


def logical_lines(text):
    """Netlist lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_subckts(text):
    """{name: (ports, body lines)} of every .subckt in the text; top-level lines are refused."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} inside {current[0]}")
            current = (words[1].lower(), words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            name, ports, body = current
            if name in subckts:
                raise ValueError(f"subcircuit {name} is defined twice")
            subckts[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
        elif keyword not in (".include", ".param", ".end") and not keyword.startswith(".option"):
            raise ValueError(f"line outside a subcircuit: {line!r}")
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subckts


def copy_name(cell, path):
    return "__".join([cell] + path)


def mismatch_hierarchy(subckts, top, seed, sigma=SIGMA, keep=None):
    """A copy of every subcircuit instance below top, each device with its own delvtrand.

    A subcircuit used five times must carry five sets of offsets, so each
    instance path gets its own copy of the definition. With keep (a regular
    expression), only the devices whose path it matches keep their offset
    and the rest get zero. Returns the netlist text, whose top copy keeps
    the name top, and {device path: offset}.
    """
    offsets = {}
    blocks = []

    def emit(cell, path):
        if cell not in subckts:
            raise ValueError(f"subcircuit {cell} is not defined")
        ports, body = subckts[cell]
        name = top if not path else copy_name(cell, path)
        lines = [f".subckt {name} {' '.join(ports)}"]
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise ValueError(f"{cell}: {words[0]} already carries a delvtrand")
                device = ".".join(path + [words[0].lower()])
                offsets[device] = device_offset(seed, device, sigma)
                if keep is not None and not re.search(keep, device):
                    offsets[device] = 0.0
                lines.append(f"{line} delvtrand={offsets[device]:.6e}")
            elif kind == "x":
                child = words[-1].lower()
                if "=" in child:
                    raise ValueError(f"{cell}: instance {words[0]} passes parameters")
                child_path = path + [words[0].lower()]
                emit(child, child_path)
                lines.append(" ".join(words[:-1] + [copy_name(child, child_path)]))
            else:
                lines.append(line)
        lines.append(f".ends {name}")
        blocks.append("\n".join(lines))

    emit(top, [])
    return "\n".join(blocks) + "\n", offsets


# runs

class Corner:
    """Where the models, cells and corner values come from."""

    def __init__(self, name, vdd, rscale, cscale, workdir, header, cells_text):
        self.name = name
        self.vdd = float(vdd)
        self.rscale = float(rscale)
        self.cscale = float(cscale)
        self.workdir = pathlib.Path(workdir).resolve()
        self.header = header
        self.cells_text = cells_text

    @classmethod
    def from_signoff(cls):
        env = os.environ
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_RSCALE"],
                   env["SIGNOFF_CSCALE"], env["SIGNOFF_DIR"],
                   f".include {env['SIGNOFF_HEADER']}\n", netlist.read_text())

    @classmethod
    def standalone(cls, name, workdir):
        corner = corner_deck.corners()[name]
        params = corner["params"]
        cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in CELLS)
        return cls(name, corner["vdd"], params["rscale"], params["cscale"], workdir,
                   corner_deck.header(corner), cells)

    def mismatched(self, seed_name=SEED_NAME, keep=None):
        """Write the mismatched copy of the core into the work folder; return its path and offsets."""
        levels = "".join((ROOT / "spice" / f"{level}.sp").read_text() + "\n" for level in LEVELS)
        subckts = parse_subckts(self.cells_text + "\n" + levels)
        text, offsets = mismatch_hierarchy(subckts, TOP, seed_number(seed_name), keep=keep)
        self.workdir.mkdir(parents=True, exist_ok=True)
        path = self.workdir / "mismatched.sp"
        path.write_text(f"* {TOP} with a threshold offset on every device, seed {seed_name}; "
                        "written by clockgen.spread\n" + text)
        return path, offsets


class Runner:
    """ngspice runs in their own folders, at most workers at once, with their CPU time."""

    def __init__(self, corner, netlist, workers):
        self.corner = corner
        self.netlist = netlist
        self.slots = threading.Semaphore(workers)
        self.lock = threading.Lock()
        self.cpu = {}

    def deck(self, title, body):
        return f"* {title}\n{self.corner.header}.include {self.netlist}\n{body}.end\n"

    def run(self, name, text, retry=None):
        """Run one deck; retry is the same deck at a finer step, for a run whose step collapsed."""
        try:
            return self.run_once(name, text)
        except StepCollapse as failure:
            if retry is None:
                raise SimulationError(str(failure)) from None
            note(f"{failure}; {name} is run again at half its step")
            folder = self.corner.workdir / name
            (folder / "run.log").rename(folder / "collapsed.log")
            return self.run_once(name, retry)

    def run_once(self, name, text):
        folder = self.corner.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(corner_deck.spiceinit())
        (folder / "run.sp").write_text(text)
        for stale in folder.glob("*.txt"):
            stale.unlink()
        with self.slots, sim.slot(), open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0) + usage.ru_utime + usage.ru_stime
        text = (folder / "run.log").read_text()
        collapse = re.search(r"Timestep too small; time = (\S+),", text)
        if collapse:
            raise StepCollapse(f"{name}: time step too small at {float(collapse.group(1)) * 1e9:.3f} ns")
        if process.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {process.returncode}, see {folder}/run.log")
        for line in text.splitlines():
            if line.lstrip().lower().startswith("error") or "simulation(s) aborted" in line:
                raise SimulationError(f"{name}: {line.strip()} (see {folder}/run.log)")
        return folder


def read_state(path):
    """Node voltages of the last row of a 'wrdata ... all' file."""
    with open(path) as handle:
        names = handle.readline().split()
        last = None
        for line in handle:
            if line.strip():
                last = line
    if last is None:
        raise SimulationError(f"{path}: no rows were written")
    values = last.split()
    if len(values) != len(names):
        raise SimulationError(f"{path}: {len(names)} names against {len(values)} values")
    row = dict(zip([name.lower() for name in names], values))
    state = {}
    for node, text in row.items():
        if "#" in node or node == "time":
            continue
        value = float(text)
        if not math.isfinite(value):
            raise SimulationError(f"{path}: {node} is {text}")
        state[node[2:-1] if node.startswith("v(") else node] = value
    if not state:
        raise SimulationError(f"{path}: no node voltages")
    return state


def start_from(state):
    return "".join(f".ic v({node})={value:.9e}\n" for node, value in state.items())


def bench_body(corner, band, vctrl, enable, rail=None):
    """Sources and loads around the core; enable is 'off', 'on' (held) or 'rise' (at ENABLE_AT)."""
    vdd = corner.vdd
    if enable == "rise":
        eq_en = f"pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 20e-12:.6g} {vdd})"
    else:
        eq_en = f"{vdd if enable == 'on' else 0}"
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.6f}",
        f"vmid_source vmid_source 0 {vdd / 2}",
        f"rmid vmid_source vmid {VMID_RESISTANCE * corner.rscale:g}",
        f"cmid vmid 0 {VMID_CAPACITANCE * corner.cscale:g}",
        f"veq_en eq_en 0 {eq_en}",
        f"vpreset preset 0 {vdd}",
        "vnsel0 nsel0 0 0",
        f"vnsel1 nsel1 0 {vdd}",
    ]
    lines += [f"vth{k} th{k} 0 {vdd if k <= band else 0}" for k in range(1, 8)]
    lines += [
        f"xosc vctrl vmid preset eq_en nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 fb clkout vdd 0 {TOP}",
        f"cspine clkout 0 {SPINE_LOAD * corner.cscale:g}",
        f"cfb fb 0 {FB_LOAD * corner.cscale:g}",
        "cw_fb fb 0 {cwire}",
        "cw_vmid vmid 0 {cwire}",
        "cw_vctrl vctrl 0 {cwire}",
    ]
    if rail is not None:
        # Every level is tied to the rail and every sum_y to its sum_x for
        # RAIL_HOLD after the enable, so each integrator leaves at the rail
        # with its amplifier input where it carries its load current.
        hold_end = ENABLE_AT + RAIL_HOLD
        lines += [
            f"vforce force 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 20e-12:.6g} 1 "
            f"{hold_end:.6g} 1 {hold_end + 20e-12:.6g} 0)",
            f"vrail rail 0 {rail:.6f}",
            ".model force_switch sw vt=0.5 vh=0 ron=100 roff=1e12",
        ]
        for j in range(5):
            lines.append(f"slevel{j} xosc.xeq.level{j} rail force 0 force_switch")
            lines.append(f"ssum{j} xosc.xeq.xdvvc{j}.sum_y xosc.xeq.xdvvc{j}.sum_x force 0 force_switch")
    return "\n".join(lines) + "\n"


def kick(vdd):
    """One ring phase pair held apart, and every window latch closed."""
    held = {"xosc.ph0": vdd, "xosc.ph5": 0.0}
    held.update({f"xosc.xeq.window_b{j}": vdd for j in range(5)})
    return held


def transient(stop, max_step, vectors, state_nodes=()):
    """Control block: the vectors at every step into wave.txt, then the last value of each state node."""
    lines = [".control", f"option {OPTIONS}"]
    if not state_nodes:
        lines.append(f"save {' '.join(vectors)}")
    lines += [f"tran 1p {stop:.9g} 0 {max_step:.6g} uic",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata wave.txt {' '.join(vectors)}"]
    if state_nodes:
        lines += ["set numdgt=12", "let last = length(time) - 1", "print time[last]"]
        lines += [f"print v({node})[last]" for node in state_nodes]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def printed_state(folder, stop):
    """Node voltages that transient() printed at the end of the run."""
    found = dict(re.findall(r"^v\((\S+)\)\[last\] = (\S+)$", (folder / "run.log").read_text(), re.M))
    end = re.search(r"^time\[last\] = (\S+)$", (folder / "run.log").read_text(), re.M)
    if end is None or float(end.group(1)) < stop * (1 - 1e-6):
        reached = "nothing" if end is None else f"{float(end.group(1)) * 1e9:.3f} ns"
        raise SimulationError(f"{folder.name}: reached {reached} of {stop * 1e9:.3f} ns")
    state = {}
    for node, text in found.items():
        value = float(text)
        if not math.isfinite(value):
            raise SimulationError(f"{folder.name}: {node} ends at {text}")
        state[node] = value
    return state


def operating_point(runner, name, band, vctrl):
    """Node voltages with the ring held by one phase pair.

    The TSPC nodes and the equalizer's capacitors float at DC, so the
    operating point needs a leak on every node, which the transient then
    drops to a far smaller one.
    """
    held = kick(runner.corner.vdd)
    body = bench_body(runner.corner, band, vctrl, "off")
    body += ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in held.items()) + "\n"
    body += (".control\n"
             f"option {OPTIONS} rshunt={OP_SHUNT:g}\n"
             "tran 1p 10p\n"
             "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
             "wrdata state.txt all\n"
             ".endc\n")
    folder = runner.run(f"{name}_op", runner.deck(f"{name} operating point", body))
    state = read_state(folder / "state.txt")
    state.update(held)
    return state


# measurements

def read_wave(folder, stop):
    data = waveform.read_wrdata(folder / "wave.txt")
    end = min(float(t[-1]) for t, _ in data.values())
    if end < stop * (1 - 1e-6):
        raise SimulationError(f"{folder.name}: stopped at {end * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return data


def period_spread(out_edges, ring_edges, cycles=JUDGED_CYCLES):
    """Mean of each of the five output periods over whole ring cycles, and their peak-to-peak.

    The cycles start at the first output edge after the first ring edge, so
    period 0 begins on pulse 0. Every output period must lie within half of
    the mean, since a lost or doubled edge would shift the grouping.
    """
    out = np.asarray(out_edges, dtype=float)
    ring = np.asarray(ring_edges, dtype=float)
    if ring.size == 0:
        raise SimulationError("no ring edge in the window")
    first = int(np.searchsorted(out, ring[0]))
    edges = out[first:first + 5 * cycles + 1]
    if edges.size < 5 * cycles + 1:
        raise SimulationError(f"{edges.size} output edges in the window, {5 * cycles + 1} are needed")
    gaps = np.diff(edges)
    mean = gaps.mean()
    if np.any(np.abs(gaps - mean) > mean / 2):
        raise SimulationError(f"output periods from {gaps.min() * 1e12:.1f} to {gaps.max() * 1e12:.1f} ps, "
                              "an edge was lost or doubled")
    periods = gaps.reshape(cycles, 5).mean(axis=0)
    return periods, float(np.ptp(periods)), float(cycles / (edges[-1] - edges[0]))


# steps of the bench

TRACES = (["v(xosc.ph0)", "v(clkout)", "v(vmid)", "v(xosc.xeq.trim)"]
          + [f"v(xosc.veq{j})" for j in range(5)] + [f"v(xosc.xeq.level{j})" for j in range(5)])


def run_with_state(runner, name, title, body, stop, nodes):
    folder = runner.run(name, runner.deck(title, body + transient(stop, COARSE_STEP, TRACES, nodes)),
                        runner.deck(title, body + transient(stop, COARSE_STEP / 2, TRACES, nodes)))
    state = printed_state(folder, stop)
    missing = set(nodes) - set(state)
    if missing:
        raise SimulationError(f"{name}: no final value for {len(missing)} nodes, {sorted(missing)[0]} first")
    return state, read_wave(folder, stop)


def tune_point(runner, band, vctrl, name):
    """Ring frequency with the equalizer off, and the node voltages at the end of the run."""
    start = operating_point(runner, name, band, vctrl)
    body = bench_body(runner.corner, band, vctrl, "off") + start_from(start)
    state, trace = run_with_state(runner, name, f"tuning point, band {band}, vctrl {vctrl:.4f} V",
                                  body, TUNE_STOP, list(start))
    t, phase = trace["v(xosc.ph0)"]
    edges = waveform.crossings(t, phase, runner.corner.vdd / 2, "rise")
    edges = edges[edges > TUNE_FROM]
    if edges.size < 2:
        raise SimulationError(f"{name}: the ring made {edges.size} rising edges after "
                              f"{TUNE_FROM * 1e9:.1f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0]), state


def tune(runner):
    """Band and vctrl that put the mismatched ring within TUNE_TOLERANCE of TARGET.

    The band comes from the ratio to the target at vmid, in band steps, and
    vctrl from secant steps that start from the usual Kv. The last point's
    run leaves the ring oscillating there, and every case starts from it.
    """
    vdd = runner.corner.vdd
    low, high = 0.2, vdd - 0.2
    band = FIRST_BAND
    vctrl = vdd / 2
    bands = {}
    while band not in bands:
        bands[band] = tune_point(runner, band, vctrl, f"tune_b{band}_mid")
        step = round(math.log(bands[band][0] / TARGET) / math.log(BAND_STEP))
        following = min(7, max(0, band + step))
        if following == band:
            break
        band = following
    band = min(bands, key=lambda b: abs(math.log(bands[b][0] / TARGET)))
    frequency, state = bands[band]
    curve = {vctrl: frequency}
    for k in range(4):
        if abs(frequency / TARGET - 1) <= TUNE_TOLERANCE:
            return band, vctrl, curve, state
        near = sorted(curve, key=lambda v: abs(curve[v] - TARGET))[:2]
        if len(near) == 2 and curve[near[0]] != curve[near[1]]:
            (v0, v1), (f0, f1) = near, (curve[near[0]], curve[near[1]])
            vctrl = v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
        else:
            vctrl = vctrl + (TARGET - frequency) / (KV_PER_HZ * frequency)
        if not low <= vctrl <= high:
            raise SimulationError(f"band {band} needs vctrl {vctrl:.3f} V for {TARGET / 1e6:.0f} MHz, "
                                  f"outside {low:.3f} to {high:.3f} V")
        frequency, state = tune_point(runner, band, vctrl, f"tune_b{band}_{k}")
        curve[vctrl] = frequency
    if abs(frequency / TARGET - 1) <= TUNE_TOLERANCE:
        return band, vctrl, curve, state
    raise SimulationError(f"band {band} did not come within {TUNE_TOLERANCE:.1%} of "
                          f"{TARGET / 1e6:.0f} MHz: " + ", ".join(
                              f"{v:.4f} V {f / 1e6:.2f} MHz" for v, f in sorted(curve.items())))


def settle(runner, name, band, vctrl, state, updates, rail=None):
    """The equalizer enabled from state for the given number of updates; node voltages at the end."""
    stop = ENABLE_AT + updates * UPDATE
    body = bench_body(runner.corner, band, vctrl, "rise", rail) + start_from(state)
    return run_with_state(runner, name, f"{name}: {updates} equalizer updates", body, stop, list(state))


def window(runner, name, band, vctrl, state, enable, max_step):
    """Output periods over JUDGED_CYCLES ring cycles from state, at the given step."""
    # The rail cases can leave the ring some 5% slow, so the window has 10% to spare.
    stop = WINDOW_LEAD + 1.1 * (JUDGED_CYCLES + 1.5) / TARGET
    body = bench_body(runner.corner, band, vctrl, enable) + start_from(state)
    body += transient(stop, max_step, ["v(xosc.ph0)", "v(clkout)"])
    folder = runner.run(name, runner.deck(f"{name}: judged window, step {max_step * 1e12:g} ps", body))
    data = read_wave(folder, stop)
    half = runner.corner.vdd / 2
    t, ring = data["v(xosc.ph0)"]
    _, out = data["v(clkout)"]
    ring_edges = waveform.crossings(t, ring, half, "rise")
    out_edges = waveform.crossings(t, out, half, "rise")
    return period_spread(out_edges[out_edges > WINDOW_LEAD], ring_edges[ring_edges > WINDOW_LEAD])


def update_spreads(trace, vdd, updates):
    """Coarse-step spread over the whole ring cycles of each update, from the settling run."""
    t, ring = trace["v(xosc.ph0)"]
    _, out = trace["v(clkout)"]
    ring_edges = waveform.crossings(t, ring, vdd / 2, "rise")
    out_edges = waveform.crossings(t, out, vdd / 2, "rise")
    spreads = []
    for u in range(updates):
        start = ENABLE_AT + u * UPDATE
        inside = ring_edges[(ring_edges >= start) & (ring_edges < start + UPDATE)]
        following = out_edges.size - np.searchsorted(out_edges, inside[0]) if inside.size else 0
        # The run can end before the output edges of the last ring cycle
        cycles = min(inside.size - 1, (following - 1) // 5)
        if cycles < 1:
            raise SimulationError(f"no whole ring cycle in update {u}")
        spreads.append(period_spread(out_edges, inside, cycles)[1])
    return spreads


def mean_over(trace, name, start, stop):
    t, v = trace[name]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"{name} has no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def equalized(runner, name, band, vctrl, state, updates, rail, check_step):
    """One equalizer case: settle from state, then the judged window at the fine step."""
    vdd = runner.corner.vdd
    settled, trace = settle(runner, f"{name}_settle", band, vctrl, state, updates, rail)
    by_update = {"veq": [], "level": []}
    for u in range(-1, updates):
        span = (ENABLE_AT + u * UPDATE, ENABLE_AT + (u + 1) * UPDATE) if u >= 0 else (0, ENABLE_AT)
        vmid = mean_over(trace, "v(vmid)", *span)
        by_update["veq"].append([1e3 * (mean_over(trace, f"v(xosc.veq{j})", *span) - vmid)
                                 for j in range(5)])
        by_update["level"].append([1e3 * (mean_over(trace, f"v(xosc.xeq.level{j})", *span) - vmid)
                                   for j in range(5)])
    result = {
        "updates": update_spreads(trace, vdd, updates),
        "veq_by_update": by_update["veq"],
        "level_by_update": by_update["level"],
        "veq_mv": float(np.mean(by_update["veq"][-1])),
        "level_mv": float(np.mean(by_update["level"][-1])),
        "fine": window(runner, f"{name}_fine", band, vctrl, settled, "on", FINE_STEP),
    }
    if check_step:
        result["coarse"] = window(runner, f"{name}_coarse", band, vctrl, settled, "on", COARSE_STEP)
    return result


def unequalized(runner, band, vctrl, state, check_step):
    result = {"fine": window(runner, "off_fine", band, vctrl, state, "off", FINE_STEP)}
    if check_step:
        result["coarse"] = window(runner, "off_coarse", band, vctrl, state, "off", COARSE_STEP)
    return result


def note(text):
    print(f"# {text}".replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def picoseconds(values):
    return " ".join(f"{1e12 * v:.2f}" for v in values)


CASES = ("off", "on", "low", "high")


def run_bench(corner, workers, updates, check_step, cases=CASES):
    began = time.time()
    netlist, offsets = corner.mismatched()
    note(f"mismatched copy of the netlist: {netlist}, {len(offsets)} devices, each with its own "
         f"delvtrand (sigma {SIGMA * 1e3:.0f} mV) drawn from seed {SEED_NAME} "
         f"({seed_number(SEED_NAME)}, the first 8 bytes of its SHA-256) and the device's "
         "instance path")
    runner = Runner(corner, netlist, workers)
    vdd = corner.vdd
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        band, vctrl, curve, state = tune(runner)
        note(f"tuning (equalizer off, step {COARSE_STEP * 1e12:g} ps): band {band}, vctrl {vctrl:.4f} V; "
             + ", ".join(f"{v:.4f} V {f / 1e6:.2f} MHz" for v, f in sorted(curve.items())))
        rails = {"on": None, "low": RAIL_MARGIN, "high": vdd - RAIL_MARGIN}
        futures = {}
        for case, rail in rails.items():
            if case in cases:
                name = case if rail is None else f"rail_{case}"
                futures[case] = pool.submit(equalized, runner, name, band, vctrl, state, updates, rail,
                                            check_step and rail is None)
        if "off" in cases:
            futures["off"] = pool.submit(unequalized, runner, band, vctrl, state, check_step)
        results = {case: future.result() for case, future in futures.items()}

    note(f"judged windows: {JUDGED_CYCLES} ring cycles at a {FINE_STEP * 1e12:g} ps step, each started "
         f"from the final node voltages of its run; the equalizer cases after {updates} updates "
         f"of {UPDATE * 1e9:g} ns at a {COARSE_STEP * 1e12:g} ps step")
    for case in cases:
        result = results[case]
        note(f"run {case}: periods " + picoseconds(result["fine"][0]) + " ps")
        if case == "off":
            continue
        note(f"run {case}: coarse spread by update " + picoseconds(result["updates"]) + " ps")
        for quantity in ("veq", "level"):
            note(f"run {case}: {quantity} from vmid by update (mV) " + "; ".join(
                " ".join(f"{v:+.0f}" for v in row) for row in result[f"{quantity}_by_update"]))
    if "on" in cases:
        figure("spread_ps", 1e12 * results["on"]["fine"][1])
    if "off" in cases:
        figure("spread_off_ps", 1e12 * results["off"]["fine"][1])
    for side in ("low", "high"):
        if side in cases:
            figure(f"rail_{side}_spread_ps", 1e12 * results[side]["fine"][1])
    if "low" in cases and "high" in cases:
        figure("rail_spread_ps", 1e12 * max(results["low"]["fine"][1], results["high"]["fine"][1]))
    if "off" in cases:
        figure("ring_mhz_off", results["off"]["fine"][2] / 1e6)
    for case in ("on", "low", "high"):
        if case in cases:
            prefix = "" if case == "on" else f"rail_{case}_"
            figure(f"{prefix}ring_mhz_on", results[case]["fine"][2] / 1e6)
            figure(f"{prefix}veq_mean_mv", results[case]["veq_mv"])
            figure(f"{prefix}level_mean_mv", results[case]["level_mv"])
    if check_step:
        for case in ("on", "off"):
            if case in cases:
                suffix = "" if case == "on" else "_off"
                figure(f"spread{suffix}_coarse_ps", 1e12 * results[case]["coarse"][1])
    cpu = sum(runner.cpu.values())
    (corner.workdir / "cpu.json").write_text(json.dumps(runner.cpu, indent=1))
    note(f"CPU {cpu:.0f} s in {len(runner.cpu)} ngspice runs, wall {time.time() - began:.0f} s, "
         f"at most {workers} at once; longest run " + max(runner.cpu, key=runner.cpu.get)
         + f" {max(runner.cpu.values()):.0f} s")
    return 0


def dvvc_offsets(corner, keep=None):
    """The DVVC block bench on the five mismatched DVVC copies of the core.

    The copies carry the same offsets as in the core, so the bench reads
    each DVVC's own offset, with the pulses from ideal sources.
    """
    netlist, _ = corner.mismatched(keep=keep)
    lines = (ROOT / "benches" / "dvvc.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include") and "dvvc.sp" in line:
            continue
        match = re.match(r"^(Xdvvc(\d) .*) dvvc$", line)
        if match:
            line = f"{match.group(1)} {copy_name('dvvc', ['xeq', 'xdvvc' + match.group(2)])}"
        if line.strip().lower() == ".endc":
            for j in range(5):
                body.append(f"let dvvc{j}_offset = offsets[{j}]")
                body.append(f'echo "dvvc{j}_offset_ps = $&dvvc{j}_offset"')
        body.append(line)
    copies = sum(1 for line in body if re.search(r" dvvc__xeq__xdvvc\d$", line))
    if copies != 5:
        raise SimulationError(f"the DVVC bench has {copies} DVVC instances, not 5")
    runner = Runner(corner, netlist, 1)
    text = f"{lines[0]}\n{corner.header}.include {netlist}\n" + "\n".join(body) + "\n"
    folder = runner.run("dvvc", text)
    log = (folder / "run.log").read_text()
    kept = "" if keep is None else f", offsets kept only on devices matching {keep!r}"
    note(f"DVVC block bench (benches/dvvc.sp) on the five mismatched DVVC copies of {netlist}{kept}")
    figures = re.findall(r"^(dvvc\w*) = (\S+)$", log, re.M)
    if len(figures) < 11:
        raise SimulationError(f"the DVVC bench printed {len(figures)} figures, 11 were due")
    for name, value in figures:
        figure(name, float(value))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--updates", type=int, default=UPDATES)
    parser.add_argument("--check-step", action="store_true",
                        help="also read the off and on windows at the coarse step")
    parser.add_argument("--dvvc-offsets", action="store_true",
                        help="run the DVVC block bench on the mismatched DVVCs instead")
    parser.add_argument("--keep", help="with --dvvc-offsets, keep the offsets only on devices whose "
                        "instance path matches this regular expression")
    parser.add_argument("--cases", default=",".join(CASES),
                        help="comma-separated subset of " + ", ".join(CASES))
    args = parser.parse_args(argv)
    sim.BULK = True
    if args.corner:
        corner = Corner.standalone(args.corner, args.out or ROOT / "build" / "spread" / args.corner)
    elif "SIGNOFF_DIR" in os.environ:
        corner = Corner.from_signoff()
    else:
        parser.error("give --corner outside signoff")
    try:
        if args.dvvc_offsets:
            return dvvc_offsets(corner, args.keep)
        cases = [case for case in CASES if case in args.cases.split(",")]
        if not cases or set(args.cases.split(",")) - set(CASES):
            parser.error(f"--cases takes a subset of {', '.join(CASES)}")
        return run_bench(corner, args.workers, args.updates, args.check_step, cases)
    except (SimulationError, waveform.WaveformError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
