"""Ring tuning range over every band, the ring on its working-copy loads.

    python3 -m clockgen.ringbench              under signoff, as a command bench
    python3 -m clockgen.ringbench --corner tt  outside signoff
"""
import argparse
import os
import pathlib
import sys

import numpy as np

from clockgen import sim, waveform
from clockgen.sim import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["ring_stage", "edge_det"]
LEVELS = ["ring", "clockgen", "ring_loads"]

BANDS = range(8)
ENDS = ("lo", "hi")
WINDOW_MARGIN = 0.2

# kick run
KICK_BAND = 0
KICK_CYCLES = 8
KICK_PERIOD = 0.6e-9
KICK_TAIL = 2e-9
STATE = "state.txt"

# counted cycles
SKIP_RISES = 1
COUNTED = 3
BAND_STEP = 1.21
WINDOW_RATIO = 1.35
STOP_MARGIN = 1.1
MAX_STEP = 4e-12
STEPS_PER_CYCLE = 60
ATTEMPTS = 3

SOURCES = {"vdd", "ring_vdd", "vctrl", "vmid", "vcoarse"} | {f"th{k}" for k in range(1, 8)}
PHASES = [f"ph{k}" for k in range(10)]


def vctrl(corner, end):
    """vctrl at an end of the window ("lo", "mid", "hi"), or the given voltage."""
    if not isinstance(end, str):
        return float(end)
    return {"lo": WINDOW_MARGIN, "mid": corner.vdd / 2, "hi": corner.vdd - WINDOW_MARGIN}[end]


def body(corner, band, end, coarse=None):
    """The ring on its working copies; vcoarse sits at vmid, as in the band search, unless given."""
    vdd = corner.vdd
    thermometer = "".join(f"vth{k} th{k} 0 {vdd if k <= band else 0}\n" for k in range(1, 8))
    phases = " ".join(PHASES)
    veq = " ".join(f"veq{n}" for n in range(5))
    th = " ".join(f"th{k}" for k in range(1, 8))
    return (f"vring ring_vdd 0 {vdd}\n"
            f"vload vdd 0 {vdd}\n"
            f"vctrl vctrl 0 {vctrl(corner, end):.6f}\n"
            f"vmid vmid 0 {vdd / 2}\n"
            + (f"vcoarse vcoarse 0 {coarse:.6f}\n" if coarse is not None else "")
            + thermometer +
            f"xring {phases} vctrl {'vmid' if coarse is None else 'vcoarse'} {veq} {th} ring_vdd 0 ring\n"
            f"xloads {phases} {veq} vmid vdd 0 ring_loads\n"
            # A tight charge tolerance keeps the detectors' small nodes under
            # truncation-error control. With the default the step jumps their edges.
            ".options klu chgtol=1e-19\n")


def rest_kick(vdd):
    """Alternate phases at opposite rails, veq and the stages' veq filters at vmid."""
    held = {"ph0": 0.0, "ph5": vdd, "ph6": vdd, "ph1": 0.0, "ph2": 0.0, "ph7": vdd}
    held.update({f"veq{n}": vdd / 2 for n in range(5)})
    held.update({f"xring.xstage{n}.eq_gate": vdd / 2 for n in range(5)})
    return held


def initial(state):
    return "".join(f".ic v({node})={value:.6e}\n" for node, value in state.items()
                   if node not in SOURCES)


def control(stop, step, vectors, start=0.0, state=None):
    names = " ".join(vectors)
    save = "all" if state else names
    written = f"wrdata {state} all\n" if state else ""
    return (".control\n"
            f"save {save}\n"
            f"tran {step:.4g} {stop:.12g} {start:.12g} {step:.4g} uic\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata {sim.WAVE} {names}\n" + written +
            ".endc\n")


def kick(corner):
    """Start the ring from rest once, for a state that oscillates and a first period."""
    vdd = corner.vdd
    stop = KICK_CYCLES * KICK_PERIOD
    text = corner.deck("ring kick from rest", body(corner, KICK_BAND, "hi") + initial(rest_kick(vdd))
                       + control(stop, MAX_STEP, ["v(ph0)"], stop - KICK_TAIL, STATE))
    job = sim.run(sim.Run("kick", text, corner.workdir / "kick", stop))
    t, ph0 = job.data["v(ph0)"]
    rises = waveform.crossings(t, ph0, vdd / 2, "rise")
    if len(rises) < 2:
        raise SimulationError("the ring does not oscillate after its kick from rest")
    period = float(rises[-1] - rises[0]) / (len(rises) - 1)
    return sim.node_voltages(job.folder / STATE, -1), period, job


def period_guess(kick_period, band, end):
    guess = kick_period * BAND_STEP ** (band - KICK_BAND)
    if not isinstance(end, str):
        end = "mid"
    return guess * {"lo": WINDOW_RATIO, "mid": WINDOW_RATIO ** 0.5, "hi": 1.0}[end]


def point_job(corner, state, band, end, period, finer, coarse=None, name=None):
    step = min(MAX_STEP, period / STEPS_PER_CYCLE) * 0.6 ** finer
    stop = (SKIP_RISES + COUNTED + 1) * period * STOP_MARGIN
    vectors = [f"v({phase})" for phase in PHASES] + ["i(vring)"]
    title = (f"ring tuning point, band {band}, {end} end of the window" if isinstance(end, str) else
             f"ring tuning point, band {band}, vctrl {end:.4f} V, vcoarse {coarse:.4f} V")
    text = corner.deck(title, body(corner, band, end, coarse) + initial(state) + control(stop, step, vectors))
    name = name or f"b{band}_{end}"
    return sim.Run(name, text, corner.workdir / name, stop)


def judge(corner, job):
    """Frequency, ring current and phase order over the counted cycles, or None when too few."""
    vdd = corner.vdd
    t, ph0 = job.data["v(ph0)"]
    rises = waveform.crossings(t, ph0, vdd / 2, "rise")
    if len(rises) < SKIP_RISES + COUNTED + 1:
        return None, rises
    first, last = rises[SKIP_RISES], rises[SKIP_RISES + COUNTED]
    frequency = COUNTED / (last - first)

    mask = (t >= first) & (t <= last)
    _, current = job.data["i(vring)"]
    ring_current = float(np.trapezoid(current[mask], t[mask]) / (t[mask][-1] - t[mask][0]))

    in_order = True
    previous = first
    for phase in PHASES[1:]:
        _, v = job.data[f"v({phase})"]
        edges = waveform.crossings(t, v, vdd / 2, "rise")
        edges = edges[edges > previous]
        if not len(edges) or edges[0] >= last:
            in_order = False
            break
        previous = edges[0]
    return {"frequency": frequency, "ring_current": ring_current, "in_order": in_order}, rises


def tuning_point(corner, state, kick_period, band, end, coarse=None, name=None):
    """One point, repeated with a finer step when it fails and longer when it shows too few cycles."""
    period = period_guess(kick_period, band, end)
    failures = []
    cpu = 0.0
    finer = 0
    for _ in range(ATTEMPTS):
        job = point_job(corner, state, band, end, period, finer, coarse, name)
        try:
            sim.run(job)
        except SimulationError as failure:
            failures.append(str(failure))
            finer += 1
            continue
        finally:
            cpu += job.cpu_s
        result, rises = judge(corner, job)
        if result is not None:
            result["cpu_s"] = cpu
            return result
        failures.append(f"{job.name}: {len(rises)} rising edges")
        period = float(rises[-1] - rises[0]) / (len(rises) - 1) if len(rises) >= 2 else 2 * period
    raise SimulationError(f"band {band} {end}: no good run in {ATTEMPTS} attempts ({'; '.join(failures)})")


def tuning_points(corner, state, kick_period, points):
    """(band, end) points side by side: {(band, end): result}."""
    results = sim.together([lambda point=point: tuning_point(corner, state, kick_period, *point)
                            for point in points])
    return dict(zip(points, results))


def overlap_pct(low, high):
    """Least overlap of adjacent bands, as a share of the wider band's range."""
    least = None
    for k in range(len(low) - 1):
        wider = max(high[k] - low[k], high[k + 1] - low[k + 1])
        share = 100 * (high[k + 1] - low[k]) / wider
        least = share if least is None else min(least, share)
    return least


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}".replace("=", ":"), flush=True)


def run(corner):
    state, kick_period, kick_job = kick(corner)
    note(f"run kick: band {KICK_BAND} at the top of the window from rest, "
         f"{1e-6 / kick_period:.1f} MHz near its end, CPU {kick_job.cpu_s:.0f} s")
    results = tuning_points(corner, state, kick_period, [(band, end) for band in BANDS for end in ENDS])

    low = [results[(band, "lo")]["frequency"] / 1e6 for band in BANDS]
    high = [results[(band, "hi")]["frequency"] / 1e6 for band in BANDS]
    window = corner.vdd - 2 * WINDOW_MARGIN
    cpu = kick_job.cpu_s + sum(result["cpu_s"] for result in results.values())
    note(f"{len(results)} tuning points from the kick state, ph0 timed over rises "
         f"{SKIP_RISES} to {SKIP_RISES + COUNTED}, CPU {cpu:.0f} s in all")

    figure("fmin_mhz", low[-1])
    figure("fmax_mhz", high[0])
    figure("overlap_pct", overlap_pct(low, high))
    for band in BANDS:
        figure(f"f{band}_lo_mhz", low[band])
        figure(f"f{band}_hi_mhz", high[band])
        figure(f"kv{band}_mhz_per_v", (high[band] - low[band]) / window)
    fastest = results[(0, "hi")]
    figure("ring_power_mw", -fastest["ring_current"] * corner.vdd * 1e3)

    if not fastest["in_order"]:
        print("error: the phases do not rise in the order ph0 to ph9", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", type=pathlib.Path, help="run folder outside signoff")
    args = parser.parse_args(argv)
    if args.corner:
        workdir = args.out or ROOT / "build" / "ring" / args.corner
        corner = sim.Corner.standalone(args.corner, workdir, CELLS, LEVELS)
    elif "SIGNOFF_DIR" in os.environ:
        corner = sim.Corner.from_signoff(LEVELS)
    else:
        parser.error("give --corner outside signoff")
    try:
        return run(corner)
    except (SimulationError, waveform.WaveformError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
