"""Closed-loop benches of clockgen at one corner.

    python3 -m clockgen.loopbench loop              under signoff, as a command bench
    python3 -m clockgen.loopbench loop --corner tt  outside signoff
    python3 -m clockgen.loopbench full --corner tt  the whole transistor loop over 64 cycles
"""
import argparse
import json
import math
import os
import pathlib
import sys
import time

import numpy as np

from clockgen import deck as corner_deck
from clockgen import measure, sim, waveform
from clockgen.sim import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["pfd", "cp", "cp_amp", "bias", "lpf", "ring_stage", "dvvc", "avg",
         "phigen", "div678", "edge_det", "pulse_comb", "outbuf"]
LEVELS = ["ring", "mult", "equalizer", "clockgen"]

FREF = 125e6
TREF = 1.0 / FREF
DIVIDE = 8
NSEL = {6: (0, 0), 7: (1, 0), 8: (0, 1)}
# Kv is about 0.9 f per volt in every band (ring bench), so Kv/N is about
# 115 MHz/V at every N and one pump code serves every band: 5 x 2.75 uA.
ICP_CODE = 5
PHASE_STEP = 100e-12
SPINE_LOAD = 200e-15

# tuning runs
TUNE_SETTLE = 4.5e-9
TUNE_STOP = 10e-9
REFINE_POINTS = 3
BAND_STEP = 1.19

# behavioural settling run
SETTLE_CYCLES = 32
STEP_CYCLES = 64
JUDGED_CYCLES = 16

# transistor runs
ENABLE_AT = 1e-9
FIRST_EDGE_AFTER = 4e-9
PRE_STOP = 15e-9
PROBE_EDGE = 14e-9
SHORT_CYCLES = 10
MAX_STEP = 4e-12
MIN_ERROR_SPREAD = 2e-12
OP_SHUNTS = (1e10, 1e9)
TRAN_SHUNT = 1e12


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


def control(stop, max_step, vectors):
    names = " ".join(vectors)
    return (".control\n"
            f"option rshunt={TRAN_SHUNT:g} chgtol=1e-19\n"
            f"save {names}\n"
            f"tran 1p {stop:.12g} 0 {max_step:.6g} uic\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata wave.txt {names}\n"
            ".endc\n")


def initial_state(corner, name, body, clamps):
    """Node voltages of the operating point with the given nodes held.

    The dynamic TSPC nodes and the equalizer's capacitors float at DC, so the
    operating point needs a leak on every node. That leak would discharge
    those nodes in the transient, so the transient starts from these values
    with uic and a far smaller leak. The ring is held by one phase pair,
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


def icp_sources(vdd):
    return "".join(f"vicp{bit} icp{bit} 0 {vdd if ICP_CODE >> bit & 1 else 0}\n"
                   for bit in range(4))


def pulse_train(edges, vdd, rise=20e-12, high=None):
    """PWL of a clock whose rising edges start at the given times (50% duty)."""
    high = TREF / 2 if high is None else high
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + rise, vdd), (edge + high, vdd), (edge + high + rise, 0.0)]
    return " ".join(f"{t:.15g} {v:.6g}" for t, v in points)


# tuning curve

def tune_point(corner, band, vctrl, tag, stop=TUNE_STOP):
    vdd = corner.vdd
    name = f"tune_b{band}_{tag}"
    body = (f"vdd vdd 0 {vdd}\n"
            f"vc vctrl 0 {vctrl:.6f}\n"
            f"vmid vmidsrc 0 {vdd / 2}\nrmid vmidsrc vmid 5k\n"
            f"veq eq_en 0 0\n"
            + thermometer(band, vdd) + nsel_sources(vdd) +
            "xosc vctrl vmid eq_en nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 fb clkout vdd 0 clockgen_osc\n"
            f"cspine clkout 0 {SPINE_LOAD}\n")
    kick = ring_kick(vdd, "xosc.")
    state = initial_state(corner, name, body, kick)
    body += start_from(state, kick) + control(stop, 2e-12, ["v(xosc.ph0)"])
    data, _ = ngspice(corner, name, corner.deck("tuning point", body), stop)
    t, v = signal(data, "v(xosc.ph0)")
    edges = waveform.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges > TUNE_SETTLE]
    if len(edges) < 4:
        raise SimulationError(f"ring does not oscillate at band {band}, vctrl {vctrl:.3f} V")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def ring_kick(vdd, prefix):
    """Start the ring from one phase high and its complement low.

    The DVVCs' window latches start closed, as they must for the
    equalizer's first update.
    """
    held = {f"{prefix}ph0": vdd, f"{prefix}ph5": 0.0}
    held.update({f"{prefix}xeq.window_b{n}": vdd for n in range(5)})
    return held


def tuning_curve(corner, target):
    """Pick the band as the search would, then measure its curve around lock."""
    vdd = corner.vdd
    low, mid, high = 0.2, vdd / 2, vdd - 0.2
    at_mid = {}
    band = 3
    for _ in range(4):
        if band not in at_mid:
            at_mid[band] = tune_point(corner, band, mid, "mid")
        step = round(math.log(at_mid[band] / target) / math.log(BAND_STEP))
        step = max(-1, min(1, step))
        following = min(7, max(0, band + step))
        if following == band or following in at_mid:
            break
        band = following
    # the neighbour on the target's side, since a step search can stop one short
    neighbour = band - 1 if at_mid[band] < target else band + 1
    if 0 <= neighbour <= 7 and neighbour not in at_mid:
        at_mid[neighbour] = tune_point(corner, neighbour, mid, "mid")
    band = min(at_mid, key=lambda b: abs(at_mid[b] - target))

    curve = {mid: at_mid[band]}
    curve[low] = tune_point(corner, band, low, "low")
    curve[high] = tune_point(corner, band, high, "high")
    if not min(curve.values()) <= target <= max(curve.values()):
        raise SimulationError(f"band {band} does not reach {target / 1e6:.1f} MHz: "
                              + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz" for v, f in sorted(curve.items())))
    # secant steps until a measured point lies within a millivolt of lock
    for step in range(REFINE_POINTS):
        estimate = invert(curve, target)
        if min(abs(estimate - v) for v in curve) < 1e-3:
            break
        curve[estimate] = tune_point(corner, band, estimate, f"near{step}")
    return band, at_mid, curve


def invert(curve, target):
    """vctrl where the piecewise-linear tuning curve meets the target."""
    volts = sorted(curve)
    freqs = [curve[v] for v in volts]
    for (v0, f0), (v1, f1) in zip(zip(volts, freqs), zip(volts[1:], freqs[1:])):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise SimulationError("the tuning curve is not monotonic around the target")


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


def front_body(vdd, cp_en_at):
    """Supplies, pump controls and the reference's source resistor; cp_en rises at cp_en_at."""
    if cp_en_at is None:
        cp_en = "vcpen cp_en 0 0\n"
    else:
        cp_en = f"vcpen cp_en 0 pwl(0 0 {cp_en_at:.6g} 0 {cp_en_at + 50e-12:.6g} {vdd})\n"
    return (f"vdd vdd 0 {vdd}\n"
            "vpreset preset 0 0\n" + cp_en + icp_sources(vdd) +
            "rref refsrc ref 1k\n")


def settle(corner, curve, target):
    vdd = corner.vdd
    vlock = invert(curve, target)
    first = 2e-9
    edges = [first + k * TREF for k in range(SETTLE_CYCLES)]
    edges += [first + k * TREF - PHASE_STEP for k in range(SETTLE_CYCLES, SETTLE_CYCLES + STEP_CYCLES + 1)]
    stop = edges[-1] + TREF / 2
    # the first fb edge meets the first reference edge at the PFD
    phase0 = -(first + 30e-12) * target / DIVIDE
    body = (front_body(vdd, ENABLE_AT) +
            f"vref refsrc 0 pwl({pulse_train(edges, vdd)})\n"
            "xfront ref fb vctrl vmid preset cp_en icp0 icp1 icp2 icp3 vdd 0 clockgen_front\n"
            "xosc vctrl fb vdd 0 osc_behav\n"
            + behavioural_osc(curve))
    held = {"vctrl": vlock, "xfront.xlpf.n1": vlock, "xosc.phase": phase0}
    start = initial_state(corner, "settle", body, held)
    body += start_from(start, held) + \
        control(stop, MAX_STEP, ["v(ref)", "v(fb)", "v(vctrl)", "v(xfront.xlpf.n1)"])
    data, cpu = ngspice(corner, "settle", corner.deck("behavioural settling run", body), stop)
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
    return {"vlock_fit": vlock, "errors_before": before, "errors_after": after,
            "state": state, "cpu_s": cpu,
            "lock_error_ps": measure.lock_error(after, JUDGED_CYCLES) * 1e12,
            "static_offset_ps": float(np.mean(before[-JUDGED_CYCLES:])) * 1e12}


# transistor runs

def transistor_body(corner, band, ref_wave, cp_en_at=None):
    vdd = corner.vdd
    eq_en = f"veqen eq_en 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 50e-12} {vdd})\n"
    return (front_body(vdd, cp_en_at) + eq_en + thermometer(band, vdd) + nsel_sources(vdd) +
            f"vref refsrc 0 {ref_wave}\n"
            "xcg ref fb clkout nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 "
            "icp0 icp1 icp2 icp3 preset cp_en eq_en vdd 0 clockgen\n"
            f"cspine clkout 0 {SPINE_LOAD}\n")


def locked_start(corner, band, locked):
    """Operating point with the filter at its locked state, then the ring kicked."""
    held = {"xcg.vctrl": locked["vctrl"], "xcg.xfront.xlpf.n1": locked["n1"]}
    held.update(ring_kick(corner.vdd, "xcg.xosc."))
    state = initial_state(corner, "transistor", transistor_body(corner, band, "0"), held)
    return start_from(state, held)


def first_fb_edge(corner, band, start):
    """Pre-run: when fb first rises, and how late the reference reaches the PFD."""
    vdd = corner.vdd
    wave = f"pwl({pulse_train([PROBE_EDGE], vdd)})"
    body = transistor_body(corner, band, wave) + start + \
        control(PRE_STOP, MAX_STEP, ["v(ref)", "v(fb)"])
    data, cpu = ngspice(corner, "prerun", corner.deck("transistor pre-run", body), PRE_STOP)
    t, fb = signal(data, "v(fb)")
    _, ref = signal(data, "v(ref)")
    rises = waveform.crossings(t, fb, vdd / 2, "rise")
    rises = rises[(rises > FIRST_EDGE_AFTER) & (rises < PROBE_EDGE)]
    if not len(rises):
        raise SimulationError("fb never rose in the pre-run")
    ref_rises = waveform.crossings(t, ref, vdd / 2, "rise")
    if not len(ref_rises):
        raise SimulationError("the reference probe edge never reached the PFD")
    return float(rises[0]), float(ref_rises[0] - PROBE_EDGE), cpu


def transistor_run(corner, band, locked, cycles, name, phase_error):
    """The whole deck from the locked state, with its first fb edge phase_error late."""
    vdd = corner.vdd
    initial = locked_start(corner, band, locked)
    fb_first, ref_delay, pre_cpu = first_fb_edge(corner, band, initial)
    first = fb_first - phase_error - ref_delay
    edges = [first + k * TREF for k in range(cycles + 1)]
    stop = edges[-1] + 0.5e-9
    vectors = ["v(ref)", "v(fb)", "v(clkout)", "v(xcg.vctrl)", "v(xcg.xfront.xlpf.n1)", "i(vdd)"]
    vectors += [f"v(xcg.xosc.veq{n})" for n in range(5)]
    # The pump is enabled after the fb edge before the first reference edge,
    # so that edge cannot start a down pulse.
    body = transistor_body(corner, band, f"pwl({pulse_train(edges, vdd)})", first - 1e-9) + initial + \
        control(stop, MAX_STEP, vectors)
    began = time.time()
    data, cpu = ngspice(corner, name, corner.deck(f"transistor loop, {cycles} reference cycles", body), stop)
    wall = time.time() - began

    t, ref = signal(data, "v(ref)")
    _, fb = signal(data, "v(fb)")
    _, clk = signal(data, "v(clkout)")
    _, vctrl = signal(data, "v(xcg.vctrl)")
    _, n1 = signal(data, "v(xcg.xfront.xlpf.n1)")
    _, supply = signal(data, "i(vdd)")
    ref_edges = waveform.crossings(t, ref, vdd / 2, "rise")[:cycles]
    fb_edges = waveform.crossings(t, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > FIRST_EDGE_AFTER]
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
        "duty_min_pct": duty.minimum, "duty_max_pct": duty.maximum, "spur_dbc": spur,
        "power_mw": measure.power_mw(t, supply, vdd, window),
        "cpu_s": cpu, "prerun_cpu_s": pre_cpu, "wall_s": wall, "window": window,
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


def run_loop(corner):
    target = DIVIDE * FREF
    band, at_mid, curve = tuning_curve(corner, target)
    note(f"run tuning: band {band} chosen from counts at vmid "
         + ", ".join(f"band {b} {f / 1e6:.2f} MHz" for b, f in sorted(at_mid.items())))
    note("run tuning: " + ", ".join(f"{v:.4f} V {f / 1e6:.3f} MHz" for v, f in sorted(curve.items())))

    locked = settle(corner, curve, target)
    note("run settle (behavioural ring and divider fitted to the tuning runs, PFD, pump, bias "
         f"and filter on transistors): locked at vctrl {locked['state']['vctrl']:.5f} V, "
         f"n1 {locked['state']['n1']:.5f} V, static offset {locked['static_offset_ps']:.2f} ps, "
         f"{PHASE_STEP * 1e12:.0f} ps step, then errors "
         + " ".join(f"{e * 1e12:.1f}" for e in locked["errors_after"][::8]) + " ps every 8 cycles")
    note(f"lock_error_ps from run settle, last {JUDGED_CYCLES} of {STEP_CYCLES} cycles after the step")
    figure("lock_error_ps", locked["lock_error_ps"])

    # in lock: the first fb edge carries the settling run's static offset
    short = transistor_run(corner, band, locked["state"], SHORT_CYCLES, "short",
                           locked["static_offset_ps"] * 1e-12)
    errors = short["errors"]
    gain = pump_gain(errors, short["charge"])
    note(f"run short ({SHORT_CYCLES} reference cycles, every block on transistors, started in lock): "
         "errors " + " ".join(f"{e * 1e12:.1f}" for e in errors) + " ps, pump charge "
         + " ".join(f"{q * 1e15:.3f}" for q in short["charge"]) + " fC")
    note(f"run short: {short['fb_count']} fb edges, {short['clk_count']} output edges, veq "
         + " ".join(f"{v:.1f}" for v in short["veq_mv"]) + f" mV at the end, CPU {short['cpu_s']:.0f} s")
    note("fb_count, pump_gain_ua, power_mw, duty_min_pct, duty_max_pct and spur_dbc from run short")
    figure("fb_count", short["fb_count"])
    figure("pump_gain_ua", gain * 1e6)
    figure("power_mw", short["power_mw"])
    figure("duty_min_pct", short["duty_min_pct"])
    figure("duty_max_pct", short["duty_max_pct"])
    if short["spur_dbc"] is not None:
        figure("spur_dbc", short["spur_dbc"])

    wrong = []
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


def run_full(corner, cycles):
    """The whole transistor deck over the full run, with its CPU time."""
    target = DIVIDE * FREF
    band, _, curve = tuning_curve(corner, target)
    locked = settle(corner, curve, target)
    result = transistor_run(corner, band, locked["state"], cycles, "full",
                            locked["static_offset_ps"] * 1e-12 + PHASE_STEP)
    errors = result["errors"]
    summary = {
        "corner": corner.name, "cycles": cycles, "max_step_ps": MAX_STEP * 1e12,
        "ngspice": "stock" if os.environ.get("FARM_NGSPICE") == "0" else "session",
        "cpu_s": result["cpu_s"], "prerun_cpu_s": result["prerun_cpu_s"], "wall_s": result["wall_s"],
        "lock_error_ps": measure.lock_error(errors, JUDGED_CYCLES) * 1e12,
        "errors_ps": [e * 1e12 for e in errors],
        "power_mw": result["power_mw"], "duty_min_pct": result["duty_min_pct"],
        "duty_max_pct": result["duty_max_pct"], "spur_dbc": result["spur_dbc"],
        "veq_mv": result["veq_mv"],
        "settle_lock_error_ps": locked["lock_error_ps"], "band": band,
    }
    (corner.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    for name in ("cpu_s", "lock_error_ps", "power_mw", "duty_min_pct", "duty_max_pct"):
        figure(name, summary[name])
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["loop", "full"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--cycles", type=int, default=STEP_CYCLES)
    args = parser.parse_args(argv)
    if args.corner:
        corner = sim.Corner.standalone(args.corner, ROOT / "build" / f"loop-{args.bench}" / args.corner, CELLS, LEVELS)
    elif "SIGNOFF_DIR" in os.environ:
        corner = sim.Corner.from_signoff(LEVELS)
    else:
        parser.error("give --corner outside signoff")
    try:
        if args.bench == "loop":
            return run_loop(corner)
        return run_full(corner, args.cycles)
    except (SimulationError, waveform.WaveformError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
