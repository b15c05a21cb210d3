"""Phase-domain model of the clockgen loop."""
import copy
import json
import math
import pathlib
from typing import NamedTuple

import numpy as np

FREF = 125e6
WINDOW_MARGIN = 0.2
BAND_STEP = 1.19
BANDS = 8
KV_PER_HZ = 0.9

# Pump code of each band, as the logic's ICP registers reset. Kv falls as a
# band nears the top of its window, where the slow corner's low bands lock,
# so the low bands take more current (pump document, Pump code per band).
PUMP_CODES = (9, 10, 12, 8, 7, 7, 7, 8)
EDGE_TOLERANCE = 1e-9


def _bands(f_band0, vdd):
    """Mid-window frequency and Kv of every band, from band 0 at the top of the window."""
    half_window = (vdd - 2 * WINDOW_MARGIN) / 2
    f_mid0 = f_band0 / (1 + KV_PER_HZ * half_window)
    f_mid = [f_mid0 / BAND_STEP ** band for band in range(BANDS)]
    return f_mid, [KV_PER_HZ * f for f in f_mid]


def _corner(name, vdd, scale, f_band0, icp):
    f_mid, kv = _bands(f_band0, vdd)
    return {
        "corner": name,
        "generator": "typed defaults",
        "fref_hz": FREF,
        "vdd": vdd,
        "window_v": [WINDOW_MARGIN, vdd - WINDOW_MARGIN],
        "band_f_mid_hz": f_mid,
        "band_kv_hz_per_v": kv,
        "icp_a": icp,
        "icp_code": 5,
        "r_ohm": 12e3 * scale,
        "c1_f": 40e-12 * scale,
        "c2_f": 1.5e-12 * scale,
        "pfd_delay_s": 0.5 / FREF,
        "equalizer": {"kv_hz_per_v": 0.1 * f_mid[3], "pole_hz": 1.06e6, "shift": 0.0},
        "noise": {},
    }


# Default parameters, typed from recorded schematic figures until the model
# bench writes its own (tests/cases/model_params_*.json). Band 0 at the top of
# the window is the ring bench's fmax_mhz (failure note "Ring: corner spread
# wider than the band plan").
# The bands step 19% and Kv is about 0.9 times the frequency per volt (Band
# code section of Blocks and ports). Icp at code 5 is icp1 + icp4 of the pump
# bench at vdd/2 (Results of Charge pump, bias and loop filter). R, C1 and C2
# are the filter's values times the corner's rscale and cscale. The
# equalizer's gain is the summed veq sensitivity of 0.1 ps/mV at band 3 (Ring
# phases section of Blocks and ports), and its pole is the 1.5 MOhm and
# 100 fF of the common-mode sense (Phase equalizer, Averaging circuit).
DEFAULTS = {
    "tt": _corner("tt", 0.700, 1.0, 1823e6, 14.31e-6),
    "ss": _corner("ss", 0.665, 1.2, 1101e6, 11.69e-6),
    "ff": _corner("ff", 0.735, 0.8, 3138e6, 18.88e-6),
}


def parameters(corner="tt"):
    return copy.deepcopy(DEFAULTS[corner])


def load_parameters(path):
    params = json.loads(pathlib.Path(path).read_text())
    missing = [key for key in DEFAULTS["tt"] if key not in params]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if len(params["band_f_mid_hz"]) != BANDS or len(params["band_kv_hz_per_v"]) != BANDS:
        raise ValueError(f"{path}: every one of the {BANDS} bands needs a frequency and a Kv")
    return params


# cycle-by-cycle plant

class Cycle(NamedTuple):
    fb_edges: int
    phase_error: float


class Plant:
    """The loop stepped one reference cycle at a time, for the logic's bench.

    Inside a cycle the pump current is constant between PFD events, so the
    filter and the ring's phase follow closed forms over sub-steps.
    """

    SUBSTEP = 0.5e-9

    def __init__(self, params, railed=None, phase=0.0):
        if railed not in (None, "low", "high"):
            raise ValueError(f"railed must be None, 'low' or 'high', not {railed!r}")
        self.params = params
        self.railed = railed
        self.tref = 1.0 / params["fref_hz"]
        self.low, self.high = params["window_v"]
        self.vmid = params["vdd"] / 2
        self.r = params["r_ohm"]
        self.c1 = params["c1_f"]
        self.c2 = params["c2_f"]
        self.ctotal = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.ctotal
        self.vctrl = self.vmid
        self.n1 = self.vmid
        self.divided_phase = phase
        self.pfd = 0
        self.eq_offset = 0.0
        self._rail()

    def _rail(self):
        if self.railed == "low":
            self.vctrl = self.n1 = self.low
        elif self.railed == "high":
            self.vctrl = self.n1 = self.high

    def frequency(self, band, vctrl=None):
        """Ring frequency of a band, with vctrl held inside the window."""
        v = self.vctrl if vctrl is None else vctrl
        v = min(max(v, self.low), self.high)
        f_mid = self.params["band_f_mid_hz"][band]
        kv = self.params["band_kv_hz_per_v"][band]
        return f_mid + kv * (v - self.vmid) + self.eq_offset

    def step(self, band, n, preset, cp_en, eq_en):
        """Advance by one reference cycle, starting at its ref edge."""
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
        if n not in (6, 7, 8):
            raise ValueError(f"N must be 6, 7 or 8, not {n}")
        if preset:
            self.vctrl = self.n1 = self.vmid
        self._rail()
        self._equalizer(band, eq_en)

        # ref edge
        wrapped = self.divided_phase - math.floor(self.divided_phase + 0.5)
        error = -wrapped * n / self.frequency(band)
        if not cp_en:
            self.pfd = 0
        elif self.pfd < 0:
            self.pfd = 0
        else:
            self.pfd = 1

        elapsed = 0.0
        edges = 0
        while elapsed < self.tref:
            span = min(self.SUBSTEP, self.tref - elapsed)
            current = self._current(cp_en, preset)
            following = math.floor(self.divided_phase) + 1
            start = self._state()
            phase_gain = self._phase_gain(band, n, current, span)
            # an edge that lands on the next ref edge belongs to this cycle
            if self.divided_phase + phase_gain < following - EDGE_TOLERANCE:
                self._advance(band, n, current, span)
                elapsed += span
                continue

            # fb edge inside this sub-step
            at = min(self._edge_time(band, n, current, span, following - self.divided_phase, start), span)
            self._restore(start)
            self._advance(band, n, current, at)
            self.divided_phase = float(following)
            elapsed += at
            edges += 1
            if cp_en:
                self.pfd = 0 if self.pfd > 0 else -1
        return Cycle(edges, error)

    def _equalizer(self, band, eq_en):
        settings = self.params["equalizer"]
        target = settings["shift"] * self.params["band_f_mid_hz"][band] if eq_en else 0.0
        keep = math.exp(-2 * math.pi * settings["pole_hz"] * self.tref)
        self.eq_offset = target + (self.eq_offset - target) * keep

    def _current(self, cp_en, preset):
        if not cp_en or preset or self.railed:
            return 0.0
        return self.pfd * self.params["icp_a"]

    def _state(self):
        return (self.vctrl, self.n1, self.divided_phase)

    def _restore(self, state):
        self.vctrl, self.n1, self.divided_phase = state

    def _filter(self, current, t):
        """vctrl, n1 and the integral of vctrl after t seconds of constant current."""
        charge = self.c1 * self.n1 + self.c2 * self.vctrl
        across = self.vctrl - self.n1
        final = current * self.r * self.c1 / self.ctotal
        decay = math.exp(-t / self.tau)
        across_t = final + (across - final) * decay
        charge_t = charge + current * t
        vctrl = (charge_t + self.c1 * across_t) / self.ctotal
        n1 = (charge_t - self.c2 * across_t) / self.ctotal
        area = (charge * t + current * t * t / 2
                + self.c1 * (final * t + (across - final) * self.tau * (1 - decay))) / self.ctotal
        return vctrl, n1, area

    def _phase_gain(self, band, n, current, t):
        """Divided cycles gained over t seconds."""
        vctrl, _, area = self._filter(current, t)
        if self.low <= self.vctrl <= self.high and self.low <= vctrl <= self.high:
            f_mid = self.params["band_f_mid_hz"][band] + self.eq_offset
            kv = self.params["band_kv_hz_per_v"][band]
            return (f_mid * t + kv * (area - self.vmid * t)) / n
        # a rail is crossed: the end-point mean is close enough for a sub-step
        return 0.5 * t * (self.frequency(band) + self.frequency(band, vctrl)) / n

    def _advance(self, band, n, current, t):
        gain = self._phase_gain(band, n, current, t)
        vctrl, n1, _ = self._filter(current, t)
        self.divided_phase += gain
        self.vctrl = min(max(vctrl, self.low), self.high)
        self.n1 = min(max(n1, self.low), self.high)
        self._rail()

    def _edge_time(self, band, n, current, span, needed, start):
        """Time within the sub-step at which the divided phase gains `needed` cycles."""
        low, high = 0.0, span
        guess = needed * n / self.frequency(band)
        for _ in range(40):
            guess = min(max(guess, low), high)
            self._restore(start)
            gained = self._phase_gain(band, n, current, guess)
            if gained < needed:
                low = guess
            else:
                high = guess
            if high - low < 1e-16:
                break
            self._restore(start)
            vctrl, _, _ = self._filter(current, guess)
            slope = self.frequency(band, vctrl) / n
            guess = guess + (needed - gained) / slope
            if not low < guess < high:
                guess = (low + high) / 2
        self._restore(start)
        return high


# linear loop

def band_for(params, n):
    """The band that the control logic's search picks for N."""
    return band_search(params, n)[0]


def filter_impedance(params, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(params, n, f, band=None):
    """Loop gain A(s) at frequency f: pump, filter, ring, divider and the PFD's sampling delay."""
    band = band_for(params, n) if band is None else band
    s = 2j * np.pi * np.asarray(f, dtype=float)
    pump = params["icp_a"] / (2 * np.pi)
    ring = 2 * np.pi * params["band_kv_hz_per_v"][band] / s
    delay = np.exp(-s * params["pfd_delay_s"])
    return pump * filter_impedance(params, s) * ring / n * delay


def closed_loop(params, n, f, band=None):
    """Output phase over N times the reference phase, A / (1 + A)."""
    gain = open_loop(params, n, f, band)
    return gain / (1 + gain)


def _grid(params):
    return np.logspace(3, math.log10(params["fref_hz"] / 2), 4000)


def bandwidth(params, n, band=None):
    """Frequency at which the closed loop falls 3 dB below its low-frequency gain."""
    f = _grid(params)
    magnitude = np.abs(closed_loop(params, n, f, band))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if not below.size:
        raise ValueError("the closed loop does not fall 3 dB below Fref/2")
    k = below[0]
    if k == 0:
        raise ValueError("the closed loop is already 3 dB down at 1 kHz")
    # interpolate in log frequency
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    return math.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0))


def peaking(params, n, band=None):
    """Largest closed-loop gain in dB (0 when the response never rises above 1)."""
    magnitude = np.abs(closed_loop(params, n, _grid(params), band))
    return max(0.0, 20 * math.log10(float(magnitude.max())))


def phase_margin(params, n, band=None):
    f = _grid(params)
    gain = open_loop(params, n, f, band)
    k = np.flatnonzero(np.abs(gain) < 1)[0]
    return 180 + math.degrees(np.angle(gain[k])), f[k]


# phase-step response

def locked_plant(params, n, band=None):
    """A plant sitting in lock at N x Fref, with vctrl and n1 at the lock voltage."""
    band = band_for(params, n) if band is None else band
    plant = Plant(params)
    target = n * params["fref_hz"]
    vlock = plant.vmid + (target - params["band_f_mid_hz"][band]) / params["band_kv_hz_per_v"][band]
    if not plant.low <= vlock <= plant.high:
        raise ValueError(f"band {band} does not reach {target / 1e6:.1f} MHz inside the window")
    plant.vctrl = plant.n1 = vlock
    # the fb edge of the previous cycle has just arrived with this ref edge
    plant.pfd = -1
    return plant, band


def step_errors(params, step_s, cycles, n=8, band=None):
    """PFD phase error of every reference cycle after the reference moves step_s earlier."""
    plant, band = locked_plant(params, n, band)
    plant.divided_phase -= step_s * params["fref_hz"]
    if step_s > 0:
        plant.pfd = 0
    else:
        # fb now arrives before the ref edge, so one cycle runs first to give its down pulse
        plant.step(band, n, False, True, True)
    return np.array([plant.step(band, n, False, True, True).phase_error for _ in range(cycles)])


def step_agreement(params, errors_after, step, n=8, band=None, offset=0.0):
    """Largest cycle-by-cycle gap between measured and model step errors, in % of the step.

    offset is the measured static phase offset before the step, which the
    model does not hold, so it is taken off the measured errors first.
    """
    measured = np.asarray(errors_after, dtype=float) - offset
    if measured.size == 0:
        raise ValueError("no measured errors after the step")
    if step == 0:
        raise ValueError("the step must not be zero")
    model = step_errors(params, step, measured.size, n, band)
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)


# cold start

SEARCH_WINDOW = 64
SEARCH_STEPS = 3
LOCK_WINDOW = 128
LOCK_PHASE = 1e-9
EQ_UPDATES = 64
COLD_START_LIMIT = 20000


def band_search(params, n, plant=None):
    """Binary search on band[2:0] with the loop open, then the neighbours of its result.

    Returns the chosen band and the number of 64-cycle windows counted.
    """
    plant = Plant(params) if plant is None else plant
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = sum(plant.step(band, n, True, False, False).fb_edges
                               for _ in range(SEARCH_WINDOW))
        return counts[band]

    low, high = 0, BANDS - 1
    for _ in range(SEARCH_STEPS):
        middle = (low + high) // 2
        if count(middle) > SEARCH_WINDOW:
            low = middle + 1
        else:
            high = middle
    for neighbour in (low - 1, low, low + 1):
        if 0 <= neighbour < BANDS:
            count(neighbour)
    band = min(counts, key=lambda b: (abs(counts[b] - SEARCH_WINDOW), b))
    return band, counts


def cold_start(params, n):
    """Time from reset to the lock flag, with the logic's search and lock judgement."""
    plant = Plant(params)
    band, counts = band_search(params, n, plant)
    cycles = SEARCH_WINDOW * len(counts)

    # pump and equalizer enabled together, lock judged on a running count
    running = 0
    history = []
    for k in range(COLD_START_LIMIT):
        cycle = plant.step(band, n, False, True, True)
        running += 1 - cycle.fb_edges
        history.append((running, abs(cycle.phase_error)))
        window = history[-LOCK_WINDOW:]
        if len(window) == LOCK_WINDOW and k + 1 >= EQ_UPDATES:
            moved = max(c for c, _ in window) - min(c for c, _ in window)
            if moved <= 1 and max(e for _, e in window) <= LOCK_PHASE:
                return (cycles + k + 1) / params["fref_hz"], band, counts
    raise ValueError(f"no lock within {COLD_START_LIMIT} cycles at N = {n}")


# noise

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 62.5e6)


def noise_grid():
    return np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), 600)


def spectrum(table, f):
    """A measured noise spectrum, interpolated on log scales."""
    known = np.asarray(table["f_hz"], dtype=float)
    density = np.maximum(np.asarray(table["a2_per_hz"], dtype=float), 1e-60)
    return np.exp(np.interp(np.log(f), np.log(known), np.log(density)))


def phase_noise(params, n, f, band=None):
    """One-sided phase noise S_phi(f) at the output (rad^2/Hz) of every source.

    The ring's free-running phase noise is (f0/f)^2 S_y(f), where S_y is
    the fractional frequency noise that its ISF and device noise give. The
    pump and filter give a current noise at vctrl, and the equalizer's
    switch noise moves the common mode of veq. Each reaches the ring's phase
    through its own transfer, and the output runs at 5 f0.
    """
    band = band_for(params, n) if band is None else band
    noise = params["noise"]
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    gain = open_loop(params, n, f, band)
    high_pass = 1 / (1 + gain)
    f0 = n * params["fref_hz"]
    kv = params["band_kv_hz_per_v"][band]
    output = 5 ** 2

    # Ring. Its fractional frequency noise is held when N differs from the ISF run.
    ring = noise["ring"]
    s_ring = (f0 / f) ** 2 * (ring["white_s"] + ring["flicker"] / f)
    sources = {"ring": output * s_ring * np.abs(high_pass) ** 2}

    # pump and filter, as currents into vctrl
    to_ring = filter_impedance(params, s) * kv / f * high_pass
    for name in ("pump", "filter"):
        sources[name] = output * spectrum(noise[name], f) * np.abs(to_ring) ** 2

    # equalizer common mode, through its own pole
    settings = params["equalizer"]
    s_veq = noise["equalizer"]["veq_v2"] * np.abs(1 / (1 + s / (2 * np.pi * settings["pole_hz"]))) ** 2
    sources["equalizer"] = output * s_veq * np.abs(settings["kv_hz_per_v"] / f * high_pass) ** 2
    return sources


def jitter(params, n=8, band=None):
    """Integrated rms jitter over the jitter band (s) of every source and in total."""
    f = noise_grid()
    f0 = n * params["fref_hz"]
    result = {}
    for name, density in phase_noise(params, n, f, band).items():
        result[name] = math.sqrt(np.trapezoid(density, f)) / (2 * np.pi * 5 * f0)
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result
