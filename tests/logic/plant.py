"""Phase-domain plant of the clockgen loop for the control-logic bench."""
import math
from collections import deque

FREF = 125e6
TREF = 1.0 / FREF
BANDS = 8
BAND_STEP = 1.19
ICP_STEP_CODES = 8
ICP_CODE = 5
WINDOW_EDGE = 0.2
PHASE_WINDOW = 1e-9
RAIL_MARGIN = 0.1

# Recorded figures of each corner. vdd, rscale and cscale are the corners of
# the specification's limits. fmin and fmax are the ring bench's lowest and
# highest ring frequencies, band 7 at vctrl = 0.2 V and band 0 at
# vdd - 0.2 V (the project overview, Results). icp8 is the pump bench's
# current at code 8 with vctrl at vdd/2 ("Charge pump, bias and loop
# filter", Results). R, C1 and C2 are the filter's values before the
# corner's scaling ("Charge pump, bias and loop filter", Filter).
RECORDED = {
    "tt": {"vdd": 0.700, "rscale": 1.0, "cscale": 1.0,
           "fmin": 394.6e6, "fmax": 1810.2e6, "icp8": 22.01e-6},
    "ss": {"vdd": 0.665, "rscale": 1.2, "cscale": 1.2,
           "fmin": 244.6e6, "fmax": 1093.9e6, "icp8": 17.75e-6},
    "ff": {"vdd": 0.735, "rscale": 0.8, "cscale": 0.8,
           "fmin": 685.6e6, "fmax": 3114.6e6, "icp8": 29.04e-6},
}
FILTER = {"r": 12e3, "c1": 40e-12, "c2": 1.5e-12}
NSEL_DIVIDE = {0: 6, 1: 7, 2: 8}


def corner_parameters(corner):
    """Per-band tuning, pump and filter of one corner, keyed as the phase-domain model keys them.

    The bands step by 19% (ring bench), so the span of one band over the
    control window follows from fmax / fmin over the seven steps between
    band 0 and band 7. Kv of each band is that span over the window, about
    0.9 to 1.05 times the band's frequency per volt, as the ring bench shows.
    """
    recorded = RECORDED[corner]
    vdd = recorded["vdd"]
    half_window = vdd / 2 - WINDOW_EDGE
    span = recorded["fmax"] / recorded["fmin"] / BAND_STEP ** (BANDS - 1)
    relative_kv = (span - 1) / (span + 1) / half_window
    f_band0 = recorded["fmax"] / (1 + relative_kv * half_window)
    f_mid = [f_band0 / BAND_STEP ** band for band in range(BANDS)]
    return {
        "fref_hz": FREF,
        "vdd": vdd,
        "window_v": [WINDOW_EDGE, vdd - WINDOW_EDGE],
        "band_f_mid_hz": f_mid,
        "band_kv_hz_per_v": [relative_kv * f for f in f_mid],
        "icp_a": recorded["icp8"] * ICP_CODE / ICP_STEP_CODES,
        "icp_code": ICP_CODE,
        "r_ohm": FILTER["r"] * recorded["rscale"],
        "c1_f": FILTER["c1"] * recorded["cscale"],
        "c2_f": FILTER["c2"] * recorded["cscale"],
    }


class Plant:
    """PFD, pump, filter, ring and divider, advanced from edge to edge.

    The pump current is constant between two edges, so the filter is solved
    exactly over each interval and the divided phase is integrated with
    Simpson's rule. Times are in seconds and phase in fb cycles.
    """

    def __init__(self, params, phase=0.3):
        self.vdd = params["vdd"]
        self.vmid = self.vdd / 2
        self.window = tuple(params["window_v"])
        self.f_mid = list(params["band_f_mid_hz"])
        self.kv = list(params["band_kv_hz_per_v"])
        self.icp_step = params["icp_a"] / params["icp_code"]
        self.r, self.c1, self.c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
        self.tau = self.r * self.c1 * self.c2 / (self.c1 + self.c2)

        self.time = 0.0
        self.v1 = self.v2 = self.vmid
        self.phase = phase
        self.next_edge = math.floor(phase * 2 + 1) / 2
        self.pfd = 0
        self.scale = 1.0

        self.band = 0
        self.icp_code = 0
        self.preset = True
        self.cp_en = False
        self.divide = 8

        self.fb_rises = deque(maxlen=16)
        self.phase_error = None

    # controls from the logic
    def set_controls(self, band, icp_code, preset, cp_en, nsel):
        if nsel not in NSEL_DIVIDE:
            raise ValueError(f"nsel {nsel} selects no divide ratio")
        self.band = band
        self.icp_code = icp_code
        self.preset = bool(preset)
        self.cp_en = bool(cp_en)
        self.divide = NSEL_DIVIDE[nsel]
        if self.preset:
            self.v1 = self.v2 = self.vmid

    def ring_frequency(self, vctrl):
        low, high = self.window
        held = min(max(vctrl, low), high)
        return self.scale * (self.f_mid[self.band] + self.kv[self.band] * (held - self.vmid))

    def pump_current(self):
        if self.preset or not self.cp_en or self.pfd == 0:
            return 0.0
        if self.pfd > 0 and self.v2 >= self.vdd - RAIL_MARGIN:
            return 0.0
        if self.pfd < 0 and self.v2 <= RAIL_MARGIN:
            return 0.0
        return self.pfd * self.icp_code * self.icp_step

    # filter and phase over an interval of constant current
    def filter_state(self, current, interval):
        charge = self.c1 * self.v1 + self.c2 * self.v2 + current * interval
        settled = current * self.tau / self.c2
        difference = settled + (self.v2 - self.v1 - settled) * math.exp(-interval / self.tau)
        v1 = (charge - self.c2 * difference) / (self.c1 + self.c2)
        return v1, v1 + difference

    def phase_advance(self, current, interval):
        if self.preset:
            return self.ring_frequency(self.vmid) * interval / self.divide
        _, v_half = self.filter_state(current, interval / 2)
        _, v_end = self.filter_state(current, interval)
        mean = (self.ring_frequency(self.v2) + 4 * self.ring_frequency(v_half)
                + self.ring_frequency(v_end)) / 6
        return mean * interval / self.divide

    def advance(self, until):
        interval = until - self.time
        if interval < 0:
            raise ValueError("the plant cannot go back in time")
        current = self.pump_current()
        self.phase += self.phase_advance(current, interval)
        if not self.preset:
            self.v1, self.v2 = self.filter_state(current, interval)
            rail_low, rail_high = RAIL_MARGIN, self.vdd - RAIL_MARGIN
            self.v1 = min(max(self.v1, rail_low), rail_high)
            self.v2 = min(max(self.v2, rail_low), rail_high)
        self.time = until

    def next_fb_edge(self):
        """Time of the next fb edge, with the current held until then."""
        target = self.next_edge
        current = self.pump_current()
        frequency = self.ring_frequency(self.v2) / self.divide
        interval = (target - self.phase) / frequency

        # two Newton steps on the phase over the interval
        for _ in range(2):
            reached = self.phase + self.phase_advance(current, interval)
            _, v_end = self.filter_state(current, interval)
            interval += (target - reached) / (self.ring_frequency(v_end) / self.divide)
        return self.time + max(interval, 0.0), target

    # edges
    def ref_rise(self):
        self.pfd = 0 if self.pfd < 0 else 1

    def fb_edge(self, target):
        self.phase = target
        self.next_edge = target + 0.5
        rising = target == math.floor(target)
        if rising:
            self.fb_rises.append(self.time)
            self.pfd = 0 if self.pfd > 0 else -1
        return rising

    def judge_phase(self, ref_time):
        """fb edge nearest to the ref edge at ref_time, and whether it is within 1 ns."""
        nearby = [t - ref_time for t in self.fb_rises if abs(t - ref_time) <= TREF / 2]
        self.phase_error = min(nearby, key=abs) if nearby else None
        return self.phase_error is not None and abs(self.phase_error) <= PHASE_WINDOW

    # disturbances
    def swallow(self, edges):
        """The divider misses this many fb cycles."""
        self.phase -= edges


def band_distances(params, divide):
    """Distance from 64 of each band's count at vdd/2."""
    return [abs(64 * f / divide / params["fref_hz"] - 64) for f in params["band_f_mid_hz"]]


def nearest_band(params, divide):
    """Band whose count at vdd/2 comes nearest to 64, and that count's distance."""
    distances = band_distances(params, divide)
    band = min(range(BANDS), key=lambda b: distances[b])
    return band, distances[band]
