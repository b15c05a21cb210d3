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
# the window is the ring bench's fmax_mhz (ring corner-spread failure note).
# The bands step 19% and Kv is about 0.9 times the frequency per volt (Band
# code section of Blocks and ports). Icp at code 5 is icp1 + icp4 of the pump
# bench at vdd/2 (Charge pump, Results). R, C1 and C2 are the filter's values
# times the corner's rscale and cscale. The equalizer's gain is the summed
# veq sensitivity of 0.1 ps/mV at band 3, and its pole is the 1.5 MOhm and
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
            if self.divided_phase + phase_gain < following:
                self._advance(band, n, current, span)
                elapsed += span
                continue

            # fb edge inside this sub-step
            at = self._edge_time(band, n, current, span, following - self.divided_phase, start)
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
