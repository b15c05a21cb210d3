"""Phase-domain model of the clockgen loop."""
import bisect
import copy
import json
import math
import pathlib
import re
from typing import NamedTuple

import numpy as np
from scipy import linalg

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREF = 125e6
WINDOW_MARGIN = 0.2
BAND_STEP = 1.21
BANDS = 8
COARSE_RATIO = 1.35

# Pump code of each band, as the logic's ICP registers reset. The bias
# makes Icp follow the ring's gain per volt, so the codes only even out
# where each band's lock points fall in its window over the corners and
# their crossings (pump document, Pump code per band).
PUMP_CODES = (6, 7, 8, 6, 7, 6, 6, 7)
EDGE_TOLERANCE = 1e-9


# slow tuning path

def lowpass_path(r_ohm, c_f):
    """vcoarse follows vctrl through R and C, and R loads vctrl."""
    corner = 1 / (2 * math.pi * r_ohm * c_f)
    return {"form": "lowpass", "gain_hz": corner, "pole_hz": corner, "load_ohm": r_ohm, "c_f": c_f}


def integrating_path(unity_hz, c_f, leak_hz=0.0):
    """vcoarse integrates vctrl - vmid, with no load on vctrl."""
    return {"form": "integrating", "gain_hz": unity_hz, "pole_hz": leak_hz, "load_ohm": None, "c_f": c_f}


def slow_transfer(path, s):
    """vcoarse over vctrl, g / (s + p)."""
    return 2 * math.pi * path["gain_hz"] / (s + 2 * math.pi * path["pole_hz"])


def slow_admittance(path, s):
    """Current that the slow path draws from vctrl, over vctrl."""
    if not path.get("load_ohm"):
        return 0 * s
    return (1 - slow_transfer(path, s)) / path["load_ohm"]


# preset path

def linear_switches(vdd, n1_ohm, vctrl_ohm, hold_ohm):
    """Preset switch currents of ideal resistors, tabulated as the model bench measures them."""
    v = [0.0, vdd]
    return {"v": v,
            "n1_switch_a": [(x - vdd / 2) / n1_ohm for x in v],
            "vctrl_switch_a": [(x - vdd / 2) / vctrl_ohm for x in v],
            "hold_a": [(x - vdd / 2) / hold_ohm for x in v]}


class Table:
    """A piecewise-linear function and its slope, carried on at the end slopes."""

    def __init__(self, x, y):
        if len(x) < 2 or len(x) != len(y) or any(b <= a for a, b in zip(x, x[1:])):
            raise ValueError("a table needs two or more points in rising order")
        self.x = [float(v) for v in x]
        self.y = [float(v) for v in y]
        self.slopes = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1 in zip(self.x, self.x[1:], self.y, self.y[1:])]

    def __call__(self, v):
        k = min(max(bisect.bisect_right(self.x, v) - 1, 0), len(self.slopes) - 1)
        return self.y[k] + self.slopes[k] * (v - self.x[k]), self.slopes[k]


# parameters

# Loop filter, the values of lpf at rscale = cscale = 1
FILTER_R_OHM = 6e3
FILTER_C1_F = 80e-12
FILTER_C2_F = 3e-12


def _corner(name, vdd, rscale, cscale, f_mid_mhz, kv_per_hz, icp, switches):
    f_mid = [f * 1e6 for f in f_mid_mhz]
    kv = [kv_per_hz * f for f in f_mid]
    preset = linear_switches(vdd, *switches)
    preset.update({"vmid_ohm": 3e3 * rscale, "vmid_f": 2e-12 * cscale})
    return {
        "corner": name,
        "generator": "typed defaults",
        "fref_hz": FREF,
        "vdd": vdd,
        "window_v": [WINDOW_MARGIN, vdd - WINDOW_MARGIN],
        "band_f_mid_hz": f_mid,
        "band_kv_hz_per_v": kv,
        "band_kc_hz_per_v": [COARSE_RATIO * k for k in kv],
        "icp_a": icp,
        "r_ohm": FILTER_R_OHM * rscale,
        "c1_f": FILTER_C1_F * cscale,
        "c2_f": FILTER_C2_F * cscale,
        "pfd_delay_s": 0.5 / FREF,
        "slow_path": lowpass_path(4e6 * rscale, 16e-12 * cscale),
        "preset": preset,
        "equalizer": {"kv_hz_per_v": 0.1e-12 / 1e-3 * (8 * FREF) ** 2, "pole_hz": 1.06e6},
        "noise": {},
    }


# Default parameters, typed from recorded schematic figures until the model
# bench writes its own (tests/cases/model_params_*.json). The band centres at
# vmid, Kv/f and the coarse gain (1.35 times Kv) are those of the model
# bench's runs on the ring with 21% band steps, and Icp is the pump at code
# 8 near the N = 8 lock in the same runs. R, C1, C2, the slow
# path's 4 MOhm and 16 pF and vmid's 3 kOhm and 2 pF are the netlists'
# values times the corner's rscale and cscale. The preset switches (n1,
# vctrl, coarse hold) are their resistance at vmid in a DC sweep at each
# corner. The equalizer's gain is the summed veq sensitivity of 0.1 ps/mV at
# band 3 (Ring phases section of Blocks and ports), and its pole is the
# 1.5 MOhm and 100 fF of the common-mode sense (Phase equalizer, Averaging
# circuit).
DEFAULTS = {
    "tt": _corner("tt", 0.700, 1.0, 1.0, (1735.5, 1434.3, 1185.4, 979.6, 803.5, 664.1, 548.8, 453.6), 1.76,
                  18.14e-6, (0.85e3, 3.4e3, 2.05e3)),
    "ss": _corner("ss", 0.665, 1.2, 1.2, (1104.5, 914.3, 750.2, 620.0, 512.4, 423.5, 350.0, 289.2), 1.38,
                  16.44e-6, (1.23e3, 4.92e3, 2.94e3)),
    "ff": _corner("ff", 0.735, 0.8, 0.8, (3014.8, 2491.6, 2059.1, 1701.8, 1406.4, 1162.3, 960.6, 791.7), 1.76,
                  22.98e-6, (0.53e3, 2.115e3, 1.35e3)),
}
REQUIRED = ("corner", "fref_hz", "vdd", "window_v", "band_f_mid_hz", "band_kv_hz_per_v", "band_kc_hz_per_v",
            "icp_a", "r_ohm", "c1_f", "c2_f", "pfd_delay_s", "slow_path", "preset", "equalizer", "noise")


def parameters(corner="tt"):
    return copy.deepcopy(DEFAULTS[corner])


def load_parameters(path):
    try:
        params = json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as failure:
        raise ValueError(f"{path}: not JSON ({failure})") from None
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    for key in ("band_f_mid_hz", "band_kv_hz_per_v", "band_kc_hz_per_v"):
        if len(params[key]) != BANDS:
            raise ValueError(f"{path}: {key} needs a value for every one of the {BANDS} bands")
    for key in ("gain_hz", "pole_hz", "load_ohm", "c_f"):
        if key not in params["slow_path"]:
            raise ValueError(f"{path}: the slow path has no {key}")
    for key in ("v", "n1_switch_a", "vctrl_switch_a", "hold_a", "vmid_ohm", "vmid_f"):
        if key not in params["preset"]:
            raise ValueError(f"{path}: the preset path has no {key}")
    return params


# cycle-by-cycle plant

class Cycle(NamedTuple):
    fb_edges: int
    phase_error: float


class Plant:
    """The loop stepped one reference cycle at a time, for the logic's bench.

    The ring runs at f_mid + Kf (vctrl - vdd/2) + Kc (vcoarse - vdd/2) of its
    band. With the pump running, the pump current is constant between PFD
    events, so the filter and the ring's phase follow closed forms over
    sub-steps, and the slow path, far slower than a sub-step, moves on the
    sub-step's mean vctrl. With preset high the filter, vcoarse and vmid
    settle into vmid's source through the measured switch currents, which
    are far from linear near the top rail. vmid and vctrl settle within a
    few ns there, so each sub-step is one linearised implicit step.
    """

    SUBSTEP = 0.5e-9
    SETTLED = 1e-7

    def __init__(self, params, railed=None, phase=0.0):
        if railed not in (None, "low", "high"):
            raise ValueError(f"railed must be None, 'low' or 'high', not {railed!r}")
        self.params = params
        self.railed = railed
        self.tref = 1.0 / params["fref_hz"]
        self.low, self.high = params["window_v"]
        self.centre = params["vdd"] / 2
        self.r = params["r_ohm"]
        self.c1 = params["c1_f"]
        self.c2 = params["c2_f"]
        self.ctotal = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.ctotal

        path = params["slow_path"]
        self.slow_gain = 2 * math.pi * path["gain_hz"]
        self.slow_pole = 2 * math.pi * path["pole_hz"]
        self.slow_load = path["load_ohm"] or None
        self.c_coarse = path["c_f"]

        preset = params["preset"]
        self.switch_n1 = Table(preset["v"], preset["n1_switch_a"])
        self.switch_vctrl = Table(preset["v"], preset["vctrl_switch_a"])
        self.switch_hold = Table(preset["v"], preset["hold_a"])
        self.r_mid = preset["vmid_ohm"]
        self.c_mid = preset["vmid_f"]
        self.mid_tau = self.r_mid * self.c_mid

        self.vctrl = self.n1 = self.vcoarse = self.vmid = self.centre
        self.divided_phase = phase
        self.pfd = 0
        self._rail()

    def _rail(self):
        if self.railed == "low":
            self.vctrl = self.n1 = self.low
        elif self.railed == "high":
            self.vctrl = self.n1 = self.high

    def frequency(self, band, vctrl=None, vcoarse=None):
        """Ring frequency of a band, with vctrl held inside the window."""
        v = self.vctrl if vctrl is None else vctrl
        v = min(max(v, self.low), self.high)
        coarse = self.vcoarse if vcoarse is None else vcoarse
        return (self.params["band_f_mid_hz"][band] + self.params["band_kv_hz_per_v"][band] * (v - self.centre)
                + self.params["band_kc_hz_per_v"][band] * (coarse - self.centre))

    def step(self, band, n, preset, cp_en, eq_en):
        """Advance by one reference cycle, starting at its ref edge.

        eq_en has no effect: the equalizer's common-mode loop holds the mean
        of veq, so it does not move the ring's frequency in this plant.
        """
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
        if n not in (6, 7, 8):
            raise ValueError(f"N must be 6, 7 or 8, not {n}")
        preset = bool(preset)
        self._rail()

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
            state, gained = self._segment(band, n, current, span, preset)
            # an edge that lands on the next ref edge belongs to this cycle
            if self.divided_phase + gained < following - EDGE_TOLERANCE:
                self._apply(state, gained)
                elapsed += span
                continue

            # fb edge inside this sub-step
            at, state = self._edge_time(band, n, current, span, preset, following - self.divided_phase)
            self._apply(state, 0.0)
            self.divided_phase = float(following)
            elapsed += at
            edges += 1
            if cp_en:
                self.pfd = 0 if self.pfd > 0 else -1
        return Cycle(edges, error)

    def ramp_error(self, band):
        """Phase error (s) with which a locked loop tracks the slow path's present drift.

        vcoarse moving at dvc/dt speeds the ring by Kc dvc/dt, so vctrl must
        move at Kc/Kf that rate, and the slow path's load draws its own
        current from vctrl. The pump supplies both, Icp e / Tref on average.
        """
        drift = self.slow_gain * (self.vctrl - self.vmid) - self.slow_pole * (self.vcoarse - self.vmid)
        if self.slow_load:
            drift = (self.vctrl - self.vcoarse) / (self.slow_load * self.c_coarse)
        load = (self.vctrl - self.vcoarse) / self.slow_load if self.slow_load else 0.0
        kf = self.params["band_kv_hz_per_v"][band]
        kc = self.params["band_kc_hz_per_v"][band]
        current = load - self.ctotal * kc / kf * drift
        return current / self.params["icp_a"] * self.tref

    def _current(self, cp_en, preset):
        if not cp_en or preset or self.railed:
            return 0.0
        return self.pfd * self.params["icp_a"]

    def _apply(self, state, gained):
        vctrl, n1, self.vcoarse, self.vmid = state
        self.divided_phase += gained
        self.vctrl = min(max(vctrl, self.low), self.high)
        self.n1 = min(max(n1, self.low), self.high)
        self._rail()

    def _segment(self, band, n, current, t, preset):
        """State after t seconds and the divided cycles gained, without changing the plant."""
        if preset:
            return self._preset_segment(band, n, t)
        return self._run_segment(band, n, current, t)

    def _run_segment(self, band, n, current, t):
        load = (self.vctrl - self.vcoarse) / self.slow_load if self.slow_load else 0.0
        vctrl, n1, area = self._filter(current - load, t)
        mean = area / t if t > 0 else self.vctrl
        vmid = self.centre + (self.vmid - self.centre) * math.exp(-t / self.mid_tau)

        # slow path on the sub-step's mean vctrl
        drive = self.slow_gain * (mean - self.vmid)
        if self.slow_pole > 0:
            target = self.vmid + drive / self.slow_pole
            vcoarse = target + (self.vcoarse - target) * math.exp(-self.slow_pole * t)
        else:
            vcoarse = self.vcoarse + drive * t

        kv = self.params["band_kv_hz_per_v"][band]
        kc = self.params["band_kc_hz_per_v"][band]
        coarse = kc * ((self.vcoarse + vcoarse) / 2 - self.centre) * t
        if self.low <= self.vctrl <= self.high and self.low <= vctrl <= self.high:
            f_mid = self.params["band_f_mid_hz"][band]
            gained = (f_mid * t + kv * (area - self.centre * t) + coarse) / n
        else:
            # a rail is crossed: the end-point mean is close enough for a sub-step
            gained = 0.5 * t * (self.frequency(band, self.vctrl, self.vcoarse)
                                + self.frequency(band, vctrl, vcoarse)) / n
        return (vctrl, n1, vcoarse, vmid), gained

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

    def _preset_segment(self, band, n, t):
        state = (self.vctrl, self.n1, self.vcoarse, self.vmid)
        if max(abs(v - self.centre) for v in state) < self.SETTLED:
            state = (self.centre,) * 4
            return state, t * self.frequency(band, self.centre, self.centre) / n

        derivative, jacobian = self._preset_rates(state)
        # backward Euler, linearised at the start of the step
        matrix = np.eye(4) - t * jacobian
        change = np.linalg.solve(matrix, t * derivative)
        end = tuple(float(v + d) for v, d in zip(state, change))
        gained = 0.5 * t * (self.frequency(band, state[0], state[2]) + self.frequency(band, end[0], end[2])) / n
        return end, gained

    def _preset_rates(self, state):
        """Node voltage slopes with preset high, and their Jacobian."""
        vctrl, n1, vcoarse, vmid = state
        i_vctrl, g_vctrl = self.switch_vctrl(vctrl)
        m_vctrl, h_vctrl = self.switch_vctrl(vmid)
        i_n1, g_n1 = self.switch_n1(n1)
        m_n1, h_n1 = self.switch_n1(vmid)
        i_hold, g_hold = self.switch_hold(vcoarse)
        m_hold, h_hold = self.switch_hold(vmid)
        g_r = 1 / self.r
        g_load = 1 / self.slow_load if self.slow_load else 0.0
        g_mid = 1 / self.r_mid

        # currents out of vctrl, n1 and vcoarse into vmid through the switches
        to_mid = (i_vctrl - m_vctrl, i_n1 - m_n1, i_hold - m_hold)
        through_r = (vctrl - n1) * g_r
        load = (vctrl - vcoarse) * g_load
        if self.slow_load:
            slow = load
        else:
            slow = self.c_coarse * (self.slow_gain * (vctrl - vmid) - self.slow_pole * (vcoarse - vmid))
        rates = np.array([
            (-through_r - to_mid[0] - load) / self.c2,
            (through_r - to_mid[1]) / self.c1,
            (slow - to_mid[2]) / self.c_coarse,
            ((self.centre - vmid) * g_mid + sum(to_mid)) / self.c_mid,
        ])

        jacobian = np.zeros((4, 4))
        jacobian[0] = [-g_r - g_vctrl - g_load, g_r, g_load, h_vctrl]
        jacobian[0] /= self.c2
        jacobian[1] = [g_r, -g_r - g_n1, 0.0, h_n1]
        jacobian[1] /= self.c1
        if self.slow_load:
            slow_row = [g_load, 0.0, -g_load, 0.0]
        else:
            slow_row = [self.c_coarse * self.slow_gain, 0.0, -self.c_coarse * self.slow_pole,
                        self.c_coarse * (self.slow_pole - self.slow_gain)]
        jacobian[2] = [slow_row[0], slow_row[1], slow_row[2] - g_hold, slow_row[3] + h_hold]
        jacobian[2] /= self.c_coarse
        jacobian[3] = [g_vctrl, g_n1, g_hold, -g_mid - h_vctrl - h_n1 - h_hold]
        jacobian[3] /= self.c_mid
        return rates, jacobian

    def _edge_time(self, band, n, current, span, preset, needed):
        """Time within the sub-step at which the divided phase gains `needed` cycles, and the state then."""
        low, high = 0.0, span
        at_high = None
        guess = min(max(needed * n / self.frequency(band), 0.0), span)
        for _ in range(60):
            guess = min(max(guess, low), high)
            state, gained = self._segment(band, n, current, guess, preset)
            if gained < needed:
                low = guess
            else:
                high, at_high = guess, state
            if high - low < 1e-16:
                break
            slope = self.frequency(band, state[0], state[2]) / n
            guess = guess + (needed - gained) / slope
            if not low < guess < high:
                guess = (low + high) / 2
        if at_high is None:
            at_high, _ = self._segment(band, n, current, high, preset)
        return high, at_high


# lock points

def settled_voltages(params, n, band):
    """vctrl and vcoarse where the slow path rests with the ring at N x Fref."""
    path = params["slow_path"]
    centre = params["vdd"] / 2
    needed = n * params["fref_hz"] - params["band_f_mid_hz"][band]
    kf, kc = params["band_kv_hz_per_v"][band], params["band_kc_hz_per_v"][band]
    if path["pole_hz"] > 0:
        ratio = path["gain_hz"] / path["pole_hz"]
        offset = needed / (kf + kc * ratio)
        return centre + offset, centre + ratio * offset
    if kc <= 0:
        raise ValueError(f"band {band}: an integrating slow path needs a positive coarse gain")
    return centre, centre + needed / kc


def lock_point(params, n, which, band=None):
    """The loop's state at a lock point: vctrl, vcoarse, the fast and coarse gains and Icp.

    At the hand-over after the search vcoarse is still at vdd/2 and vctrl
    sits where the band's fast curve meets N x Fref. At the settled point
    the slow path has come to rest. Measured points in params["lock"] win
    over the band's straight line.
    """
    if which not in ("handover", "settled"):
        raise ValueError(f"a lock point is 'handover' or 'settled', not {which!r}")
    band = band_for(params, n) if band is None else band
    measured = params.get("lock", {}).get(str(n), {}).get(which)
    if measured is not None and measured.get("band", band) == band:
        return {"band": band, **measured}
    centre = params["vdd"] / 2
    if which == "handover":
        vctrl = centre + (n * params["fref_hz"] - params["band_f_mid_hz"][band]) / params["band_kv_hz_per_v"][band]
        vcoarse = centre
    else:
        vctrl, vcoarse = settled_voltages(params, n, band)
    icp = params.get("icp_lock_a", {}).get(str(n), params["icp_a"])
    return {"band": band, "vctrl_v": vctrl, "vcoarse_v": vcoarse, "kf_hz_per_v": params["band_kv_hz_per_v"][band],
            "kc_hz_per_v": params["band_kc_hz_per_v"][band], "icp_a": icp}


def at_point(params, n, which, band=None):
    """Parameters whose band line passes through a lock point with its own gains, and that point."""
    point = lock_point(params, n, which, band)
    band = point["band"]
    local = copy.deepcopy(params)
    centre = params["vdd"] / 2
    local["band_kv_hz_per_v"][band] = point["kf_hz_per_v"]
    local["band_kc_hz_per_v"][band] = point["kc_hz_per_v"]
    local["band_f_mid_hz"][band] = (n * params["fref_hz"] - point["kf_hz_per_v"] * (point["vctrl_v"] - centre)
                                    - point["kc_hz_per_v"] * (point["vcoarse_v"] - centre))
    local["icp_a"] = point["icp_a"]
    return local, point


# linear loop

def band_for(params, n):
    """The band that the control logic's search picks for N."""
    return band_search(params, n)[0]


def filter_impedance(params, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def loop_impedance(params, s):
    """The filter with the slow path's load beside it."""
    return 1 / (1 / filter_impedance(params, s) + slow_admittance(params["slow_path"], s))


def ring_gain(params, band, s):
    """Ring frequency over vctrl (Hz/V): Kf, plus Kc through the slow path."""
    kf = params["band_kv_hz_per_v"][band]
    kc = params["band_kc_hz_per_v"][band]
    return kf + kc * slow_transfer(params["slow_path"], s)


def open_loop(params, n, f, band=None):
    """Loop gain A(s) at frequency f: pump, filter and slow path, ring, divider and the PFD's sampling delay."""
    band = band_for(params, n) if band is None else band
    s = 2j * np.pi * np.asarray(f, dtype=float)
    pump = params["icp_a"] / (2 * np.pi)
    ring = 2 * np.pi * ring_gain(params, band, s) / s
    delay = np.exp(-s * params["pfd_delay_s"])
    return pump * loop_impedance(params, s) * ring / n * delay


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


def slow_doublet(params, band):
    """Pole and zero (Hz) of Kf + Kc H(s) for the lowpass or leaky slow path."""
    path = params["slow_path"]
    kf, kc = params["band_kv_hz_per_v"][band], params["band_kc_hz_per_v"][band]
    return path["pole_hz"], path["pole_hz"] + kc * path["gain_hz"] / kf


# phase-step response

def locked_plant(params, n, band=None, start="settled"):
    """A plant sitting in lock at N x Fref, at the settled point or at the hand-over after the search."""
    local, point = at_point(params, n, start, band)
    band = point["band"]
    plant = Plant(local)
    if not plant.low <= point["vctrl_v"] <= plant.high:
        raise ValueError(f"band {band} does not reach {n * FREF / 1e6:.1f} MHz inside the window")
    plant.vctrl = plant.n1 = point["vctrl_v"]
    plant.vcoarse = point["vcoarse_v"]
    # the fb edge of the previous cycle has just arrived with this ref edge
    plant.pfd = -1
    return plant, band


def step_errors(params, step_s, cycles, n=8, band=None, start="settled"):
    """PFD phase error of every reference cycle after the reference moves step_s earlier."""
    plant, band = locked_plant(params, n, band, start)
    plant.divided_phase -= step_s * params["fref_hz"]
    if step_s > 0:
        plant.pfd = 0
    else:
        # fb now arrives before the ref edge, so one cycle runs first to give its down pulse
        plant.step(band, n, False, True, True)
    return np.array([plant.step(band, n, False, True, True).phase_error for _ in range(cycles)])


def step_agreement(params, errors_after, step, n=8, band=None, offset=0.0, start="settled"):
    """Largest cycle-by-cycle gap between measured and model step errors, in % of the step.

    offset is the measured static phase offset before the step, which the
    model does not hold, so it is taken off the measured errors first.
    """
    measured = np.asarray(errors_after, dtype=float) - offset
    if measured.size == 0:
        raise ValueError("no measured errors after the step")
    if step == 0:
        raise ValueError("the step must not be zero")
    model = step_errors(params, step, measured.size, n, band, start)
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)


# equalizer

def equalizer_wiring(path=ROOT / "spice" / "equalizer.sp"):
    """Which periods each DVVC compares and which averaging circuits take its holds.

    Returns (compare, feeds): DVVC j integrates period j minus period
    compare[j], and its two holds go to the averaging circuits feeds[j].
    DVVC j's own window is window<j>, and the other unbarred window it takes
    is its reference period. Hold nodes are matched by name.
    """
    text = pathlib.Path(path).read_text()
    dvvcs, holds = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[-1] not in ("dvvc", "avg"):
            continue
        if words[-1] == "dvvc":
            match = re.fullmatch(r"xdvvc(\d)", words[0].lower())
            if not match:
                raise ValueError(f"{path}: DVVC instance {words[0]} is not named Xdvvc<j>")
            j = int(match.group(1))
            windows = [int(w[6:]) for w in words[1:] if re.fullmatch(r"window\d", w)]
            if len(windows) != 2 or windows[0] != j:
                raise ValueError(f"{path}: {words[0]} does not take its own window and one reference window")
            dvvcs[j] = (windows[1], [w for w in words[1:] if re.fullmatch(rf"hold{j}[ab]", w)])
        else:
            match = re.fullmatch(r"xavg(\d)", words[0].lower())
            if not match:
                raise ValueError(f"{path}: averaging instance {words[0]} is not named Xavg<n>")
            for node in words[1:3]:
                holds[node] = int(match.group(1))
    if sorted(dvvcs) != list(range(5)):
        raise ValueError(f"{path}: five DVVCs Xdvvc0 to Xdvvc4 expected, found {sorted(dvvcs)}")
    compare, feeds = [], []
    for j in range(5):
        reference, nodes = dvvcs[j]
        if len(nodes) != 2 or any(node not in holds for node in nodes):
            raise ValueError(f"{path}: the holds of DVVC {j} do not reach two averaging circuits")
        compare.append(reference)
        feeds.append([holds[node] for node in nodes])
    return compare, feeds


def _comparison(eq):
    """Rows of W: DVVC j's error is W[j] @ periods."""
    if "weights" in eq:
        return np.asarray(eq["weights"], dtype=float)
    weights = np.zeros((5, 5))
    for j, k in enumerate(eq["compare"]):
        weights[j, j] += 1
        weights[j, k] -= 1
    return weights


def _sharing(eq):
    """M[n, h]: averaging circuit n takes hold h (DVVC h // 2, hold h % 2) with weight 1/2."""
    sharing = np.zeros((5, 10))
    for j, pair in enumerate(eq["feeds"]):
        for side, n in enumerate(pair):
            sharing[n, 2 * j + side] += 0.5
    if not np.allclose(sharing.sum(axis=1), 1):
        raise ValueError("every averaging circuit must take exactly two holds")
    return sharing


def equalizer_update(eq):
    """The sampled update as x' = A x + B u, with x in mV from vmid and u the base periods and DVVC offsets (ps).

    State: the five DVVC levels, their ten holds, the five shares and the
    five veq. In one update each DVVC adds K times its period error plus its
    offset to its level, phi1 copies the level onto both holds, phi2 moves
    each share beta of the way to the mean of its two holds, and phi3 moves
    veq alpha of the way to the share. The periods are base + S veq, with S
    in ps/mV (row: output period, column: veq).
    """
    alpha, beta, gain = eq["alpha"], eq["beta"], eq["gain_mv_per_ps"]
    sensitivity = np.asarray(eq["sensitivity_ps_per_mv"], dtype=float)
    if sensitivity.shape != (5, 5):
        raise ValueError("the veq sensitivity must be 5 x 5 (row: output period, column: veq)")
    weights = _comparison(eq)
    sharing = _sharing(eq)
    copy_holds = np.repeat(np.eye(5), 2, axis=0)

    # rows of [state | input] for each group, in the order the phases run
    level = np.zeros((5, 35))
    level[:, 0:5] = np.eye(5)
    level[:, 20:25] = gain * weights @ sensitivity
    level[:, 25:30] = gain * weights
    level[:, 30:35] = gain * np.eye(5)
    holds = copy_holds @ level
    share = beta * sharing @ holds
    share[:, 15:20] += (1 - beta) * np.eye(5)
    veq = alpha * share
    veq[:, 20:25] += (1 - alpha) * np.eye(5)
    rows = np.vstack([level, holds, share, veq])
    return rows[:, :25], rows[:, 25:]


def equalizer_modes(eq):
    """Eigenvalues of the update, without the one mode that the DVVC levels' sum carries.

    When every column of W sums to zero, as with DVVC j comparing period j
    with another period, the sum of the levels only integrates the DVVC
    offsets. That mode stays at 1, and the equalizer's common-mode loop,
    outside this update, holds it.
    """
    a, _ = equalizer_update(eq)
    if np.allclose(_comparison(eq).sum(axis=0), 0):
        carrier = np.zeros(25)
        carrier[:5] = 1
        basis = linalg.null_space(carrier[None, :])
        a = basis.T @ a @ basis
    return np.linalg.eigvals(a)


def equalizer_radius(eq):
    """Largest magnitude among the update's modes: the slowest mode's contraction an update."""
    return float(np.max(np.abs(equalizer_modes(eq))))


def spread_updates(eq, base_ps, offsets_ps, updates, start=None):
    """Peak-to-peak of the five output periods (ps) before the first update and after each one.

    base_ps are the periods with every veq at vmid, offsets_ps the DVVC
    offsets, and start the state (mV from vmid) before the first update,
    zero by default as after the equalizer's reset.
    """
    base = np.asarray(base_ps, dtype=float)
    offsets = np.asarray(offsets_ps, dtype=float)
    if base.shape != (5,) or offsets.shape != (5,):
        raise ValueError("five base periods and five DVVC offsets are needed")
    a, b = equalizer_update(eq)
    sensitivity = np.asarray(eq["sensitivity_ps_per_mv"], dtype=float)
    state = np.zeros(25) if start is None else np.array(start, dtype=float)
    if state.shape != (25,):
        raise ValueError("the start state holds 25 values: levels, holds, shares and veq")
    drive = b @ np.concatenate([base, offsets])
    spreads = []
    for _ in range(updates + 1):
        periods = base + sensitivity @ state[20:25]
        spreads.append(float(periods.max() - periods.min()))
        state = a @ state + drive
    return np.array(spreads)


# cold start

LOCK_PHASE = 1e-9
COLD_START_LIMIT = 20000
SYNCHRONISER = 2
RTL = ROOT / "rtl"


def _rtl_parameter(path, name):
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", path.read_text())
    if not match:
        raise ValueError(f"{path}: no parameter {name}")
    return int(match.group(1))


def sequencer_timing(rtl=RTL):
    """The control logic's cycle counts, read from its RTL so the model follows any change."""
    rtl = pathlib.Path(rtl)
    sequencer = rtl / "clockgen_sequencer.sv"
    search = rtl / "clockgen_band_search.sv"
    lock = rtl / "clockgen_lock_detect.sv"
    return {
        "preset": _rtl_parameter(sequencer, "PRESET_CYCLES"),
        "equalize": _rtl_parameter(sequencer, "EQUALIZE_CYCLES"),
        "lock_timeout": _rtl_parameter(sequencer, "LOCK_TIMEOUT"),
        "settle": _rtl_parameter(search, "SETTLE"),
        "window": _rtl_parameter(search, "WINDOW"),
        "threshold": _rtl_parameter(search, "THRESHOLD"),
        "lock_window": _rtl_parameter(lock, "WINDOW"),
    }


def band_search(params, n, plant=None, timing=None):
    """The logic's search with the loop open: a binary search from band 4, then the neighbours of its result.

    Every window switches the band, lets it settle and counts fb edges. The
    binary search keeps a band whenever its count reaches the window, and
    the first band measured with the least distance from the window wins.
    Returns the chosen band and {band: count} in the order counted.
    """
    timing = sequencer_timing() if timing is None else timing
    plant = Plant(params) if plant is None else plant
    window = timing["window"]
    counts = {}

    def count(band):
        for _ in range(timing["settle"]):
            plant.step(band, n, True, False, False)
        counts[band] = sum(plant.step(band, n, True, False, False).fb_edges for _ in range(window))
        return counts[band]

    result, band = 0, 4
    for bit in (1, 0, None):
        if count(band) >= window:
            result = band
        if bit is not None:
            band = result | 1 << bit
    for neighbour in (result - 1, result, result + 1):
        if 0 <= neighbour < BANDS and neighbour not in counts:
            count(neighbour)
    best = None
    for band, value in counts.items():
        if best is None or abs(value - window) < abs(counts[best] - window):
            best = band
    return best, counts


class ColdStart(NamedTuple):
    time_s: float
    band: int
    counts: dict
    cycles: dict


def cold_start(params, n, timing=None):
    """Time from the release of reset to the lock flag, through the sequencer's states.

    The reset synchroniser, the preset wait, the band search and EQUALIZE
    run with preset high. The pump then starts at the hand-over point, and
    lock is flagged once the running count of ref minus fb edges has taken
    at most two neighbouring values, and the phase error stayed within the
    phase window, over the lock window. The logic's own register and
    synchroniser delays, a few cycles in all, are left out.
    """
    timing = sequencer_timing() if timing is None else timing
    plant = Plant(params)
    cycles = {"reset": SYNCHRONISER, "preset": timing["preset"]}
    for _ in range(SYNCHRONISER + timing["preset"]):
        plant.step(4, n, True, False, False)

    band, counts = band_search(params, n, plant, timing)
    cycles["search"] = len(counts) * (timing["settle"] + timing["window"])
    if abs(counts[band] - timing["window"]) > timing["threshold"]:
        raise ValueError(f"no band covers N = {n}: the nearest count is {counts[band]} of {timing['window']}")

    cycles["equalize"] = timing["equalize"]
    for _ in range(timing["equalize"]):
        plant.step(band, n, True, False, True)

    # the pump starts where the hand-over point's own gains hold
    plant.params, _ = at_point(params, n, "handover", band)
    history = []
    running = 0
    for k in range(COLD_START_LIMIT):
        cycle = plant.step(band, n, False, True, True)
        running += 1 - cycle.fb_edges
        history.append((running, abs(cycle.phase_error)))
        window = history[-timing["lock_window"]:]
        if len(window) == timing["lock_window"]:
            moved = max(c for c, _ in window) - min(c for c, _ in window)
            if moved <= 1 and max(e for _, e in window) <= LOCK_PHASE:
                cycles["locking"] = k + 1
                return ColdStart(sum(cycles.values()) / params["fref_hz"], band, counts, cycles)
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
    output = 5 ** 2

    # Ring. Its fractional frequency noise is held when N differs from the ISF run.
    ring = noise["ring"]
    s_ring = (f0 / f) ** 2 * (ring["white_s"] + ring["flicker"] / f)
    sources = {"ring": output * s_ring * np.abs(high_pass) ** 2}

    # pump and filter, as currents into vctrl
    to_ring = loop_impedance(params, s) * ring_gain(params, band, s) / f * high_pass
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
