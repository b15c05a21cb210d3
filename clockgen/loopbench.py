"""Closed-loop benches of clockgen at one corner.

    python3 -m clockgen.loopbench loop              under signoff, as a command bench
    python3 -m clockgen.loopbench loop --corner ss --divide 7
                                                    outside signoff, at one corner and divide ratio
    python3 -m clockgen.loopbench full --corner tt  the whole transistor loop over 64 cycles
    python3 -m clockgen.loopbench chgtol --corner tt  the transistor runs at two charge tolerances
    python3 -m clockgen.loopbench settle-step --corner tt  the settling run at several largest steps
    python3 -m clockgen.loopbench prerun-step --corner tt  the pre-run at its own step and at the fine one
    python3 -m clockgen.loopbench open --corner tt  the pre-run's open loop, update by update
"""
import argparse
import json
import os
import pathlib
import re
import sys
import time

import numpy as np

from clockgen import bandhold, measure, model, modelbench, ringbench, sim, waveform
from clockgen.sim import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["pfd", "phase_window", "cp", "cp_amp", "bias", "lpf", "ring_stage", "coarse_tune", "dvvc", "avg",
         "phigen", "div678", "edge_det", "pulse_comb", "outbuf"]
LEVELS = ["ring", "mult", "equalizer", "clockgen"]

FREF = 125e6
TREF = 1.0 / FREF
DIVIDE = 8
NSEL = {6: (0, 0), 7: (1, 0), 8: (0, 1)}
PHASE_STEP = 100e-12
SPINE_LOAD = 200e-15

# tuning runs
TUNE_STEP = 2e-12
TUNE_MARGIN = 1.15
GAIN_STEP = 20e-3
WINDOW_MARGIN = 0.2

# slow path
SLOW_SPAN = 0.04
SLOW_STEP = 0.002
SLOW_NUDGE = 0.01
COARSE_SWING = (0.17, 0.012)
COARSE_CAPACITANCE = 16e-12

# behavioural settling run
SETTLE_CYCLES = 32
STEP_CYCLES = 64
JUDGED_CYCLES = 16
SETTLE_MAX_STEP = 8e-12
QUIET = 0.75

# pre-run
PRE_ENABLE_AT = 10e-12
PRE_UPDATES = 12
PRE_SAVED = 2.5 * TREF
PRE_MAX_STEP = 4e-12
PRE_CHGTOL = 1e-17
SETTLED_MOVE = 0.2e-3

# transistor runs
ENABLE_AT = 1e-9
LEAD = 2.5e-9
LEAD_TOLERANCE = 0.1e-9
SHORT_CYCLES = 10
MAX_STEP = 4e-12
MIN_ERROR_SPREAD = 2e-12
OP_SHUNTS = (1e10, 1e9)
TRAN_SHUNT = 1e12
CHGTOL = 1e-19

# phase window
SAMPLE_LEAD = 0.1e-9
WINDOW_SURE = 0.5e-9

# The pre-run's level above the oscillator core. With cp_en low the pump, its
# amplifier and the phase window hold still, so they are left out and the
# short run's operating point sets them. The PFD stays as the load on fb and
# the bias block drives vmid, as in clockgen.
OPEN_LEVEL = """\
.subckt open_front ref fb vctrl vmid preset cp_en vdd vss
xpfd ref fb cp_en up upb dn dnb vdd vss pfd
xbias ibcp ibamp vmid vdd vss bias
xlpf vctrl vmid preset vdd vss lpf
.ends open_front
.subckt clockgen_open ref fb clkout nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 preset cp_en eq_en vdd vss
xfront ref fb vctrl vmid preset cp_en vdd vss open_front
xosc vctrl vmid preset eq_en nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 fb clkout vdd vss clockgen_osc
Cw_vctrl vctrl vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_fb fb vss {cwire}
.ends clockgen_open
"""

# the control logic's input on phase_ok, a 1-fin inverter like its first flop
LOGIC_LOAD = ("Nmp_logic logic_in phase_ok vdd vdd pmos_lvt nfin=1\n"
              "Nmn_logic logic_in phase_ok 0 0 nmos_lvt nfin=1\n"
              "Cw_logic_in logic_in 0 {cwire}\n")


def ngspice(corner, name, text, expect_stop=None):
    """Run one deck in its own folder; with expect_stop, return its waves checked to that time."""
    job = sim.run(sim.Run(name, text, corner.workdir / name, expect_stop))
    if expect_stop is None:
        return job.folder, job.cpu_s
    return job.data, job.cpu_s


def snapshot(path):
    """Node voltages of the first row of a 'wrdata ... all' file."""
    return sim.node_voltages(path, 0)


def signal(data, name):
    if name not in data:
        raise SimulationError(f"{name} was not written")
    return data[name]


def control(stop, max_step, vectors, chgtol=CHGTOL, start=0.0, state=None):
    """Transient from the .ic node voltages, and its waves from start on.

    The run starts from an operating point with every .ic node held, not
    with uic. The device models' internal nodes have no name that .ic can
    set, and uic starts them at 0 V, which moved vctrl by about 1 mV in the
    first 50 ps of a restarted whole deck. With state, control lines that
    print node voltages for a later run to start from, every node is kept.
    """
    names = " ".join(vectors)
    return (".control\n"
            f"option rshunt={TRAN_SHUNT:g} chgtol={chgtol:g}\n"
            + ("" if state is not None else f"save {names}\n") +
            f"tran 1p {stop:.12g} {start:.12g} {max_step:.6g}\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata wave.txt {names}\n"
            + ("" if state is None else state) +
            ".endc\n")


def initial_state(corner, name, body, clamps):
    """Node voltages of the operating point with the given nodes held.

    The dynamic TSPC nodes and the equalizer's capacitors float at DC, so the
    operating point needs a leak on every node. That leak would discharge
    those nodes in the transient, so the transient starts from these values
    held and a far smaller leak. The ring is held by one phase pair,
    which also breaks its metastable operating point.
    """
    failures = []
    for shunt in OP_SHUNTS:
        text = corner.deck(f"{name} operating point", body + start_from(clamps, {}) +
                           ".control\n"
                           f"option rshunt={shunt:g}\n"
                           "tran 1p 10p\n"
                           "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                           "wrdata wave.txt all\n"
                           ".endc\n")
        try:
            folder, _ = ngspice(corner, f"{name}_op", text)
            return snapshot(folder / "wave.txt")
        except SimulationError as failure:
            failures.append(f"rshunt {shunt:g}: {failure}")
    raise SimulationError(f"{name}: no operating point; " + "; ".join(failures))


def start_from(state, overrides):
    merged = dict(state)
    merged.update(overrides)
    return "".join(f".ic v({node})={value:.6e}\n" for node, value in merged.items())


def thermometer(band, vdd):
    return "".join(f"vth{k} th{k} 0 {vdd if k <= band else 0}\n" for k in range(1, 8))


def nsel_sources(vdd, divide=DIVIDE):
    if divide not in NSEL:
        raise ValueError(f"the divider takes N = 6, 7 or 8, not {divide}")
    low, high = NSEL[divide]
    return f"vnsel0 nsel0 0 {low * vdd}\nvnsel1 nsel1 0 {high * vdd}\n"


def icp_sources(vdd, band):
    code = model.PUMP_CODES[band]
    return "".join(f"vicp{bit} icp{bit} 0 {vdd if code >> bit & 1 else 0}\n" for bit in range(4))


def pulse_train(edges, vdd, rise=20e-12, high=None):
    """PWL of a clock whose rising edges start at the given times (50% duty)."""
    high = TREF / 2 if high is None else high
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + rise, vdd), (edge + high, vdd), (edge + high + rise, 0.0)]
    return " ".join(f"{t:.15g} {v:.6g}" for t, v in points)


# tuning

def uncounted_neighbours(counted, target, bands=8):
    """Bands next to the nearest counted one that are not counted yet, so the nearest of all is found."""
    nearest = min(counted, key=lambda b: abs(counted[b] - target))
    return [b for b in (nearest - 1, nearest + 1) if 0 <= b < bands and b not in counted]


def band_counts(corner, target):
    """The bands around the target at vmid on the ring's working-copy loads, the chosen band's two gains, and a ring state.

    The kick's period and the nominal band step guess the band nearest the
    target. That band and its neighbours are counted, together with the
    guessed band's fine gain Kf (vctrl GAIN_STEP above vmid) and coarse gain
    Kc (vcoarse GAIN_STEP above vmid). Further bands are counted only while
    the nearest count lies at the edge of those counted, and the gains are
    run again only when the chosen band is not the guessed one. Returns the
    phases of a ring in oscillation, {band: frequency at vmid}, the chosen
    band, (Kf, Kc) and the CPU time.
    """
    ring_corner = sim.Corner(corner.name, corner.vdd, corner.cscale, corner.workdir / "ring",
                             corner.header, corner.netlist, ringbench.LEVELS)
    state, kick_period, kick_job = ringbench.kick(ring_corner)
    phases = {f"ph{k}": state[f"ph{k}"] for k in range(10)}
    mid = corner.vdd / 2
    cpu = kick_job.cpu_s

    def count(bands, gain_band=None):
        calls = [lambda band=band: ringbench.tuning_point(ring_corner, state, kick_period, band, "mid")
                 for band in bands]
        if gain_band is not None:
            calls += [lambda: ringbench.tuning_point(ring_corner, state, kick_period, gain_band, mid + GAIN_STEP,
                                                     mid, f"b{gain_band}_fine"),
                      lambda: ringbench.tuning_point(ring_corner, state, kick_period, gain_band, mid,
                                                     mid + GAIN_STEP, f"b{gain_band}_coarse")]
        return sim.together(calls)

    guesses = {band: 1 / ringbench.period_guess(kick_period, band, "mid") for band in range(8)}
    guess = min(guesses, key=lambda b: abs(guesses[b] - target))
    first = [b for b in (guess - 1, guess, guess + 1) if 0 <= b < 8]
    results = count(first, guess)
    cpu += sum(result["cpu_s"] for result in results)
    at_mid = {band: result["frequency"] for band, result in zip(first, results)}
    fine, coarse = results[len(first):]
    while more := uncounted_neighbours(at_mid, target):
        results = count(more)
        cpu += sum(result["cpu_s"] for result in results)
        at_mid.update({band: result["frequency"] for band, result in zip(more, results)})
    band = min(at_mid, key=lambda b: abs(at_mid[b] - target))
    if band != guess:
        fine, coarse = count([], band)
        cpu += fine["cpu_s"] + coarse["cpu_s"]
    gains = ((fine["frequency"] - at_mid[band]) / GAIN_STEP, (coarse["frequency"] - at_mid[band]) / GAIN_STEP)
    if not min(gains) > 0:
        raise SimulationError(f"band {band}: the ring's gains from vctrl and vcoarse are {gains[0] / 1e6:.1f} "
                              f"and {gains[1] / 1e6:.1f} MHz/V, not both positive")
    return phases, at_mid, band, gains, cpu


def slow_path(corner, band, level):
    """Rest offset, transconductance and output conductance of the slow path with vcoarse held at level.

    Two DC sweeps of vctrl about vmid, with vcoarse on a source at level and
    10 mV above it, read the current that coarse_tune sources into vcoarse.
    The ring is stopped at the band, so the coarse gates' leakage is part of
    that current, as in the band-hold bench's gains runs.
    """
    vdd = corner.vdd
    mid = vdd / 2
    name = f"slow_path_b{band}"
    sweep = f"dc vctrl {mid - SLOW_SPAN:.6f} {mid + SLOW_SPAN:.6f} {SLOW_STEP}\nprint i(vlevel)\n"
    body = (bandhold.ring_body(vdd, band, mid) + "vpreset preset 0 0\n"
            f"vlevel vcoarse 0 {level:.6f}\n"
            "xcoarse vctrl vmid preset vcoarse vdd 0 coarse_tune\n" + bandhold.stopped_ring(vdd)
            + ".control\n" + sweep + f"alter vlevel dc={level + SLOW_NUDGE:.6f}\n" + sweep + ".endc\n")
    folder, cpu = ngspice(corner, name, corner.deck("slow path about vmid", body))
    vctrl, current, nudged = two_sweeps((folder / "run.log").read_text(errors="replace"), name)
    figures = bandhold.transconductor_figures(vctrl, current, nudged, SLOW_NUDGE, mid)
    figures.update({"level": level, "cpu_s": cpu})
    return figures


def two_sweeps(log, name):
    """The swept voltage and both printed currents of two DC sweeps over the same points."""
    sweeps = [re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", block, re.M) for block in log.split("Index")[1:]]
    if len(sweeps) != 2 or not all(sweeps) or len(sweeps[0]) != len(sweeps[1]):
        raise SimulationError(f"{name}: the two sweeps of i(vlevel) were not printed whole")
    swept = [np.array([float(v) for v, _ in sweep]) for sweep in sweeps]
    if not np.array_equal(swept[0], swept[1]):
        raise SimulationError(f"{name}: the two sweeps ran over different points")
    return swept[0], np.array([float(i) for _, i in sweeps[0]]), np.array([float(i) for _, i in sweeps[1]])


def lock_point(corner, frequency, fine, coarse, target, slow):
    """Where vctrl and vcoarse rest once the slow path has settled at the target.

    frequency is the band's count at vmid with vcoarse at vmid. In lock the
    transconductor's current is zero, so vctrl sits at vmid + rest, moved
    by (vcoarse - level) / (gm / gout) as vcoarse leaves the level where
    rest was measured, and vcoarse goes wherever the ring then reaches the
    target through both gains.
    """
    mid = corner.vdd / 2
    dc_gain = slow["gm"] / slow["g_out"]
    away = slow["level"] - mid
    coarse_offset = (target - frequency - fine * slow["rest"] + fine * away / dc_gain) / (coarse + fine / dc_gain)
    vctrl = mid + slow["rest"] + (coarse_offset - away) / dc_gain
    vcoarse = mid + coarse_offset
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    if not low < vctrl < high:
        raise SimulationError(f"the band's lock for {target / 1e6:.1f} MHz puts vctrl at {vctrl:.4f} V, outside "
                              f"the window {low:.3f} to {high:.3f} V")
    bottom, top = COARSE_SWING[0], corner.vdd - COARSE_SWING[1]
    if not bottom < vcoarse < top:
        raise SimulationError(f"the band's lock for {target / 1e6:.1f} MHz needs vcoarse at {vcoarse:.4f} V, "
                              f"outside the slow path's swing {bottom:.3f} to {top:.3f} V")
    return {"vctrl": vctrl, "vcoarse": vcoarse, "fine": fine, "coarse": coarse, "dc_gain": dc_gain,
            "rest": slow["rest"], "gm": slow["gm"]}


def find_lock(corner, target):
    """Band counts and gains, then the slow path at the level that the gains predict, and the lock point."""
    phases, at_mid, band, (fine, coarse), cpu = band_counts(corner, target)
    level = corner.vdd / 2 + (target - at_mid[band]) / coarse
    slow = slow_path(corner, band, level)
    lock = lock_point(corner, at_mid[band], fine, coarse, target, slow)
    return phases, at_mid, band, lock, cpu + slow["cpu_s"]


def fine_line(corner, vlock, fine, target):
    """The fast path's tuning line through the lock, at the window's ends, for the behavioural ring.

    The loop's bandwidth lies three decades above the slow path's unity
    gain, so about the lock the ring tunes by Kf alone and vcoarse stays at
    its lock level. The settling runs leave the slow path out, and
    settle_after() prints how far it would have moved.
    """
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    return {low: target + fine * (low - vlock), high: target + fine * (high - vlock)}


def held_nodes(vdd, osc, phases, filter_state=None):
    """Nodes held through the operating point and set again at the start of the transient.

    osc is the oscillator core's instance path. The ring starts from the
    phases of a ring already in oscillation, which also breaks its
    metastable operating point. The DVVCs' window latches start closed, as
    they must for the equalizer's first update. In the tuning points preset
    is high and the slow path holds vcoarse at vmid itself. filter_state,
    where given, holds vctrl, the filter's n1 and vcoarse at the lock
    point. With preset low the slow path integrates, and at DC it would
    drive vcoarse to a rail, so vcoarse is held through the operating
    point as well.
    """
    held = {f"{osc}{node}": value for node, value in phases.items()}
    held.update({f"{osc}xeq.window_b{n}": vdd for n in range(5)})
    if filter_state is not None:
        front = osc.rsplit("xosc.", 1)[0]
        held[f"{front}vctrl"] = filter_state["vctrl"]
        held[f"{front}xfront.xlpf.n1"] = filter_state["n1"]
        held[f"{osc}vcoarse"] = filter_state["vcoarse"]
    return held


def window_latches(front, vdd):
    """The phase window's flag and output flip-flop start cleared, with phase_ok high."""
    return {f"{front}xwindow.late": 0.0, f"{front}xwindow.master": vdd, f"{front}xwindow.slave": 0.0}


def tune_point(corner, phases, band, vctrl, tag, count, period, divide=DIVIDE):
    """Ring frequency of the oscillator core over count cycles from the second rising edge; period sizes the run."""
    vdd = corner.vdd
    name = f"tune_b{band}_{tag}"
    body = (f"vdd vdd 0 {vdd}\n"
            f"vc vctrl 0 {vctrl:.6f}\n"
            f"vmid vmidsrc 0 {vdd / 2}\nrmid vmidsrc vmid 5k\n"
            f"veq eq_en 0 0\nvpreset preset 0 {vdd}\n"
            + thermometer(band, vdd) + nsel_sources(vdd, divide) +
            "xosc vctrl vmid preset eq_en nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 fb clkout vdd 0 clockgen_osc\n"
            f"cspine clkout 0 {SPINE_LOAD}\n")
    held = held_nodes(vdd, "xosc.", phases)
    state = initial_state(corner, name, body, held)
    cpu = 0.0
    for attempt in range(2):
        stop = (count + 2) * period * TUNE_MARGIN * 2 ** attempt
        deck = body + start_from(state, held) + control(stop, TUNE_STEP, ["v(xosc.ph0)"])
        data, spent = ngspice(corner, name, corner.deck("tuning point", deck), stop)
        cpu += spent
        t, v = signal(data, "v(xosc.ph0)")
        edges = waveform.crossings(t, v, vdd / 2, "rise")
        if len(edges) > count + 1:
            return count / (edges[count + 1] - edges[1]), cpu
    raise SimulationError(f"the ring made {max(len(edges) - 1, 0)} cycles of the {count + 1} due "
                          f"at band {band}, vctrl {vctrl:.3f} V")


def invert(curve, target):
    """vctrl where the piecewise-linear tuning curve meets the target."""
    volts = sorted(curve)
    freqs = [curve[v] for v in volts]
    for (v0, f0), (v1, f1) in zip(zip(volts, freqs), zip(volts[1:], freqs[1:])):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise SimulationError(f"the tuning curve does not reach {target / 1e6:.3f} MHz")


# behavioural settling run

def behavioural_osc(curve, divide=DIVIDE):
    """Ring and divider as one phase integrator, in divided cycles."""
    pairs = ", ".join(f"{v:.6f}, {f / divide:.9e}" for v, f in sorted(curve.items()))
    return (".subckt osc_behav vctrl fb vdd vss\n"
            f"bfreq vss phase i=pwl(v(vctrl), {pairs})\n"
            "cphase phase vss 1\n"
            "rphase phase vss 1e15\n"
            "bfb fbi vss v=v(vdd)*0.5*(1+tanh(40*sin(6.283185307179586*v(phase))))\n"
            "rfb fbi fb 200\n"
            "cfb fb vss 0.5f\n"
            ".ends osc_behav\n")


def front_body(vdd, band, cp_en_at=None):
    """Supplies, pump controls and the reference's source resistor.

    cp_en rises at cp_en_at, is high throughout when cp_en_at is 0, and
    stays low when it is None.
    """
    if cp_en_at is None:
        cp_en = "vcpen cp_en 0 0\n"
    elif cp_en_at == 0:
        cp_en = f"vcpen cp_en 0 {vdd}\n"
    else:
        cp_en = f"vcpen cp_en 0 pwl(0 0 {cp_en_at:.6g} 0 {cp_en_at + 50e-12:.6g} {vdd})\n"
    return (f"vdd vdd 0 {vdd}\n"
            "vpreset preset 0 0\n" + cp_en + icp_sources(vdd, band) +
            "rref refsrc ref 1k\n")


def settle_front():
    """clockgen_front with the phase window's input gates in place of the whole window.

    phase_ok acts on nothing in these runs, and the window's clear pulse
    and delay line after every falling edge of ref took half again the CPU
    time of the front end alone (run locked at tt). The copy is made from
    spice/clockgen.sp each time, so it follows the front end.
    """
    text = (ROOT / "spice" / "clockgen.sp").read_text()
    try:
        begin = text.index(".subckt clockgen_front ")
        end = text.index(".ends clockgen_front", begin)
    except ValueError:
        raise SimulationError("spice/clockgen.sp defines no clockgen_front") from None
    front = text[begin:end] + ".ends settle_front\n"
    for old, new in ((".subckt clockgen_front ref fb phase_ok vctrl", ".subckt settle_front ref fb vctrl"),
                     ("xwindow ref up upb dn dnb phase_ok vdd vss phase_window\n",
                      "xwindow ref up upb dn dnb vdd vss phase_window_inputs\n")):
        if old not in front:
            raise SimulationError(f"clockgen_front no longer holds '{old.strip()}', which the settling run replaces")
        front = front.replace(old, new)
    return front


def settle_body(corner, band, curve, edges, divide, cp_en_at):
    vdd = corner.vdd
    return (front_body(vdd, band, cp_en_at) +
            f"vref refsrc 0 pwl({pulse_train(edges, vdd)})\n"
            "xfront ref fb vctrl vmid preset cp_en icp0 icp1 icp2 icp3 vdd 0 settle_front\n"
            "xosc vctrl fb vdd 0 osc_behav\n"
            + settle_front() + behavioural_osc(curve, divide))


def settle_locked(corner, band, curve, target, divide=DIVIDE, chgtol=CHGTOL, name="locked",
                  max_step=SETTLE_MAX_STEP):
    """Behavioural settling run up to its step: the locked state, the static offset and the reference delay.

    The run ends in the quiet quarter of the last reference cycle before the
    step, where both clocks are low and the pump is idle, and prints every
    node there for settle_after() to go on from. The reference delay is the
    time from the start of each source edge to ref crossing vdd/2 at the
    PFD, whose loads are those of the transistor runs.
    """
    vdd = corner.vdd
    vlock = invert(curve, target)
    first = 2e-9
    edges = [first + k * TREF for k in range(SETTLE_CYCLES)]
    stop = edges[-1] + QUIET * TREF
    # the first fb edge meets the first reference edge at the PFD
    phase0 = -(first + 30e-12) * target / divide
    body = settle_body(corner, band, curve, edges, divide, ENABLE_AT)
    held = {"vctrl": vlock, "xfront.xlpf.n1": vlock, "xosc.phase": phase0}
    start = initial_state(corner, name, body, held)
    nodes = sorted(start)
    body += start_from(start, held) + control(stop, max_step, ["v(ref)", "v(fb)", "v(vctrl)", "v(xfront.xlpf.n1)"],
                                              chgtol, state=sim.state_lines(nodes))
    data, cpu = ngspice(corner, name, corner.deck("behavioural settling run up to its step", body), stop)
    end = sim.printed_state(corner.workdir / name, stop, nodes)

    t, ref = signal(data, "v(ref)")
    _, fb = signal(data, "v(fb)")
    ref_rises = waveform.crossings(t, ref, vdd / 2, "rise")
    if len(ref_rises) != len(edges):
        raise SimulationError(f"{name}: ref crossed vdd/2 {len(ref_rises)} times for {len(edges)} edges")
    errors = measure.pfd_phase_error(ref_rises, waveform.crossings(t, fb, vdd / 2, "rise"))
    at = edges[-1] + TREF / 2
    state = {"vctrl": float(np.interp(at, t, signal(data, "v(vctrl)")[1])),
             "n1": float(np.interp(at, t, signal(data, "v(xfront.xlpf.n1)")[1]))}
    return {"vlock_fit": vlock, "errors_before": errors, "state": state, "end": end, "first": first,
            "stop": stop, "cpu_s": cpu, "ref_delay": float(np.median(ref_rises - np.array(edges))),
            "static_offset_ps": float(np.mean(errors[-JUDGED_CYCLES:])) * 1e12}


def settle_after(corner, band, curve, target, locked, divide=DIVIDE, chgtol=CHGTOL, name="settle",
                 max_step=SETTLE_MAX_STEP, step_cycles=STEP_CYCLES):
    """The settling run from where settle_locked() ended: the step and the lock error after it."""
    vdd = corner.vdd
    origin = locked["stop"]
    edges = [locked["first"] + k * TREF - PHASE_STEP - origin
             for k in range(SETTLE_CYCLES, SETTLE_CYCLES + step_cycles + 1)]
    stop = edges[-1] + TREF / 2
    body = (settle_body(corner, band, curve, edges, divide, 0) + start_from(locked["end"], {}) +
            control(stop, max_step, ["v(ref)", "v(fb)", "v(vctrl)"], chgtol))
    data, cpu = ngspice(corner, name, corner.deck("behavioural settling run from its step", body), stop)
    t, ref = signal(data, "v(ref)")
    _, fb = signal(data, "v(fb)")
    errors = measure.pfd_phase_error(waveform.crossings(t, ref, vdd / 2, "rise"),
                                     waveform.crossings(t, fb, vdd / 2, "rise"))
    if len(errors) != len(edges):
        raise SimulationError(f"{name}: {len(errors)} phase errors for {len(edges)} reference edges")
    _, vctrl = signal(data, "v(vctrl)")
    return {"errors_after": errors, "cpu_s": cpu,
            "vctrl_area": float(np.trapezoid(vctrl - locked["vlock_fit"], t)),
            "lock_error_ps": measure.lock_error(errors, JUDGED_CYCLES) * 1e12}


def slow_move(vctrl_area, gm, cscale):
    """How far the slow path would move vcoarse for a given integral of vctrl about its rest (V s)."""
    return gm * vctrl_area / (COARSE_CAPACITANCE * cscale)


def settle(corner, band, curve, target, divide=DIVIDE, chgtol=CHGTOL, name="settle", max_step=SETTLE_MAX_STEP):
    """The whole settling run, both parts one after the other."""
    locked = settle_locked(corner, band, curve, target, divide, chgtol, f"{name}_locked", max_step)
    after = settle_after(corner, band, curve, target, locked, divide, chgtol, name, max_step)
    return locked, after


# transistor runs

def transistor_body(corner, band, ref_wave, cp_en_at=None, enabled=False, enable_at=ENABLE_AT, divide=DIVIDE):
    """The whole deck; eq_en rises at enable_at, or is high throughout once enabled."""
    vdd = corner.vdd
    if enabled:
        eq_en = f"veqen eq_en 0 {vdd}\n"
    else:
        eq_en = f"veqen eq_en 0 pwl(0 0 {enable_at} 0 {enable_at + 50e-12} {vdd})\n"
    return (front_body(vdd, band, cp_en_at) + eq_en + thermometer(band, vdd) + nsel_sources(vdd, divide) +
            f"vref refsrc 0 {ref_wave}\n"
            "xcg ref fb phase_ok clkout nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 "
            "icp0 icp1 icp2 icp3 preset cp_en eq_en vdd 0 clockgen\n"
            f"cspine clkout 0 {SPINE_LOAD}\n" + LOGIC_LOAD)


def prerun_body(corner, band, divide=DIVIDE):
    """The oscillator core with the filter and the front end's static part; eq_en rises at PRE_ENABLE_AT.

    ref sits on a source of its own, since a still node behind 1 kOhm and
    a few gates made the coarse step fail with 'timestep too small'.
    """
    vdd = corner.vdd
    return (f"vdd vdd 0 {vdd}\n"
            "vpreset preset 0 0\nvcpen cp_en 0 0\nvref ref 0 0\n"
            f"veqen eq_en 0 pwl(0 0 {PRE_ENABLE_AT} 0 {PRE_ENABLE_AT + 50e-12} {vdd})\n"
            + thermometer(band, vdd) + nsel_sources(vdd, divide) +
            "xcg ref fb clkout nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 preset cp_en eq_en vdd 0 clockgen_open\n"
            f"cspine clkout 0 {SPINE_LOAD}\n" + OPEN_LEVEL)


def carried(state):
    """The pre-run's node voltages that the whole deck shares: all but the front end's, the filter's kept."""
    return {node: value for node, value in state.items()
            if not node.startswith("xcg.xfront.") or node.startswith("xcg.xfront.xlpf.")}


def update_moves(t, waves, end, period):
    """How far each wave moved over the last update: its value at end against one period before (V)."""
    if not t[0] <= end - period < end <= t[-1]:
        raise waveform.WaveformError(f"the waves from {t[0]:.6g} to {t[-1]:.6g} s do not hold the update "
                                     f"from {end - period:.6g} to {end:.6g} s")
    return [abs(float(np.interp(end, t, v) - np.interp(end - period, t, v))) for v in waves]


def restart_lines(nodes, level, lead):
    """Control lines that print each node's voltage lead before the last rising fb edge.

    The short run then starts lead before an fb edge, whatever the phase of
    the divider at the end of the pre-run.
    """
    lines = ["set numdgt=12", f"let level = {level:.6g}", "let last = length(time) - 1", "let found = 0",
             "while found = 0", "  if last < 2", "    let found = 2", "  else",
             "    if v(fb)[last] >= level & v(fb)[last - 1] < level", "      let found = 1", "    else",
             "      let last = last - 1", "    end", "  end", "end",
             f"let restart = time[last] - {lead:.6g}", "while time[last] > restart & last > 0",
             "  let last = last - 1", "end", "print time[last]"]
    lines += [f"print v({node})[last]" for node in nodes]
    return "\n".join(lines) + "\n"


def printed_time(folder):
    """The time[last] that restart_lines() printed into run.log."""
    found = re.search(r"^time\[last\] = (\S+)$", (pathlib.Path(folder) / "run.log").read_text(errors="replace"),
                      re.M)
    if found is None:
        raise SimulationError(f"{folder}: the restart time was not printed")
    return float(found.group(1))


def open_prerun(corner, band, lock, phases, divide=DIVIDE, updates=PRE_UPDATES, max_step=PRE_MAX_STEP,
                chgtol=PRE_CHGTOL, name="prerun", whole=False):
    """The oscillator core, pump off, from the lock point until the equalizer has settled.

    The filter floats as it does in lock, and vctrl, n1 and vcoarse start at
    the lock point (lock_point()), where the slow path's current is near
    zero, so it barely moves them. eq_en rises PRE_ENABLE_AT after the
    operating point, so that the equalizer starts from its reset, as it
    does when the sequencer enters EQUALIZE. The run is sized in updates,
    one a divider cycle, and goes at the looser PRE_CHGTOL, since no figure
    is judged on it (make prerun-step compares it with the fine settings
    and with the whole deck, which whole selects). Only the last PRE_SAVED
    is kept. Its last fb period gives the frequency that the core runs at
    with the equalizer running, the largest move of a veq over that period
    tells whether the equalizer has settled, and the node voltages LEAD
    before its last fb edge start the short run.
    """
    vdd = corner.vdd
    held = held_nodes(vdd, "xcg.xosc.", phases, {"vctrl": lock["vctrl"], "n1": lock["vctrl"],
                                                  "vcoarse": lock["vcoarse"]})
    if whole:
        body = transistor_body(corner, band, "0", enable_at=PRE_ENABLE_AT, divide=divide)
        held.update(window_latches("xcg.xfront.", vdd))
    else:
        body = prerun_body(corner, band, divide)
    state = initial_state(corner, name, body, held)
    nodes = sorted(state)
    stop = PRE_ENABLE_AT + (updates + 0.5) * TREF
    veq = [f"v(xcg.xosc.veq{n})" for n in range(5)]
    saved_from = stop - PRE_SAVED
    text = body + start_from(state, held) + control(stop, max_step, ["v(fb)"] + veq, chgtol, start=saved_from,
                                                    state=restart_lines(nodes, vdd / 2, LEAD))
    data, cpu = ngspice(corner, name, corner.deck("oscillator core pre-run, pump off", text), stop)
    end = sim.printed_state(corner.workdir / name, saved_from, nodes)
    restart = printed_time(corner.workdir / name)
    t, fb = signal(data, "v(fb)")
    rises = waveform.crossings(t, fb, vdd / 2, "rise")
    if len(rises) < 2:
        raise SimulationError(f"fb rose {len(rises)} times in the last {PRE_SAVED * 1e9:g} ns of the pre-run")
    lead = float(rises[-1]) - restart
    if not abs(lead - LEAD) < LEAD_TOLERANCE:
        raise SimulationError(f"{name}: the state was printed {lead * 1e9:.4f} ns before the last fb edge, "
                              f"not {LEAD * 1e9:g} ns")
    period = float(rises[-1] - rises[-2])
    moves = update_moves(t, [signal(data, vector)[1] for vector in veq], restart, period)
    return {"state": carried(end), "fb_next": lead, "fb_period": period, "restart": restart,
            "frequency": divide / period, "updates": updates, "veq_moves": moves,
            "veq_end": [end[f"xcg.xosc.veq{n}"] for n in range(5)], "cpu_s": cpu}


def locked_start(probe, target, lock):
    """The pre-run's end state moved to the target, when fb will next rise, and the moves of vctrl and vcoarse.

    The ring's frequency at the end of the pre-run differs from the target
    by what the working copies of the tuning runs leave out. In the product
    the slow path takes that up: vcoarse moves until vctrl is back at its
    rest, which itself moves by the vcoarse move over the slow path's DC
    gain. So vcoarse moves by the error over Kc + Kf / gain, and vctrl and
    n1 together by that over the gain, which keeps the charge already on C2.
    The moves are taken on the line through the pre-run's own point, so a
    pre-run that lands away from the predicted lock is still carried to the
    target. The state lies LEAD before an fb edge, to within a time step.
    Once moved, the ring runs at the target with the same share of its
    divider cycle left, so that edge comes earlier by the ratio of the two
    frequencies (30 ps of the 2.5 ns at N = 6 and ff, where the pre-run ran
    1.2% slow).
    """
    coarse_move = (target - probe["frequency"]) / (lock["coarse"] + lock["fine"] / lock["dc_gain"])
    fine_move = coarse_move / lock["dc_gain"]
    state = dict(probe["state"])
    for node, move in (("xcg.vctrl", fine_move), ("xcg.xfront.xlpf.n1", fine_move),
                       ("xcg.xosc.vcoarse", coarse_move)):
        if node not in state:
            raise SimulationError(f"the pre-run printed no value for {node}")
        state[node] += move
    if not probe["fb_next"] > LEAD - LEAD_TOLERANCE:
        raise SimulationError(f"the next fb edge is due {probe['fb_next'] * 1e9:.3f} ns after the start, "
                              f"under {(LEAD - LEAD_TOLERANCE) * 1e9:g} ns")
    return state, probe["fb_next"] * probe["frequency"] / target, {"vctrl": fine_move, "vcoarse": coarse_move}


def phase_flags(t, phase_ok, times, vdd):
    """Samples of phase_ok at the given times that read low; a sample between 10% and 90% of vdd fails."""
    values = np.interp(times, t, phase_ok)
    if not len(values):
        raise waveform.WaveformError("phase_ok was not sampled")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise waveform.WaveformError("a phase_ok sample lies outside the run")
    unclean = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    if np.any(unclean):
        first = int(np.flatnonzero(unclean)[0])
        raise waveform.WaveformError(f"phase_ok sits at {values[first]:.3f} V at {times[first]:.6g} s, "
                                     "neither high nor low")
    return int(np.sum(values < vdd / 2))


def pulse_widths(t, v, level, window):
    """Width of every pulse of v above level that starts and ends inside the window (s)."""
    rises = waveform.crossings(t, v, level, "rise", window)
    falls = waveform.crossings(t, v, level, "fall", window)
    if not len(rises):
        raise waveform.WaveformError("no pulse starts in the window")
    index = np.searchsorted(falls, rises)
    whole = index < len(falls)
    if not np.any(whole):
        raise waveform.WaveformError("no pulse ends in the window")
    return falls[index[whole]] - rises[whole]


def transistor_run(corner, band, start, fb_next, ref_delay, cycles, name, phase_error, chgtol=CHGTOL,
                   divide=DIVIDE):
    """The whole deck from a locked start, whose next fb edge at fb_next comes phase_error late.

    start holds the pre-run's node voltages. The pump, its amplifier and
    the phase window were not in the pre-run, so an operating point with
    those voltages held sets them first.
    """
    vdd = corner.vdd
    first = fb_next - phase_error - ref_delay
    edges = [first + k * TREF for k in range(cycles + 1)]
    stop = edges[-1] + 0.5e-9
    vectors = ["v(ref)", "v(fb)", "v(clkout)", "v(xcg.vctrl)", "v(xcg.xfront.xlpf.n1)", "i(vdd)", "v(phase_ok)",
               "v(xcg.xfront.up)", "v(xcg.xfront.dn)", "v(xcg.xfront.xwindow.ramp)"]
    vectors += [f"v(xcg.xosc.veq{n})" for n in range(5)]
    # The pump is enabled after the fb edge before the first reference edge,
    # so that edge cannot start a down pulse.
    body = transistor_body(corner, band, f"pwl({pulse_train(edges, vdd)})", first - 1e-9, enabled=True,
                           divide=divide)
    held = dict(start)
    held.update(window_latches("xcg.xfront.", vdd))
    state = initial_state(corner, name, body, held)
    body += start_from(state, held) + control(stop, MAX_STEP, vectors, chgtol)
    began = time.time()
    data, cpu = ngspice(corner, name, corner.deck(f"transistor loop, {cycles} reference cycles", body), stop)
    result = transistor_figures(corner, data, first, cycles, name)
    result.update({"cpu_s": cpu, "wall_s": time.time() - began})
    return result


def transistor_figures(corner, data, first, cycles, name):
    """Phase errors, pump charge, count, duty, power, spur and the phase window's readings of a transistor run.

    first is the first reference edge of the source, which only has to
    separate the run's fb edges from any before it.
    """
    vdd = corner.vdd
    t, ref = signal(data, "v(ref)")
    _, fb = signal(data, "v(fb)")
    _, clk = signal(data, "v(clkout)")
    _, vctrl = signal(data, "v(xcg.vctrl)")
    _, n1 = signal(data, "v(xcg.xfront.xlpf.n1)")
    _, supply = signal(data, "i(vdd)")
    ref_all = waveform.crossings(t, ref, vdd / 2, "rise")
    if len(ref_all) < cycles + 1:
        raise SimulationError(f"{name}: ref crossed vdd/2 {len(ref_all)} times for {cycles + 1} edges")
    ref_edges = ref_all[:cycles]
    fb_edges = waveform.crossings(t, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > first - TREF / 2]
    window = (ref_edges[0], ref_edges[0] + cycles * TREF)
    errors = measure.pfd_phase_error(ref_edges, fb_edges)
    in_window = fb_edges[(fb_edges > window[0] - TREF / 2) & (fb_edges < window[1] - TREF / 2)]
    clk_edges = waveform.crossings(t, clk, vdd / 2, "rise", window)
    duty = measure.duty(t, clk, vdd / 2, window)

    # Charge each PFD pulse put on the filter, from mid-cycle to mid-cycle.
    # R only moves charge between C1 and C2, so their sum counts the pump.
    c1, c2 = model.FILTER_C1_F * corner.cscale, model.FILTER_C2_F * corner.cscale
    quiet = np.append(ref_edges - TREF / 2, ref_edges[-1] + TREF / 2)
    held_charge = c1 * np.interp(quiet, t, n1) + c2 * np.interp(quiet, t, vctrl)
    charge = np.diff(held_charge)
    try:
        spur = measure.spur_dbc(clk_edges, FREF)
    except waveform.WaveformError as failure:
        spur = None
        note(f"run {name}: no spur figure, {failure}")

    # The window reports each cycle's pulses after the falling edge of ref,
    # so the sample before the next rising edge covers that cycle.
    _, phase_ok = signal(data, "v(phase_ok)")
    _, ramp = signal(data, "v(xcg.xfront.xwindow.ramp)")
    # cp_en holds the PFD cleared until 1 ns before the first reference edge
    pump_window = (ref_edges[0] - 0.5e-9, window[1] - TREF / 2)
    widths = {side: pulse_widths(t, signal(data, f"v(xcg.xfront.{side})")[1], vdd / 2, pump_window)
              for side in ("up", "dn")}
    inside = (t >= window[0]) & (t <= window[1])
    return {
        "errors": errors, "charge": charge, "fb_count": len(in_window), "clk_count": len(clk_edges),
        "clk_edges": clk_edges,
        "duty_min_pct": duty.minimum, "duty_max_pct": duty.maximum, "spur_dbc": spur,
        "power_mw": measure.power_mw(t, supply, vdd, window),
        "phase_flagged": phase_flags(t, phase_ok, ref_all[1:cycles + 1] - SAMPLE_LEAD, vdd),
        "up_ps": widths["up"] * 1e12, "dn_ps": widths["dn"] * 1e12,
        "ramp_peak_mv": float(np.max(ramp[inside])) * 1e3, "window": window,
        "veq_mv": [1e3 * float(np.interp(window[1], t, signal(data, f"v(xcg.xosc.veq{n})")[1]))
                   for n in range(5)],
    }


def pump_gain(errors, charge):
    """Least-squares slope of each pulse's charge on its phase error (A)."""
    spread = np.ptp(errors)
    if spread < MIN_ERROR_SPREAD:
        raise SimulationError(f"the phase error moved only {spread * 1e12:.2f} ps, too little to "
                              "judge the sign of the pump's correction")
    centred = errors - errors.mean()
    return float(np.sum(centred * (charge - charge.mean())) / np.sum(centred ** 2))


def held_error(errors):
    """Largest PFD phase error of a run started in lock (s)."""
    if not len(errors):
        raise SimulationError("no phase error was measured")
    return float(np.max(np.abs(errors)))


def note(text):
    print(f"# {text}".replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def lock_in(corner, divide, updates):
    """Band counts and the lock point, then the pre-run beside the settling run up to its step.

    The settling runs follow the fast path's line through the lock point
    (fine_line()), and the pre-run starts at the lock point. The settling
    run after the step is left to go beside the transistor runs.
    """
    began = time.time()
    target = divide * FREF
    phases, at_mid, band, lock, ring_cpu = find_lock(corner, target)
    fine, coarse = lock["fine"], lock["coarse"]
    curve = fine_line(corner, lock["vctrl"], fine, target)

    def locked_run():
        # It takes less time than the pre-run beside it, so it leaves the
        # kept slots to the pre-runs.
        with sim.yielding():
            return settle_locked(corner, band, curve, target, divide)

    locked, probe = sim.together([locked_run,
                                  lambda: open_prerun(corner, band, lock, phases, divide, updates)])
    start, fb_next, moves = locked_start(probe, target, lock)
    note(f"run tuning: band {band} chosen from counts at vmid on the ring's working-copy loads, "
         + ", ".join(f"band {b} {f / 1e6:.2f} MHz" for b, f in sorted(at_mid.items())))
    note(f"run tuning: band {band} on the working copies, Kf {fine / 1e6:.1f} MHz/V from vctrl and Kc "
         f"{coarse / 1e6:.1f} MHz/V from vcoarse ({GAIN_STEP * 1e3:g} mV above vmid), Kc/Kf "
         f"{coarse / fine:.3f}; slow path rest {lock['rest'] * 1e3:+.2f} mV, gm {lock['gm'] * 1e6:.3f} uS, "
         f"DC gain {lock['dc_gain']:.1f}; lock point vctrl {lock['vctrl']:.4f} V, vcoarse "
         f"{lock['vcoarse']:.4f} V; CPU {ring_cpu:.0f} s")
    note(f"run locked (the settling run up to its step, behavioural ring on Kf about the lock point): "
         f"CPU {locked['cpu_s']:.0f} s, locked vctrl {(locked['state']['vctrl'] - lock['vctrl']) * 1e3:+.3f} mV "
         f"from the lock point, static offset {locked['static_offset_ps']:.2f} ps, reference delay "
         f"{locked['ref_delay'] * 1e12:.1f} ps")
    veq_moves = probe["veq_moves"]
    note(f"run prerun (oscillator core, pump off, {probe['updates']} equalizer updates at a {PRE_MAX_STEP * 1e12:g} "
         f"ps largest step and chgtol {PRE_CHGTOL:g}, started at the lock point): ring at "
         f"{probe['frequency'] / 1e6:.3f} MHz over the last fb period, veq "
         + " ".join(f"{v * 1e3:.2f}" for v in probe["veq_end"]) + " mV where the short run starts, moving "
         + " ".join(f"{m * 1e3:.3f}" for m in veq_moves) + f" mV over the update before; vcoarse moves "
         f"{moves['vcoarse'] * 1e3:+.3f} mV and vctrl and n1 {moves['vctrl'] * 1e3:+.3f} mV for the short run "
         f"(vctrl {start['xcg.vctrl']:.4f} V, vcoarse {start['xcg.xosc.vcoarse']:.4f} V), whose next fb edge "
         f"is due {fb_next * 1e9:.4f} ns after its start; CPU {probe['cpu_s']:.0f} s; all of the above in "
         f"{time.time() - began:.0f} s of wall time")
    if max(veq_moves) >= SETTLED_MOVE:
        note(f"warning: the equalizer has not settled in the pre-run: a veq moved {max(veq_moves) * 1e3:.3f} mV "
             f"over its last update, against {SETTLED_MOVE * 1e3:g} mV, so the short run starts on an "
             "equalizer still moving")
    return band, curve, locked, probe, start, fb_next, lock


def step_agreement(corner, band, curve, locked, settled, divide=DIVIDE):
    """The model's response to the settling run's step, from the same tuning line and a pump run at lock."""
    if "SIGNOFF_DIR" in os.environ:
        step_corner = modelbench.Corner.from_signoff()
    else:
        step_corner = modelbench.Corner.standalone(corner.name, corner.workdir)
    params = modelbench.step_params(step_corner, band, curve, divide)
    # the model holds no static offset, so the run's own is taken off first
    agreement = model.step_agreement(params, settled["errors_after"], PHASE_STEP, divide, band,
                                     offset=locked["static_offset_ps"] * 1e-12)
    predicted = model.step_errors(params, PHASE_STEP, len(settled["errors_after"]), divide, band)
    return params, agreement, predicted


def run_loop(corner, divide, updates):
    target = divide * FREF
    band, curve, locked, probe, start, fb_next, lock = lock_in(corner, divide, updates)

    # In lock, the first fb edge carries the settling run's static offset.
    def settle_and_model():
        with sim.yielding():
            settled = settle_after(corner, band, curve, target, locked, divide)
            return settled, step_agreement(corner, band, curve, locked, settled, divide)

    (settled, (params, agreement, predicted)), short = sim.together([
        settle_and_model,
        lambda: transistor_run(corner, band, start, fb_next, locked["ref_delay"], SHORT_CYCLES, "short",
                               locked["static_offset_ps"] * 1e-12, divide=divide)])
    note(f"run settle (behavioural ring and divider fitted to the gain runs, PFD, phase window, pump, bias "
         f"and filter on transistors, from the end of run locked): {PHASE_STEP * 1e12:.0f} ps step, then "
         "errors " + " ".join(f"{e * 1e12:.1f}" for e in settled["errors_after"][::8]) + " ps every 8 cycles, "
         f"CPU {settled['cpu_s']:.0f} s")
    held_still = slow_move(settled["vctrl_area"], lock["gm"], corner.cscale)
    note(f"run settle leaves the slow path at its lock level; over the run after the step it would have moved "
         f"vcoarse by {held_still * 1e6:+.2f} uV, {lock['coarse'] * held_still / 1e3:+.2f} kHz of ring")
    note(f"lock_error_ps from run settle, last {JUDGED_CYCLES} of {STEP_CYCLES} cycles after the step")
    figure("lock_error_ps", settled["lock_error_ps"])
    note(f"run step_pump: Icp {params['icp_a'] * 1e6:.2f} uA at lock (code {model.PUMP_CODES[band]}), "
         "model errors " + " ".join(f"{e * 1e12:.1f}" for e in predicted[::8]) + " ps every 8 cycles")
    note("step_agree_pct from run settle against the phase-domain model, static offset taken off")
    figure("step_agree_pct", agreement)

    errors = short["errors"]
    gain = pump_gain(errors, short["charge"])
    note(f"run short ({SHORT_CYCLES} reference cycles, every block on transistors, started in lock at "
         f"N = {divide}): errors " + " ".join(f"{e * 1e12:.1f}" for e in errors) + " ps, pump charge "
         + " ".join(f"{q * 1e15:.3f}" for q in short["charge"]) + " fC")
    note(f"run short: {short['fb_count']} fb edges, {short['clk_count']} output edges, veq "
         + " ".join(f"{v:.1f}" for v in short["veq_mv"]) + f" mV at the end, "
         f"CPU {short['cpu_s']:.0f} s, wall {short['wall_s']:.0f} s")
    note(f"run short: up pulses {short['up_ps'].min():.1f} to {short['up_ps'].max():.1f} ps, dn pulses "
         f"{short['dn_ps'].min():.1f} to {short['dn_ps'].max():.1f} ps, phase window timer peak "
         f"{short['ramp_peak_mv']:.1f} mV")
    note("veq_move_mv from run prerun; held_error_ps, fb_count, pump_gain_ua, power_mw, duty_min_pct, "
         "duty_max_pct, spur_dbc and phase_flagged from run short")
    figure("veq_move_mv", max(probe["veq_moves"]) * 1e3)
    figure("held_error_ps", held_error(errors) * 1e12)
    figure("fb_count", short["fb_count"])
    figure("pump_gain_ua", gain * 1e6)
    figure("power_mw", short["power_mw"])
    figure("duty_min_pct", short["duty_min_pct"])
    figure("duty_max_pct", short["duty_max_pct"])
    if short["spur_dbc"] is not None:
        figure("spur_dbc", short["spur_dbc"])
    figure("phase_flagged", short["phase_flagged"])

    wrong = []
    if len(errors) != SHORT_CYCLES:
        wrong.append(f"{len(errors)} phase errors where {SHORT_CYCLES} were due")
    if short["fb_count"] != SHORT_CYCLES:
        wrong.append(f"fb rose {short['fb_count']} times in {SHORT_CYCLES} reference cycles")
    expected_edges = SHORT_CYCLES * divide * 5
    if abs(short["clk_count"] - expected_edges) > 1:
        wrong.append(f"{short['clk_count']} output edges where {expected_edges} were due")
    if not gain > 0:
        wrong.append(f"the pump's charge falls as fb gets later ({gain * 1e6:.2f} uA)")
    if short["phase_flagged"] and held_error(errors) < WINDOW_SURE:
        wrong.append(f"the phase window flagged {short['phase_flagged']} cycles whose phase errors all stayed "
                     f"under {WINDOW_SURE * 1e9:g} ns")
    for line in wrong:
        print(f"error: {line}", file=sys.stderr)
    return 1 if wrong else 0


def run_full(corner, cycles, divide, updates):
    """The whole transistor deck over the full run, with its CPU time."""
    target = divide * FREF
    band, curve, locked, probe, start, fb_next, _ = lock_in(corner, divide, updates)

    def settle_yielding():
        with sim.yielding():
            return settle_after(corner, band, curve, target, locked, divide)

    settled, result = sim.together([
        settle_yielding,
        lambda: transistor_run(corner, band, start, fb_next, locked["ref_delay"], cycles, "full",
                               locked["static_offset_ps"] * 1e-12 + PHASE_STEP, divide=divide)])
    errors = result["errors"]
    summary = {
        "corner": corner.name, "divide": divide, "cycles": cycles, "max_step_ps": MAX_STEP * 1e12,
        "cpu_s": result["cpu_s"], "prerun_cpu_s": probe["cpu_s"], "prerun_updates": updates,
        "veq_move_mv": max(probe["veq_moves"]) * 1e3, "wall_s": result["wall_s"],
        "lock_error_ps": measure.lock_error(errors, JUDGED_CYCLES) * 1e12,
        "errors_ps": [e * 1e12 for e in errors],
        "power_mw": result["power_mw"], "duty_min_pct": result["duty_min_pct"],
        "duty_max_pct": result["duty_max_pct"], "spur_dbc": result["spur_dbc"],
        "phase_flagged": result["phase_flagged"], "veq_mv": result["veq_mv"],
        "settle_lock_error_ps": settled["lock_error_ps"], "band": band,
    }
    (corner.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    for name in ("cpu_s", "lock_error_ps", "power_mw", "duty_min_pct", "duty_max_pct", "phase_flagged"):
        figure(name, summary[name])
    return 0


def short_figures(short):
    figures = {"held_error_ps": held_error(short["errors"]) * 1e12,
               "fb_count": short["fb_count"],
               "pump_gain_ua": pump_gain(short["errors"], short["charge"]) * 1e6,
               "power_mw": short["power_mw"],
               "duty_min_pct": short["duty_min_pct"], "duty_max_pct": short["duty_max_pct"],
               "phase_flagged": short["phase_flagged"], "cpu_s": short["cpu_s"]}
    if short["spur_dbc"] is not None:
        figures["spur_dbc"] = short["spur_dbc"]
    return figures


def run_chgtol(corner, candidate, divide, updates):
    """Every figure that the transistor runs feed, at the bench's charge tolerance and at candidate.

    Both settling runs use the same line, and both short runs start from the
    same pre-run.
    """
    target = divide * FREF
    band, curve, locked, probe, start, fb_next, _ = lock_in(corner, divide, updates)
    phase_error = locked["static_offset_ps"] * 1e-12
    (_, settled), (_, trial_settle), reference, trial = sim.together([
        lambda: settle(corner, band, curve, target, divide),
        lambda: settle(corner, band, curve, target, divide, candidate, "settle_candidate"),
        lambda: transistor_run(corner, band, start, fb_next, locked["ref_delay"], SHORT_CYCLES, "short",
                               phase_error, divide=divide),
        lambda: transistor_run(corner, band, start, fb_next, locked["ref_delay"], SHORT_CYCLES,
                               "short_candidate", phase_error, candidate, divide)])

    rows = {"chgtol": (CHGTOL, candidate),
            "lock_error_ps": (settled["lock_error_ps"], trial_settle["lock_error_ps"]),
            "settle_cpu_s": (settled["cpu_s"], trial_settle["cpu_s"])}
    ours, theirs = short_figures(reference), short_figures(trial)
    rows.update({name: (ours[name], theirs.get(name)) for name in ours})
    count = min(len(reference["clk_edges"]), len(trial["clk_edges"]))
    shift = np.abs(reference["clk_edges"][:count] - trial["clk_edges"][:count])
    rows["clk_edge_shift_max_ps"] = (0.0, float(shift.max()) * 1e12)
    rows["phase_error_shift_max_ps"] = (0.0, float(np.max(np.abs(reference["errors"] - trial["errors"]))) * 1e12)
    (corner.workdir / "chgtol.json").write_text(json.dumps(rows, indent=1))
    for name, (present, other) in rows.items():
        other = "none" if other is None else f"{other:.6g}"
        print(f"{name:26s} {present:12.6g} {other:>12s}", flush=True)
    return 0


def run_settle_step(corner, candidates, divide):
    """The settling run's figures at its largest step and at each candidate, from the same tuning line."""
    target = divide * FREF
    _, _, band, lock, _ = find_lock(corner, target)
    curve = fine_line(corner, lock["vctrl"], lock["fine"], target)
    steps = [SETTLE_MAX_STEP] + list(candidates)
    runs = sim.together([
        lambda step=step: settle(corner, band, curve, target, divide, name=f"settle_{step * 1e12:g}ps",
                                 max_step=step)
        for step in steps])
    present_locked, present = runs[0]
    rows = {"max_step_ps": [step * 1e12 for step in steps],
            "lock_error_ps": [after["lock_error_ps"] for _, after in runs],
            "static_offset_ps": [locked["static_offset_ps"] for locked, _ in runs],
            "locked_vctrl_v": [locked["state"]["vctrl"] for locked, _ in runs],
            "cpu_s": [locked["cpu_s"] + after["cpu_s"] for locked, after in runs],
            "error_shift_max_ps": [
                1e12 * float(max(np.abs(locked["errors_before"] - present_locked["errors_before"]).max(),
                                 np.abs(after["errors_after"] - present["errors_after"]).max()))
                for locked, after in runs]}
    (corner.workdir / "settle_step.json").write_text(json.dumps(rows, indent=1))
    for name, values in rows.items():
        print(f"{name:20s} " + " ".join(f"{value:12.6g}" for value in values), flush=True)
    return 0


def run_prerun_step(corner, divide, updates):
    """The pre-run at its own settings, at the transistor runs' fine ones, and as the whole deck, from one start."""
    target = divide * FREF
    phases, _, band, lock, _ = find_lock(corner, target)
    settings = [(PRE_MAX_STEP, PRE_CHGTOL, False), (MAX_STEP, CHGTOL, False), (MAX_STEP, CHGTOL, True)]
    probes = sim.together([
        lambda step=step, tolerance=tolerance, whole=whole: open_prerun(
            corner, band, lock, phases, divide, updates, step, tolerance,
            f"prerun_{'whole' if whole else 'core'}_{step * 1e12:g}ps_{tolerance:g}", whole)
        for step, tolerance, whole in settings])
    starts = [locked_start(probe, target, lock) for probe in probes]
    filters = ("xcg.vctrl", "xcg.xfront.xlpf.n1", "xcg.xosc.vcoarse", "xcg.vmid")
    rows = {"whole_deck": [int(whole) for _, _, whole in settings],
            "max_step_ps": [step * 1e12 for step, _, _ in settings],
            "chgtol": [tolerance for _, tolerance, _ in settings],
            "ring_mhz": [probe["frequency"] / 1e6 for probe in probes],
            "veq_move_mv": [max(probe["veq_moves"]) * 1e3 for probe in probes],
            "short_vcoarse_move_mv": [moves["vcoarse"] * 1e3 for _, _, moves in starts],
            "fb_next_ns": [fb_next * 1e9 for _, fb_next, _ in starts],
            "cpu_s": [probe["cpu_s"] for probe in probes]}
    rows.update({f"veq{n}_mv": [probe["veq_end"][n] * 1e3 for probe in probes] for n in range(5)})
    rows.update({f"{node.split('.')[-1]}_mv": [probe["state"][node] * 1e3 for probe in probes] for node in filters})
    (corner.workdir / "prerun_step.json").write_text(json.dumps(rows, indent=1))
    for name, values in rows.items():
        print(f"{name:16s} " + " ".join(f"{value:14.8g}" for value in values), flush=True)
    return 0


def run_open(corner, divide, updates):
    """The pre-run's open loop over more updates: the ring, the mean of veq[4:0] and its largest move each fb period."""
    target = divide * FREF
    vdd = corner.vdd
    phases, _, band, lock, _ = find_lock(corner, target)
    held = held_nodes(vdd, "xcg.xosc.", phases, {"vctrl": lock["vctrl"], "n1": lock["vctrl"],
                                                  "vcoarse": lock["vcoarse"]})
    body = prerun_body(corner, band, divide)
    state = initial_state(corner, "open", body, held)
    stop = PRE_ENABLE_AT + (updates + 0.5) * TREF
    veq = [f"v(xcg.xosc.veq{n})" for n in range(5)]
    data, cpu = ngspice(corner, "open", corner.deck("open loop from the pre-run's start", body + start_from(
        state, held) + control(stop, PRE_MAX_STEP, ["v(fb)", "v(xcg.vmid)", "v(xcg.vctrl)"] + veq,
                               PRE_CHGTOL)), stop)
    t, fb = signal(data, "v(fb)")
    rises = waveform.crossings(t, fb, vdd / 2, "rise")
    if len(rises) < 2:
        raise SimulationError(f"fb rose {len(rises)} times in {stop * 1e9:.1f} ns")
    spans = list(zip(rises[:-1], rises[1:]))

    def means(name):
        tv, v = signal(data, name)
        return np.array([np.mean(v[(tv > a) & (tv < b)]) for a, b in spans])
    mean = np.mean([means(vector) for vector in veq], axis=0) - means("v(xcg.vmid)")
    moves = [max(update_moves(t, [signal(data, vector)[1] for vector in veq], b, b - a)) for a, b in spans]
    note(f"run open: band {band}, N = {divide}, vctrl and n1 started at {lock['vctrl']:.4f} V and vcoarse at "
         f"{lock['vcoarse']:.4f} V, eq_en at "
         f"{PRE_ENABLE_AT * 1e12:g} ps, pump off, {updates} updates, CPU {cpu:.0f} s")
    print("ring_mhz " + " ".join(f"{divide / (b - a) / 1e6:.3f}" for a, b in spans), flush=True)
    print("veq_mean_from_vmid_mv " + " ".join(f"{v * 1e3:+.2f}" for v in mean), flush=True)
    print("veq_move_mv " + " ".join(f"{m * 1e3:.3f}" for m in moves), flush=True)
    print("vctrl_mv " + " ".join(f"{v * 1e3:.2f}" for v in means("v(xcg.vctrl)")), flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["loop", "full", "chgtol", "settle-step", "prerun-step", "open"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--divide", type=int, choices=sorted(NSEL), default=DIVIDE,
                        help="divide ratio N; sign-off runs N = 8")
    parser.add_argument("--updates", type=int, default=PRE_UPDATES, help="equalizer updates of the pre-run")
    parser.add_argument("--cycles", type=int, default=STEP_CYCLES)
    parser.add_argument("--candidate", type=float, default=1e-17, help="charge tolerance to compare (chgtol)")
    parser.add_argument("--steps", default="2e-12,4e-12,12e-12,20e-12",
                        help="largest steps to compare with the settling run's own (settle-step)")
    parser.add_argument("--out", type=pathlib.Path, help="run folder outside signoff")
    args = parser.parse_args(argv)
    if args.updates < 2:
        parser.error("the pre-run needs at least two updates")
    sim.PRIORITY = True
    if args.corner:
        folder = args.corner if args.divide == DIVIDE else f"{args.corner}_n{args.divide}"
        workdir = args.out or ROOT / "build" / f"loop-{args.bench}" / folder
        corner = sim.Corner.standalone(args.corner, workdir, CELLS, LEVELS)
    elif "SIGNOFF_DIR" in os.environ:
        corner = sim.Corner.from_signoff(LEVELS)
    else:
        parser.error("give --corner outside signoff")
    try:
        if args.bench == "loop":
            return run_loop(corner, args.divide, args.updates)
        if args.bench == "chgtol":
            return run_chgtol(corner, args.candidate, args.divide, args.updates)
        if args.bench == "open":
            return run_open(corner, args.divide, args.updates)
        if args.bench == "settle-step":
            return run_settle_step(corner, [float(step) for step in args.steps.split(",")], args.divide)
        if args.bench == "prerun-step":
            return run_prerun_step(corner, args.divide, args.updates)
        return run_full(corner, args.cycles, args.divide, args.updates)
    except (SimulationError, waveform.WaveformError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
