"""Closed-loop benches of clockgen at one corner.

    python3 -m clockgen.loopbench loop              under signoff, as a command bench
    python3 -m clockgen.loopbench loop --corner tt  outside signoff
    python3 -m clockgen.loopbench full --corner tt  the whole transistor loop over 64 cycles
    python3 -m clockgen.loopbench chgtol --corner tt  the transistor runs at two charge tolerances
    python3 -m clockgen.loopbench settle-step --corner tt  the settling run at two largest steps
    python3 -m clockgen.loopbench open --corner tt  the pre-run's open loop over more updates
"""
import argparse
import json
import os
import pathlib
import sys
import threading
import time

import numpy as np

from clockgen import measure, model, modelbench, ringbench, sim, waveform
from clockgen.sim import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["pfd", "cp", "cp_amp", "bias", "lpf", "ring_stage", "coarse_tune", "dvvc", "avg",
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
NEAR_STEP = 15e-3
GAIN_STEP = 20e-3
BRACKET = 20e-3
REFINE_POINTS = 3
WINDOW_MARGIN = 0.2

# behavioural settling run
SETTLE_CYCLES = 32
STEP_CYCLES = 64
JUDGED_CYCLES = 16
SETTLE_MAX_STEP = 8e-12

# transistor runs
ENABLE_AT = 1e-9
PRE_ENABLE_AT = 10e-12
PRE_UPDATES = 3
PRE_SAVED = 2.5 * TREF
PROBE_EDGE = 0.5e-9
MIN_LEAD = 2.5e-9
SHORT_CYCLES = 10
MAX_STEP = 4e-12
MIN_ERROR_SPREAD = 2e-12
OP_SHUNTS = (1e10, 1e9)
TRAN_SHUNT = 1e12
CHGTOL = 1e-19


def ngspice(corner, name, text, expect_stop=None, started=None):
    """Run one deck in its own folder; with expect_stop, return its waves checked to that time.

    started, a threading.Event, is set once the run holds its slot.
    """
    job = sim.run(sim.Run(name, text, corner.workdir / name, expect_stop, started))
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


def control(stop, max_step, vectors, chgtol=CHGTOL):
    """Transient from the .ic node voltages, and its waves.

    The run starts from an operating point with every .ic node held, not
    with uic. The device models' internal nodes have no name that .ic can
    set, and uic starts them at 0 V, which moved vctrl by about 1 mV in the
    first 50 ps of a restarted whole deck.
    """
    names = " ".join(vectors)
    return (".control\n"
            f"option rshunt={TRAN_SHUNT:g} chgtol={chgtol:g}\n"
            f"save {names}\n"
            f"tran 1p {stop:.12g} 0 {max_step:.6g}\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata wave.txt {names}\n"
            ".endc\n")


def initial_state(corner, name, body, clamps):
    """Node voltages of the operating point with the given nodes held.

    The dynamic TSPC nodes and the equalizer's capacitors float at DC, so the
    operating point needs a leak on every node. That leak would discharge
    those nodes in the transient, so the transient starts from these values
    held and a far smaller leak. The ring is held by one phase pair,
    which also breaks its metastable operating point.
    """
    held = " ".join(f"v({node})={value:.6f}" for node, value in clamps.items())
    failures = []
    for shunt in OP_SHUNTS:
        text = corner.deck(f"{name} operating point", body + (f".ic {held}\n" if held else "") +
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


def nsel_sources(vdd):
    low, high = NSEL[DIVIDE]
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


# tuning curve

def band_counts(corner, target):
    """Every band at vmid on the ring's working-copy loads, the two gains of the chosen band, and a ring state.

    The counts only choose the band and guess the lock voltages, so the
    cheaper ring bench deck serves. The band nearest the target is then run
    with vctrl and with vcoarse GAIN_STEP above vmid, which gives its fine
    gain Kf and its coarse gain Kc. Returns the phases of a ring in
    oscillation, {band: frequency at vmid}, the chosen band, (Kf, Kc) and
    the CPU time.
    """
    ring_corner = sim.Corner(corner.name, corner.vdd, corner.cscale, corner.workdir / "ring",
                             corner.header, corner.netlist, ringbench.LEVELS)
    state, kick_period, kick_job = ringbench.kick(ring_corner)
    results = ringbench.tuning_points(ring_corner, state, kick_period, [(band, "mid") for band in range(8)])
    phases = {f"ph{k}": state[f"ph{k}"] for k in range(10)}
    at_mid = {band: result["frequency"] for (band, _), result in results.items()}
    band = min(at_mid, key=lambda b: abs(at_mid[b] - target))
    mid = corner.vdd / 2
    fine, coarse = sim.together([
        lambda: ringbench.tuning_point(ring_corner, state, kick_period, band, mid + GAIN_STEP, mid, f"b{band}_fine"),
        lambda: ringbench.tuning_point(ring_corner, state, kick_period, band, mid, mid + GAIN_STEP,
                                       f"b{band}_coarse")])
    gains = ((fine["frequency"] - at_mid[band]) / GAIN_STEP, (coarse["frequency"] - at_mid[band]) / GAIN_STEP)
    if not min(gains) > 0:
        raise SimulationError(f"band {band}: the ring's gains from vctrl and vcoarse are {gains[0] / 1e6:.1f} "
                              f"and {gains[1] / 1e6:.1f} MHz/V, not both positive")
    cpu = kick_job.cpu_s + sum(result["cpu_s"] for result in list(results.values()) + [fine, coarse])
    return phases, at_mid, band, gains, cpu


def held_nodes(vdd, osc, phases, filter_state=None):
    """Nodes held through the operating point and set again at the start of the transient.

    osc is the oscillator core's instance path. The ring starts from the
    phases of a ring already in oscillation, which also breaks its
    metastable operating point. The DVVCs' window latches start closed, as
    they must for the equalizer's first update. filter_state, where given,
    holds vctrl, the filter's n1 and vcoarse at their locked values, and
    vmid at the bias block's unloaded value: with eq_en low the coarse
    node's hold switch joins vcoarse to vmid, and only holding both keeps
    that path from pulling vmid at the operating point.
    """
    held = {f"{osc}{node}": value for node, value in phases.items()}
    held.update({f"{osc}xeq.window_b{n}": vdd for n in range(5)})
    if filter_state is not None:
        front = osc.rsplit("xosc.", 1)[0]
        held[f"{front}vctrl"] = filter_state["vctrl"]
        held[f"{front}xfront.xlpf.n1"] = filter_state["n1"]
        held[f"{osc}vcoarse"] = filter_state["vcoarse"]
        held[f"{front}vmid"] = vdd / 2
    return held


def tune_point(corner, phases, band, vctrl, tag, count, period):
    """Ring frequency over count cycles from the second rising edge; period sizes the run."""
    vdd = corner.vdd
    name = f"tune_b{band}_{tag}"
    body = (f"vdd vdd 0 {vdd}\n"
            f"vc vctrl 0 {vctrl:.6f}\n"
            f"vmid vmidsrc 0 {vdd / 2}\nrmid vmidsrc vmid 5k\n"
            f"veq eq_en 0 0\nvpreset preset 0 {vdd}\n"
            + thermometer(band, vdd) + nsel_sources(vdd) +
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


def tune_points(corner, phases, points):
    """Tuning points side by side: {(band, vctrl): frequency}, and their CPU time.

    Each point is (band, vctrl, tag, count, period).
    """
    calls = [lambda point=point: tune_point(corner, phases, *point) for point in points]
    results = sim.together(calls)
    return ({point[:2]: frequency for point, (frequency, _) in zip(points, results)},
            sum(cpu for _, cpu in results))


def lock_guess(corner, frequency, gain, target):
    """vctrl that a band count at vmid and a gain predict for the target, kept inside the window."""
    guess = corner.vdd / 2 + (target - frequency) / gain
    return min(corner.vdd - WINDOW_MARGIN, max(WINDOW_MARGIN, guess))


def settled_curve(curve, vmid, ratio, target):
    """The fast path's curve once vcoarse has followed vctrl to the lock.

    The tuning runs hold vcoarse at vmid, as the band search does. Once
    eq_en is high, vcoarse follows vctrl through its low-pass and the loop
    hands the target's offset from the band centre over to the coarse
    path: with Kc = ratio * Kf the lock moves from the curve's vlock to
    (vlock + ratio * vmid) / (1 + ratio). Far above the low-pass the loop
    sees the fast path alone, so in lock the ring follows the measured
    curve shifted by that move. Returns the shifted curve and the move.
    """
    vlock = invert(curve, target)
    move = (vmid - vlock) * ratio / (1 + ratio)
    return {v + move: f for v, f in curve.items()}, move


def tuning_curve(corner, phases, band, guess, target):
    """Measure the curve of the band nearest the target around lock.

    With the equalizer off its switches still run once per divider cycle and
    disturb veq, and the ring's period swings by about half a percent over
    each divider cycle (tt). Every point therefore counts one whole divider
    cycle of ring cycles, which is also what the loop sees.

    Two points NEAR_STEP apart lie around the lock voltage guessed from the
    band count and the fine gain, so that the lock falls between them.
    Only when it does not are further points run, one at a time, each on
    the secant of the two points nearest the target. The settling run and
    the short run's start use the curve only within a few mV of lock, and
    the window's ends come from the ring bench.
    """
    vdd = corner.vdd
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    guess = min(high - NEAR_STEP / 2, max(low + NEAR_STEP / 2, guess))
    points = [(band, guess + k * NEAR_STEP, f"near{n}", DIVIDE, 1 / target) for n, k in enumerate((-0.5, 0.5))]
    curve, cpu = tune_points(corner, phases, points)
    curve = {vctrl: frequency for (_, vctrl), frequency in curve.items()}

    # secant steps until the lock lies between two close points
    for step in range(REFINE_POINTS + 1):
        if min(curve.values()) <= target <= max(curve.values()):
            estimate = invert(curve, target)
            below = max(v for v in curve if v <= estimate)
            above = min(v for v in curve if v >= estimate)
            if above - below <= BRACKET:
                return curve, cpu
        else:
            estimate = secant(curve, target)
        if step == REFINE_POINTS:
            break
        estimate = min(high, max(low, estimate))
        if estimate in curve:
            break
        curve[estimate], spent = tune_point(corner, phases, band, estimate, f"refine{step}", DIVIDE, 1 / target)
        cpu += spent
    raise SimulationError(f"band {band}: no two points within {BRACKET * 1e3:g} mV around "
                          f"{target / 1e6:.1f} MHz after {REFINE_POINTS} further points: "
                          + ", ".join(f"{v:.4f} V {f / 1e6:.2f} MHz" for v, f in sorted(curve.items())))


def secant(curve, target):
    """vctrl where the line through the two points nearest the target in frequency meets it."""
    (v0, f0), (v1, f1) = sorted(curve.items(), key=lambda item: abs(item[1] - target))[:2]
    if f1 == f0:
        raise SimulationError(f"the tuning points at {v0:.4f} and {v1:.4f} V give one frequency")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def invert(curve, target):
    """vctrl where the piecewise-linear tuning curve meets the target."""
    volts = sorted(curve)
    freqs = [curve[v] for v in volts]
    for (v0, f0), (v1, f1) in zip(zip(volts, freqs), zip(volts[1:], freqs[1:])):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise SimulationError("the tuning curve is not monotonic around the target")


def extended(curve, vdd):
    """The measured curve with its end segments carried on to the window's ends.

    The measured points span only a few tens of mV around lock, and the
    behavioural ring's pwl() would hold its end values beyond them.
    """
    volts = sorted(curve)
    out = dict(curve)
    (v0, v1), (w0, w1) = volts[:2], volts[-2:]
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    if low < v0:
        out[low] = curve[v0] + (low - v0) * (curve[v1] - curve[v0]) / (v1 - v0)
    if high > w1:
        out[high] = curve[w1] + (high - w1) * (curve[w1] - curve[w0]) / (w1 - w0)
    return out


# behavioural settling run

def behavioural_osc(curve):
    """Ring and divider as one phase integrator, in divided cycles."""
    pairs = ", ".join(f"{v:.6f}, {f / DIVIDE:.9e}" for v, f in sorted(curve.items()))
    return (".subckt osc_behav vctrl fb vdd vss\n"
            f"bfreq vss phase i=pwl(v(vctrl), {pairs})\n"
            "cphase phase vss 1\n"
            "rphase phase vss 1e15\n"
            "bfb fbi vss v=v(vdd)*0.5*(1+tanh(40*sin(6.283185307179586*v(phase))))\n"
            "rfb fbi fb 200\n"
            "cfb fb vss 0.5f\n"
            ".ends osc_behav\n")


def front_body(vdd, band, cp_en_at):
    """Supplies, pump controls and the reference's source resistor; cp_en rises at cp_en_at."""
    if cp_en_at is None:
        cp_en = "vcpen cp_en 0 0\n"
    else:
        cp_en = f"vcpen cp_en 0 pwl(0 0 {cp_en_at:.6g} 0 {cp_en_at + 50e-12:.6g} {vdd})\n"
    return (f"vdd vdd 0 {vdd}\n"
            "vpreset preset 0 0\n" + cp_en + icp_sources(vdd, band) +
            "rref refsrc ref 1k\n")


def settle(corner, band, curve, target, chgtol=CHGTOL, name="settle", step_cycles=STEP_CYCLES,
           max_step=SETTLE_MAX_STEP):
    """Behavioural settling run: locked state and static offset, then the step's lock error.

    With step_cycles=0 the run ends just after the step, which gives the
    locked state in a third of the time.
    """
    vdd = corner.vdd
    vlock = invert(curve, target)
    first = 2e-9
    edges = [first + k * TREF for k in range(SETTLE_CYCLES)]
    edges += [first + k * TREF - PHASE_STEP for k in range(SETTLE_CYCLES, SETTLE_CYCLES + step_cycles + 1)]
    stop = edges[-1] + TREF / 2
    # the first fb edge meets the first reference edge at the PFD
    phase0 = -(first + 30e-12) * target / DIVIDE
    body = (front_body(vdd, band, ENABLE_AT) +
            f"vref refsrc 0 pwl({pulse_train(edges, vdd)})\n"
            "xfront ref fb vctrl vmid preset cp_en icp0 icp1 icp2 icp3 vdd 0 clockgen_front\n"
            "xosc vctrl fb vdd 0 osc_behav\n"
            + behavioural_osc(extended(curve, vdd)))
    held = {"vctrl": vlock, "xfront.xlpf.n1": vlock, "xosc.phase": phase0}
    start = initial_state(corner, name, body, held)
    body += start_from(start, held) + \
        control(stop, max_step, ["v(ref)", "v(fb)", "v(vctrl)", "v(xfront.xlpf.n1)"], chgtol)
    data, cpu = ngspice(corner, name, corner.deck("behavioural settling run", body), stop)
    t, ref = signal(data, "v(ref)")
    _, fb = signal(data, "v(fb)")
    errors = measure.pfd_phase_error(waveform.crossings(t, ref, vdd / 2, "rise"),
                                     waveform.crossings(t, fb, vdd / 2, "rise"))
    before = errors[:SETTLE_CYCLES]
    after = errors[SETTLE_CYCLES:]
    # locked state, sampled half a reference period before the step
    at = edges[SETTLE_CYCLES] - TREF / 2
    state = {"vctrl": float(np.interp(at, t, signal(data, "v(vctrl)")[1])),
             "n1": float(np.interp(at, t, signal(data, "v(xfront.xlpf.n1)")[1]))}
    result = {"vlock_fit": vlock, "errors_before": before, "errors_after": after,
              "state": state, "cpu_s": cpu,
              "static_offset_ps": float(np.mean(before[-JUDGED_CYCLES:])) * 1e12}
    if step_cycles:
        result["lock_error_ps"] = measure.lock_error(after, JUDGED_CYCLES) * 1e12
    return result


# transistor runs

def transistor_body(corner, band, ref_wave, cp_en_at=None, enabled=False, enable_at=ENABLE_AT):
    """The whole deck; eq_en rises at enable_at, or is high throughout once enabled."""
    vdd = corner.vdd
    if enabled:
        eq_en = f"veqen eq_en 0 {vdd}\n"
    else:
        eq_en = f"veqen eq_en 0 pwl(0 0 {enable_at} 0 {enable_at + 50e-12} {vdd})\n"
    return (front_body(vdd, band, cp_en_at) + eq_en + thermometer(band, vdd) + nsel_sources(vdd) +
            f"vref refsrc 0 {ref_wave}\n"
            "xcg ref fb clkout nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 "
            "icp0 icp1 icp2 icp3 preset cp_en eq_en vdd 0 clockgen\n"
            f"cspine clkout 0 {SPINE_LOAD}\n")


def open_prerun(corner, band, vstart, phases):
    """Whole deck with the pump off, the filter and vcoarse started at vstart, through PRE_UPDATES updates.

    The filter floats as it does in lock, and the equalizer runs its first
    updates as it does once enabled. vcoarse starts where it settles in
    lock, at vctrl, rather than at vmid where the band search leaves it: its
    low-pass (64 us at tt) would otherwise carry it towards vctrl all
    through the short run, and the loop would track that ramp with a phase
    error of its own (some 40 ps at tt). eq_en rises PRE_ENABLE_AT after
    the operating point, so that the coarse hold switch, which joins
    vcoarse to vmid while eq_en is low, has no time to move either. The
    ring frequency over the last fb
    period is what the whole deck gives at this vctrl. Only the last
    PRE_SAVED of the run is kept, and the node voltages at its end start the
    short run. The reference's probe edge comes while cp_en holds the PFD in
    reset, so it cannot disturb the loop.
    """
    vdd = corner.vdd
    held = held_nodes(vdd, "xcg.xosc.", phases, {"vctrl": vstart, "n1": vstart, "vcoarse": vstart})
    state = initial_state(corner, "prerun", transistor_body(corner, band, "0", enable_at=PRE_ENABLE_AT), held)
    nodes = sorted(state)
    stop = PRE_ENABLE_AT + (PRE_UPDATES + 0.5) * TREF
    saved_from = stop - PRE_SAVED
    wave = f"pwl({pulse_train([saved_from + PROBE_EDGE], vdd)})"
    body = (transistor_body(corner, band, wave, enable_at=PRE_ENABLE_AT) + start_from(state, held) +
            ".control\n"
            f"option rshunt={TRAN_SHUNT:g} chgtol={CHGTOL:g}\n"
            f"tran 1p {stop:.12g} {saved_from:.12g} {MAX_STEP:.6g}\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            "wrdata wave.txt v(ref) v(fb) v(xcg.vctrl)\n"
            + sim.state_lines(nodes) +
            ".endc\n")
    folder, cpu = ngspice(corner, "prerun", corner.deck("transistor pre-run, pump off", body))
    end = sim.printed_state(folder, stop, nodes)
    data = waveform.read_wrdata(folder / sim.WAVE)
    t, fb = signal(data, "v(fb)")
    _, ref = signal(data, "v(ref)")
    rises = waveform.crossings(t, fb, vdd / 2, "rise")
    if len(rises) < 2:
        raise SimulationError(f"fb rose {len(rises)} times in the last {PRE_SAVED * 1e9:g} ns of the pre-run")
    ref_rises = waveform.crossings(t, ref, vdd / 2, "rise")
    if not len(ref_rises):
        raise SimulationError("the reference probe edge never reached the PFD")
    period = float(rises[-1] - rises[-2])
    return {"state": end, "stop": stop, "fb_last": float(rises[-1]), "fb_period": period,
            "frequency": DIVIDE / period, "vstart": vstart,
            "ref_delay": float(ref_rises[0] - saved_from - PROBE_EDGE), "cpu_s": cpu}


def locked_start(probe, curve, target, ratio):
    """The pre-run's end state with vctrl, n1 and vcoarse moved to the target, and when fb will next rise.

    The whole deck runs at a frequency that the tuning curve puts at some
    other vctrl, because its vctrl sits on the filter, its equalizer runs
    and vcoarse is not at vmid. Both filter nodes and vcoarse move by one
    step, so that vcoarse stays at vctrl and the ring reaches the target
    through both paths (gain Kf + Kc = (1 + ratio) Kf), which keeps the
    charge already on C2. Once moved, the ring runs at the target with the
    same share of its divider cycle left.
    """
    step = (invert(curve, target) - invert(curve, probe["frequency"])) / (1 + ratio)
    state = dict(probe["state"])
    for node in ("xcg.vctrl", "xcg.xfront.xlpf.n1", "xcg.xosc.vcoarse"):
        if node not in state:
            raise SimulationError(f"the pre-run printed no value for {node}")
        state[node] += step
    left = (probe["fb_last"] + probe["fb_period"] - probe["stop"]) / probe["fb_period"]
    period = DIVIDE / target
    fb_next = left * period
    while fb_next < MIN_LEAD:
        fb_next += period
    return start_from(state, {}), fb_next, step


def transistor_run(corner, band, start, fb_next, ref_delay, cycles, name, phase_error, chgtol=CHGTOL,
                   started=None):
    """The whole deck from a locked start, whose next fb edge at fb_next comes phase_error late."""
    vdd = corner.vdd
    first = fb_next - phase_error - ref_delay
    edges = [first + k * TREF for k in range(cycles + 1)]
    stop = edges[-1] + 0.5e-9
    vectors = ["v(ref)", "v(fb)", "v(clkout)", "v(xcg.vctrl)", "v(xcg.xfront.xlpf.n1)", "i(vdd)"]
    vectors += [f"v(xcg.xosc.veq{n})" for n in range(5)]
    # The pump is enabled after the fb edge before the first reference edge,
    # so that edge cannot start a down pulse.
    body = transistor_body(corner, band, f"pwl({pulse_train(edges, vdd)})", first - 1e-9, enabled=True) + \
        start + control(stop, MAX_STEP, vectors, chgtol)
    began = time.time()
    data, cpu = ngspice(corner, name, corner.deck(f"transistor loop, {cycles} reference cycles", body), stop,
                        started)
    wall = time.time() - began

    t, ref = signal(data, "v(ref)")
    _, fb = signal(data, "v(fb)")
    _, clk = signal(data, "v(clkout)")
    _, vctrl = signal(data, "v(xcg.vctrl)")
    _, n1 = signal(data, "v(xcg.xfront.xlpf.n1)")
    _, supply = signal(data, "i(vdd)")
    ref_edges = waveform.crossings(t, ref, vdd / 2, "rise")[:cycles]
    fb_edges = waveform.crossings(t, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > first - TREF / 2]
    window = (ref_edges[0], ref_edges[0] + cycles * TREF)
    errors = measure.pfd_phase_error(ref_edges, fb_edges)
    in_window = fb_edges[(fb_edges > window[0] - TREF / 2) & (fb_edges < window[1] - TREF / 2)]
    clk_edges = waveform.crossings(t, clk, vdd / 2, "rise", window)
    duty = measure.duty(t, clk, vdd / 2, window)

    # Charge each PFD pulse put on the filter, from mid-cycle to mid-cycle.
    # R only moves charge between C1 and C2, so their sum counts the pump.
    c1, c2 = 40e-12 * corner.cscale, 1.5e-12 * corner.cscale
    quiet = np.append(ref_edges - TREF / 2, ref_edges[-1] + TREF / 2)
    held = c1 * np.interp(quiet, t, n1) + c2 * np.interp(quiet, t, vctrl)
    charge = np.diff(held)
    try:
        spur = measure.spur_dbc(clk_edges, FREF)
    except waveform.WaveformError as failure:
        spur = None
        note(f"run {name}: no spur figure, {failure}")
    return {
        "errors": errors, "charge": charge, "fb_count": len(in_window), "clk_count": len(clk_edges),
        "clk_edges": clk_edges,
        "duty_min_pct": duty.minimum, "duty_max_pct": duty.maximum, "spur_dbc": spur,
        "power_mw": measure.power_mw(t, supply, vdd, window),
        "cpu_s": cpu, "wall_s": wall, "window": window,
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


def note(text):
    print(f"# {text}".replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def lock_in(corner, target):
    """Band counts, then the transistor pre-run beside the tuning points and the settling run up to its step.

    The pre-run starts the filter and vcoarse at the lock voltage that the
    band count and both gains predict, since the tuning curve is not known
    yet. The behavioural runs use the tuning curve as it stands once the
    coarse path has settled (settled_curve). The whole settling run is left
    to go beside the transistor runs.
    """
    began = time.time()
    vmid = corner.vdd / 2
    phases, at_mid, band, (fine, coarse), ring_cpu = band_counts(corner, target)
    ratio = coarse / fine
    fast_guess = lock_guess(corner, at_mid[band], fine, target)
    settled_guess = lock_guess(corner, at_mid[band], fine + coarse, target)

    def curve_and_lock():
        # The curve and the run to the step take less time than the pre-run
        # beside them, so they leave the kept slots to the pre-runs.
        with sim.yielding():
            curve, tune_cpu = tuning_curve(corner, phases, band, fast_guess, target)
            settled, move = settled_curve(curve, vmid, ratio, target)
            return curve, settled, move, tune_cpu, settle(corner, band, settled, target, name="locked",
                                                          step_cycles=0)

    (curve, settled, move, tune_cpu, locked), probe = sim.together([
        curve_and_lock, lambda: open_prerun(corner, band, settled_guess, phases)])
    vlock = invert(curve, target)
    start, fb_next, step = locked_start(probe, curve, target, ratio)
    note(f"run tuning: band {band} chosen from counts at vmid on the ring's working-copy loads, "
         + ", ".join(f"band {b} {f / 1e6:.2f} MHz" for b, f in sorted(at_mid.items())))
    note(f"run tuning: band {band} on the working copies, Kf {fine / 1e6:.1f} MHz/V from vctrl and Kc "
         f"{coarse / 1e6:.1f} MHz/V from vcoarse ({GAIN_STEP * 1e3:g} mV above vmid), Kc/Kf {ratio:.3f}")
    note("run tuning: " + ", ".join(f"{v:.4f} V {f / 1e6:.3f} MHz" for v, f in sorted(curve.items()))
         + f" with vcoarse at vmid; lock at {vlock:.4f} V, and at {vlock + move:.4f} V once vcoarse has "
         "followed vctrl")
    note(f"run tuning: {len(at_mid) + 2 + len(curve)} points, CPU {ring_cpu + tune_cpu:.0f} s")
    note(f"run locked (the settling run up to its step, on the settled curve): CPU {locked['cpu_s']:.0f} s, "
         f"locked vctrl {(locked['state']['vctrl'] - vlock - move) * 1e3:+.3f} mV from the fit, static offset "
         f"{locked['static_offset_ps']:.2f} ps")
    note(f"run prerun (every block on transistors, pump off, {PRE_UPDATES} equalizer updates, filter and "
         f"vcoarse started at {settled_guess:.4f} V from the band count and both gains): ring at "
         f"{probe['frequency'] / 1e6:.3f} MHz over the last fb period, so vctrl, n1 and vcoarse move "
         f"{step * 1e3:+.3f} mV for the short run (vctrl {probe['state']['xcg.vctrl'] + step:.4f} V), whose next fb edge is due {fb_next * 1e9:.4f} ns after its "
         f"start; reference delay {probe['ref_delay'] * 1e12:.1f} ps, CPU {probe['cpu_s']:.0f} s; all of the "
         f"above in {time.time() - began:.0f} s of wall time")
    return band, settled, locked, probe, start, fb_next


def settle_note(settled, locked):
    note("run settle (behavioural ring and divider fitted to the tuning runs, PFD, pump, bias "
         f"and filter on transistors): locked at vctrl {settled['state']['vctrl']:.5f} V, "
         f"n1 {settled['state']['n1']:.5f} V ({(settled['state']['vctrl'] - locked['state']['vctrl']) * 1e6:+.1f} "
         f"uV from run locked), static offset {settled['static_offset_ps']:.2f} ps, "
         f"{PHASE_STEP * 1e12:.0f} ps step, then errors "
         + " ".join(f"{e * 1e12:.1f}" for e in settled["errors_after"][::8]) + " ps every 8 cycles, "
         f"CPU {settled['cpu_s']:.0f} s")


def step_agreement(corner, band, curve, settled):
    """The model's response to the settling run's step, from the same tuning curve and a pump run at lock."""
    if "SIGNOFF_DIR" in os.environ:
        step_corner = modelbench.Corner.from_signoff()
    else:
        step_corner = modelbench.Corner.standalone(corner.name, corner.workdir)
    params = modelbench.step_params(step_corner, band, curve, DIVIDE)
    # the model holds no static offset, so the run's own is taken off first
    agreement = model.step_agreement(params, settled["errors_after"], PHASE_STEP, DIVIDE, band,
                                     offset=settled["static_offset_ps"] * 1e-12)
    predicted = model.step_errors(params, PHASE_STEP, len(settled["errors_after"]), DIVIDE, band)
    return params, agreement, predicted


def run_loop(corner):
    target = DIVIDE * FREF
    band, curve, locked, probe, start, fb_next = lock_in(corner, target)

    # In lock, the first fb edge carries the settling run's static offset. The
    # short run is the longest, so the whole settling run waits until it holds
    # its slot, and it and the model's pump run leave the kept slots to the
    # other corners' pre-runs and short runs.
    started = threading.Event()

    def short_run():
        try:
            return transistor_run(corner, band, start, fb_next, probe["ref_delay"], SHORT_CYCLES, "short",
                                  locked["static_offset_ps"] * 1e-12, started=started)
        finally:
            started.set()

    def settle_and_model():
        started.wait()
        with sim.yielding():
            settled = settle(corner, band, curve, target)
            return settled, step_agreement(corner, band, curve, settled)

    (settled, (params, agreement, predicted)), short = sim.together([settle_and_model, short_run])
    settle_note(settled, locked)
    note(f"lock_error_ps from run settle, last {JUDGED_CYCLES} of {STEP_CYCLES} cycles after the step")
    figure("lock_error_ps", settled["lock_error_ps"])
    note(f"run step_pump: Icp {params['icp_a'] * 1e6:.2f} uA at lock (code {model.PUMP_CODES[band]}), "
         "model errors " + " ".join(f"{e * 1e12:.1f}" for e in predicted[::8]) + " ps every 8 cycles")
    note("step_agree_pct from run settle against the phase-domain model, static offset taken off")
    figure("step_agree_pct", agreement)

    errors = short["errors"]
    gain = pump_gain(errors, short["charge"])
    note(f"run short ({SHORT_CYCLES} reference cycles, every block on transistors, started in lock): "
         "errors " + " ".join(f"{e * 1e12:.1f}" for e in errors) + " ps, pump charge "
         + " ".join(f"{q * 1e15:.3f}" for q in short["charge"]) + " fC")
    note(f"run short: {short['fb_count']} fb edges, {short['clk_count']} output edges, veq "
         + " ".join(f"{v:.1f}" for v in short["veq_mv"]) + f" mV at the end, "
         f"CPU {short['cpu_s']:.0f} s, wall {short['wall_s']:.0f} s")
    note("held_error_ps, fb_count, pump_gain_ua, power_mw, duty_min_pct, duty_max_pct and spur_dbc "
         "from run short")
    figure("held_error_ps", held_error(errors) * 1e12)
    figure("fb_count", short["fb_count"])
    figure("pump_gain_ua", gain * 1e6)
    figure("power_mw", short["power_mw"])
    figure("duty_min_pct", short["duty_min_pct"])
    figure("duty_max_pct", short["duty_max_pct"])
    if short["spur_dbc"] is not None:
        figure("spur_dbc", short["spur_dbc"])

    wrong = []
    if len(errors) != SHORT_CYCLES:
        wrong.append(f"{len(errors)} phase errors where {SHORT_CYCLES} were due")
    if short["fb_count"] != SHORT_CYCLES:
        wrong.append(f"fb rose {short['fb_count']} times in {SHORT_CYCLES} reference cycles")
    expected_edges = SHORT_CYCLES * DIVIDE * 5
    if abs(short["clk_count"] - expected_edges) > 1:
        wrong.append(f"{short['clk_count']} output edges where {expected_edges} were due")
    if not gain > 0:
        wrong.append(f"the pump's charge falls as fb gets later ({gain * 1e6:.2f} uA)")
    for line in wrong:
        print(f"error: {line}", file=sys.stderr)
    return 1 if wrong else 0


def held_error(errors):
    """Largest PFD phase error of a run started in lock (s)."""
    if not len(errors):
        raise SimulationError("no phase error was measured")
    return float(np.max(np.abs(errors)))


def run_full(corner, cycles):
    """The whole transistor deck over the full run, with its CPU time."""
    target = DIVIDE * FREF
    band, curve, locked, probe, start, fb_next = lock_in(corner, target)
    def settle_yielding():
        with sim.yielding():
            return settle(corner, band, curve, target)

    settled, result = sim.together([
        settle_yielding,
        lambda: transistor_run(corner, band, start, fb_next, probe["ref_delay"], cycles, "full",
                               locked["static_offset_ps"] * 1e-12 + PHASE_STEP)])
    errors = result["errors"]
    summary = {
        "corner": corner.name, "cycles": cycles, "max_step_ps": MAX_STEP * 1e12,
        "cpu_s": result["cpu_s"], "prerun_cpu_s": probe["cpu_s"], "wall_s": result["wall_s"],
        "lock_error_ps": measure.lock_error(errors, JUDGED_CYCLES) * 1e12,
        "errors_ps": [e * 1e12 for e in errors],
        "power_mw": result["power_mw"], "duty_min_pct": result["duty_min_pct"],
        "duty_max_pct": result["duty_max_pct"], "spur_dbc": result["spur_dbc"],
        "veq_mv": result["veq_mv"],
        "settle_lock_error_ps": settled["lock_error_ps"], "band": band,
    }
    (corner.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    for name in ("cpu_s", "lock_error_ps", "power_mw", "duty_min_pct", "duty_max_pct"):
        figure(name, summary[name])
    return 0


def short_figures(short):
    figures = {"held_error_ps": held_error(short["errors"]) * 1e12,
               "fb_count": short["fb_count"],
               "pump_gain_ua": pump_gain(short["errors"], short["charge"]) * 1e6,
               "power_mw": short["power_mw"],
               "duty_min_pct": short["duty_min_pct"], "duty_max_pct": short["duty_max_pct"],
               "cpu_s": short["cpu_s"]}
    if short["spur_dbc"] is not None:
        figures["spur_dbc"] = short["spur_dbc"]
    return figures


def run_chgtol(corner, candidate):
    """Every figure that the transistor runs feed, at the bench's charge tolerance and at candidate.

    Both settling runs start from the same fit, and both short runs from the
    same locked state and pre-run.
    """
    target = DIVIDE * FREF
    band, curve, locked, probe, start, fb_next = lock_in(corner, target)
    phase_error = locked["static_offset_ps"] * 1e-12
    settled, trial_settle, reference, trial = sim.together([
        lambda: settle(corner, band, curve, target),
        lambda: settle(corner, band, curve, target, candidate, "settle_candidate"),
        lambda: transistor_run(corner, band, start, fb_next, probe["ref_delay"], SHORT_CYCLES, "short",
                               phase_error),
        lambda: transistor_run(corner, band, start, fb_next, probe["ref_delay"], SHORT_CYCLES,
                               "short_candidate", phase_error, candidate)])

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


def run_settle_step(corner, candidates):
    """The settling run's figures at its largest step and at each candidate, from the same tuning curve."""
    target = DIVIDE * FREF
    phases, at_mid, band, (fine, coarse), _ = band_counts(corner, target)
    curve, _ = tuning_curve(corner, phases, band, lock_guess(corner, at_mid[band], fine, target), target)
    curve, _ = settled_curve(curve, corner.vdd / 2, coarse / fine, target)
    steps = [SETTLE_MAX_STEP] + list(candidates)
    runs = sim.together([
        lambda step=step: settle(corner, band, curve, target, name=f"settle_{step * 1e12:g}ps", max_step=step)
        for step in steps])
    present = runs[0]
    rows = {"max_step_ps": [step * 1e12 for step in steps],
            "lock_error_ps": [run["lock_error_ps"] for run in runs],
            "static_offset_ps": [run["static_offset_ps"] for run in runs],
            "locked_vctrl_v": [run["state"]["vctrl"] for run in runs],
            "cpu_s": [run["cpu_s"] for run in runs],
            "error_shift_max_ps": [1e12 * float(max(np.abs(run["errors_before"] - present["errors_before"]).max(),
                                                    np.abs(run["errors_after"] - present["errors_after"]).max()))
                                   for run in runs]}
    (corner.workdir / "settle_step.json").write_text(json.dumps(rows, indent=1))
    for name, values in rows.items():
        print(f"{name:20s} " + " ".join(f"{value:12.6g}" for value in values), flush=True)
    return 0


def run_open(corner, updates):
    """The pre-run's open loop over more updates: the ring and the mean of veq[4:0] over each fb period."""
    target = DIVIDE * FREF
    vdd = corner.vdd
    phases, at_mid, band, (fine, coarse), _ = band_counts(corner, target)
    vstart = lock_guess(corner, at_mid[band], fine + coarse, target)
    held = held_nodes(vdd, "xcg.xosc.", phases, {"vctrl": vstart, "n1": vstart, "vcoarse": vstart})
    body = transistor_body(corner, band, "0", enable_at=PRE_ENABLE_AT)
    state = initial_state(corner, "open", body, held)
    stop = PRE_ENABLE_AT + (updates + 0.5) * TREF
    vectors = ["v(fb)", "v(xcg.vmid)", "v(xcg.vctrl)"] + [f"v(xcg.xosc.veq{n})" for n in range(5)]
    data, cpu = ngspice(corner, "open", corner.deck("open loop from the pre-run's start", body + start_from(
        state, held) + control(stop, MAX_STEP, vectors)), stop)
    t, fb = signal(data, "v(fb)")
    rises = waveform.crossings(t, fb, vdd / 2, "rise")
    if len(rises) < 2:
        raise SimulationError(f"fb rose {len(rises)} times in {stop * 1e9:.1f} ns")
    spans = list(zip(rises[:-1], rises[1:]))

    def means(name):
        tv, v = signal(data, name)
        return np.array([np.mean(v[(tv > a) & (tv < b)]) for a, b in spans])
    veq = np.mean([means(f"v(xcg.xosc.veq{n})") for n in range(5)], axis=0) - means("v(xcg.vmid)")
    note(f"run open: band {band}, vctrl, n1 and vcoarse started at {vstart:.4f} V, eq_en at "
         f"{PRE_ENABLE_AT * 1e12:g} ps, pump off, {updates} updates, CPU {cpu:.0f} s")
    print("ring_mhz " + " ".join(f"{DIVIDE / (b - a) / 1e6:.3f}" for a, b in spans), flush=True)
    print("veq_mean_from_vmid_mv " + " ".join(f"{v * 1e3:+.2f}" for v in veq), flush=True)
    print("vctrl_mv " + " ".join(f"{v * 1e3:.2f}" for v in means("v(xcg.vctrl)")), flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["loop", "full", "chgtol", "settle-step", "open"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--cycles", type=int, default=STEP_CYCLES)
    parser.add_argument("--updates", type=int, default=8, help="equalizer updates of the open loop (open)")
    parser.add_argument("--candidate", type=float, default=1e-17, help="charge tolerance to compare (chgtol)")
    parser.add_argument("--steps", default="2e-12,8e-12,20e-12",
                        help="largest steps to compare with the settling run's own (settle-step)")
    args = parser.parse_args(argv)
    sim.PRIORITY = True
    if args.corner:
        corner = sim.Corner.standalone(args.corner, ROOT / "build" / f"loop-{args.bench}" / args.corner, CELLS, LEVELS)
    elif "SIGNOFF_DIR" in os.environ:
        corner = sim.Corner.from_signoff(LEVELS)
    else:
        parser.error("give --corner outside signoff")
    try:
        if args.bench == "loop":
            return run_loop(corner)
        if args.bench == "chgtol":
            return run_chgtol(corner, args.candidate)
        if args.bench == "open":
            return run_open(corner, args.updates)
        if args.bench == "settle-step":
            return run_settle_step(corner, [float(step) for step in args.steps.split(",")])
        return run_full(corner, args.cycles)
    except (SimulationError, waveform.WaveformError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
