"""Bench figures from edge times and waveforms (times in seconds)."""
import math
from typing import NamedTuple

import numpy as np

from clockgen.waveform import WaveformError, check_window, crossings


def periods(edges):
    """Differences of successive edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveformError(f"{edges.size} edges, at least two are needed for a period")
    return np.diff(edges)


def pfd_phase_error(ref_edges, fb_edges):
    """fb edge minus ref edge for every reference cycle (positive when fb is late).

    Each ref edge is paired with the nearest fb edge, which must lie within
    half a reference period of it.
    """
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    if ref.size < 2:
        raise WaveformError(f"{ref.size} reference edges, at least two are needed")
    if fb.size == 0:
        raise WaveformError("no fb edges")
    half_period = np.median(np.diff(ref)) / 2

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    error_after = fb[after] - ref
    error_before = fb[before] - ref
    errors = np.where(np.abs(error_before) < np.abs(error_after), error_before, error_after)

    missing = np.flatnonzero(np.abs(errors) > half_period)
    if missing.size:
        raise WaveformError(f"no fb edge within half a reference period of the ref edge at "
                            f"{ref[missing[0]]:.6g} s ({missing.size} cycles)")
    return errors


def lock_error(errors, last=16):
    """Largest magnitude of the PFD phase error over the last reference cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < last:
        raise WaveformError(f"{errors.size} reference cycles, {last} are needed")
    return float(np.max(np.abs(errors[-last:])))


class Duty(NamedTuple):
    percent: np.ndarray
    minimum: float
    maximum: float


def duty(t, v, level, window):
    """High time over period of every whole cycle inside the window, in percent.

    A cycle runs from one rising crossing of level to the next.
    """
    rises = crossings(t, v, level, "rise", window)
    falls = crossings(t, v, level, "fall", window)
    if rises.size < 2:
        raise WaveformError(f"{rises.size} rising edges in the window, a whole cycle needs two")

    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise WaveformError("a cycle in the window has no falling edge")
    percent = 100 * (falls[index] - rises[:-1]) / np.diff(rises)
    return Duty(percent, float(percent.min()), float(percent.max()))


def spur_dbc(rise_edges, fref):
    """Reference spur of an output from its rising-edge times, in dBc.

    The phase deviation at fref has amplitude beta, and the spur is
    20 log10(beta / 2).
    """
    edges = np.asarray(rise_edges, dtype=float)
    if edges.size < 3:
        raise WaveformError(f"{edges.size} output edges, too few for a spur")
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    ratio = 1 / (mean_period * fref)
    per_ref = round(ratio)
    if per_ref < 2 or abs(ratio - per_ref) > 0.01:
        raise WaveformError(f"output runs at {ratio:.4f} times fref, not an integer multiple"
                            " (loop not locked, or the wrong fref)")
    ref_cycles = edges.size // per_ref
    if ref_cycles < 2:
        raise WaveformError(f"{edges.size} output edges, two reference periods need {2 * per_ref}")
    edges = edges[:ref_cycles * per_ref]

    # We fit the mean period together with a pattern that repeats every
    # reference period. Removing the line first takes part of the fref
    # sinusoid with it (up to 8 dB low over one reference period), and the
    # fixed pattern of unequal ring phases must not leak into the fref bin.
    index = np.arange(edges.size)
    position = index % per_ref
    design = np.zeros((edges.size, per_ref + 1))
    design[:, 0] = index
    design[index, position + 1] = 1
    coefficients, *_ = np.linalg.lstsq(design, edges, rcond=None)
    slope, pattern = coefficients[0], coefficients[1:]

    # fref bin of the pattern
    component = np.sum(pattern * np.exp(-2j * np.pi * np.arange(per_ref) / per_ref))
    timing = 2 * abs(component) / per_ref
    beta = 2 * np.pi * timing / slope
    return -math.inf if beta == 0 else float(20 * np.log10(beta / 2))


class PhaseSpread(NamedTuple):
    periods: np.ndarray
    spread: float
    phase_error: np.ndarray
    cycles: int


def phase_spread(out_edges, anchor_edges, phases=5, latency=0.0):
    """Mean output period and edge error of each position j in the ring cycle.

    Position 0 is the first output edge at or after an anchor edge (ph0
    rising) plus latency, and period j runs from edge j to edge j + 1. Only
    ring cycles that the output edges cover completely are used. The spread
    is the peak-to-peak of the mean periods. The phase error of edge j is its
    offset from an even grid over its own ring cycle, and the grid is placed
    on the median phase, so one late phase reads its whole delay and the
    others read zero.
    """
    out = np.sort(np.asarray(out_edges, dtype=float))
    starts = np.sort(np.asarray(anchor_edges, dtype=float)) + latency
    if out.size < phases + 1 or starts.size < 2:
        raise WaveformError(f"{out.size} output and {starts.size} anchor edges, too few for a ring cycle")

    first = np.searchsorted(out, starts)
    covered = (starts[:-1] >= out[0]) & (starts[1:] <= out[-1])
    if not np.any(covered):
        raise WaveformError("no whole ring cycle lies within the output edges")
    counts = np.diff(first)[covered]
    if np.any(counts != phases):
        bad = np.flatnonzero(covered)[np.flatnonzero(counts != phases)[0]]
        raise WaveformError(f"{counts[counts != phases][0]} output edges in the ring cycle from "
                            f"{starts[bad]:.6g} s, expected {phases}")

    cycle_edges = out[first[:-1][covered][:, None] + np.arange(phases + 1)]
    mean_periods = np.diff(cycle_edges, axis=1).mean(axis=0)

    grid_period = (cycle_edges[:, -1] - cycle_edges[:, 0]) / phases
    offsets = cycle_edges[:, :phases] - cycle_edges[:, :1] - np.outer(grid_period, np.arange(phases))
    phase_error = offsets.mean(axis=0)
    phase_error -= np.median(phase_error)

    return PhaseSpread(mean_periods, float(np.ptp(mean_periods)), phase_error, int(covered.sum()))


def power_mw(t, i, vdd, window):
    """Mean supply current over the window times vdd, in mW.

    i is the branch current of the supply source as ngspice reports it, which
    is negative while the source delivers power, so the sign is flipped here.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    check_window(t, window)
    power = -vdd * _mean(t, i, window) * 1e3
    if power < 0:
        raise WaveformError(f"the supply absorbs {-power:.4g} mW on average (pass the source's "
                            "own branch current, which ngspice reports as negative)")
    return float(power)


def _mean(t, y, window):
    # Time average, because ngspice steps are uneven and a plain mean of samples
    # weights the busy edges.
    start, stop = window
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start)


def worst(figures_by_corner, sense="max"):
    """The corner with the largest (sense "max") or smallest ("min") figure, as (corner, value).

    Ties go to the corner whose name sorts first, so the order of the input
    never matters.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if hasattr(figures_by_corner, "items"):
        items = list(figures_by_corner.items())
    else:
        items = list(figures_by_corner)
    if not items:
        raise ValueError("no corner figures")
    names = [corner for corner, _ in items]
    if len(set(names)) != len(names):
        raise ValueError(f"a corner appears twice: {names}")
    for corner, value in items:
        if value is None or not math.isfinite(value):
            raise ValueError(f"corner {corner} has no valid figure ({value})")

    items.sort(key=lambda item: item[0])
    pick = max if sense == "max" else min
    corner, value = pick(items, key=lambda item: item[1])
    return corner, float(value)
