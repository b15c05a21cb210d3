"""Phase-domain plant of the clockgen loop for the control-logic bench."""
import math
from collections import deque

FREF = 125e6
TREF = 1.0 / FREF
BANDS = 8
PHASE_WINDOW = 1e-9

NSEL_DIVIDE = {0: 6, 1: 7, 2: 8}


def band_distances(params, divide):
    """Distance from 64 of each band's count at vdd/2."""
    return [abs(64 * f / divide / params["fref_hz"] - 64) for f in params["band_f_mid_hz"]]


def nearest_band(params, divide):
    """Band whose count at vdd/2 comes nearest to 64, and that count's distance."""
    distances = band_distances(params, divide)
    band = min(range(BANDS), key=lambda b: distances[b])
    return band, distances[band]


class ModelPlant:
    """The phase-domain model's cycle plant, with fb edges placed inside each cycle.

    The model steps whole reference cycles and returns the count of fb edges
    and the phase error at the ref edge. We place each fb edge where the
    divided phase crosses its level, interpolated linearly over the cycle.
    """

    def __init__(self, params, phase=0.3):
        from clockgen import model

        self.model = model.Plant(params, phase=phase)
        self.divide = 8
        self.band = 0
        self.preset = True
        self.cp_en = False
        self.eq_en = False
        self.time = 0.0
        self.edges = deque()
        self.missing = 0
        self.phase_error = None

    @property
    def phase(self):
        return self.model.divided_phase

    def set_controls(self, band, icp_code, preset, cp_en, nsel, eq_en=False):
        if nsel not in NSEL_DIVIDE:
            raise ValueError(f"nsel {nsel} selects no divide ratio")
        self.band, self.preset, self.cp_en = band, bool(preset), bool(cp_en)
        self.eq_en = bool(eq_en)
        self.divide = NSEL_DIVIDE[nsel]

    def advance(self, until):
        self.time = until

    def ref_rise(self):
        start = self.model.divided_phase
        cycle = self.model.step(self.band, self.divide, self.preset, self.cp_en, self.eq_en)
        end = self.model.divided_phase
        self.phase_error = cycle.phase_error
        level = math.floor(start * 2) / 2 + 0.5
        while level <= end:
            share = (level - start) / (end - start)
            if self.missing:
                self.missing -= 1
            else:
                self.edges.append((self.time + share * TREF, level))
            level += 0.5

    def next_fb_edge(self):
        if self.edges:
            return self.edges[0]
        return math.inf, None

    def fb_edge(self, target):
        self.edges.popleft()
        return target == math.floor(target)

    def judge_phase(self, ref_time):
        return self.phase_error is not None and abs(self.phase_error) <= PHASE_WINDOW

    def swallow(self, edges):
        """The logic misses this many fb cycles. The model's own PFD still sees them."""
        self.missing += 2 * edges
