"""Update figures, sensitivity and loop radius of the equalizer bench."""
import pathlib

import numpy as np
import pytest

from clockgen import eqbench
from clockgen.sim import SimulationError

MEASURED = np.loadtxt(pathlib.Path(__file__).parent / "cases" / "eq_sensitivity_tt.txt")

LOG = """Doing analysis at TEMP = 25.000000
eq_beta = 0.98
eq_alpha = 0.84
eq_alpha_beta = 0.83
update_lag_ns = 0.8
veq_step_mv = 7.8
veq_kick_mv = -0.46
end_ns = 6
"""


def test_update_figures_are_read():
    figures = eqbench.read_figures(LOG, eqbench.UPDATE_FIGURES)
    assert figures["eq_alpha"] == 0.84
    assert figures["veq_kick_mv"] == -0.46
    assert eqbench.lag_fraction(figures) == pytest.approx(0.1)


@pytest.mark.parametrize("text", [
    LOG.replace("eq_alpha = 0.84\n", ""),
    LOG.replace("eq_alpha = 0.84", "eq_alpha = $&eq_alpha"),
    LOG.replace("eq_alpha = 0.84", "eq_alpha = nan"),
    LOG + "eq_beta = 0.5\n",
    LOG + " meas tran v1 find v(xstage.eq_gate) at=vexprint8 failed!\n",
    "",
])
def test_missing_or_garbled_update_figures_fail(text):
    with pytest.raises(SimulationError):
        eqbench.read_figures(text, eqbench.UPDATE_FIGURES)


def test_wiring_of_the_equalizer():
    difference, average = eqbench.wiring()
    assert np.allclose(difference.sum(axis=1), 0)
    assert difference[0, 0] == 1 and difference[0, 2] == -1
    assert np.allclose(average.sum(axis=1), 1)
    # averaging circuit 1 takes DVVC 0 at half weight, DVVCs 2 and 4 at a quarter
    assert average[1].tolist() == [0.5, 0, 0.25, 0, 0.25]


def two_state_radius(s, gain, alpha, distance):
    """Radius of the same loop with period j on veq j alone and veq j on DVVC j alone, by hand."""
    worst = 0.0
    for k in range(1, 5):
        eigen = 1 - np.exp(2j * np.pi * k * distance / 5)
        reading = -s * gain * eigen
        roots = np.roots([1, -(2 - alpha + alpha * reading), 1 - alpha])
        worst = max(worst, max(abs(roots)))
    return worst


@pytest.mark.parametrize("gain", [2.0, 6.0, 12.0])
def test_radius_against_the_update_by_hand(gain):
    difference, _ = eqbench.wiring()
    matrices = (difference, np.eye(5))
    s, alpha = 0.1, 0.8
    expected = two_state_radius(s, gain, alpha, eqbench.DISTANCE)
    measured = eqbench.radius(-s * np.eye(5), gain, alpha, 0.0, matrices)
    assert measured == pytest.approx(expected, rel=1e-9)


def test_radius_of_an_iterated_update():
    rng = np.random.default_rng(3)
    difference, average = eqbench.wiring()
    matrix = MEASURED
    gain, alpha, lag = 7.0, 0.84, 0.1
    levels = rng.standard_normal(5)
    veq = average @ levels
    before = veq.copy()
    norms = []
    for _ in range(30):
        reading = difference @ matrix @ ((1 - lag) * veq + lag * before)
        levels = levels + gain * reading
        before, veq = veq, veq + alpha * (average @ levels - veq)
        # the sum of the levels is conserved, so the step shows the decay without it
        norms.append(np.linalg.norm(gain * reading))
    rate = (norms[-1] / norms[-16]) ** (1 / 15)
    assert rate == pytest.approx(eqbench.radius(matrix, gain, alpha, lag), rel=0.03)


def test_wrong_sign_of_gain_does_not_settle():
    matrix = MEASURED
    assert eqbench.radius(matrix, 7.0, 0.84, 0.1) < 0.6
    assert eqbench.radius(matrix, -7.0, 0.84, 0.1) > 1


def test_gain_range_bounds_meet_the_limit():
    matrix = MEASURED
    low, high, best_gain, best_radius = eqbench.gain_range(matrix, 0.84, 0.1)
    assert low < best_gain < high
    assert best_radius < eqbench.RADIUS_LIMIT
    for edge, outside in ((low, low * 0.97), (high, high * 1.03)):
        assert eqbench.radius(matrix, edge, 0.84, 0.1) <= eqbench.RADIUS_LIMIT
        assert eqbench.radius(matrix, outside, 0.84, 0.1) > eqbench.RADIUS_LIMIT
    assert eqbench.gain_range(matrix, 0.3, 0.1)[0] is None


def test_next_band_steps_towards_the_target():
    assert eqbench.next_band(3, eqbench.TARGET * 1.19) == 4
    assert eqbench.next_band(3, eqbench.TARGET / 1.19 ** 3) == 0
    assert eqbench.next_band(6, eqbench.TARGET * 1.19 ** 3) == 7


def edge_wave(t, edges, width=2e-12):
    """A wave that rises through 0.5 at every edge and falls halfway to the next."""
    times, values = [], []
    for first, second in zip(edges[:-1], edges[1:]):
        middle = (first + second) / 2
        times += [first - width, first + width, middle - width, middle + width]
        values += [0.0, 1.0, 1.0, 0.0]
    return np.interp(t, times, values)


def write_run(path, periods_up, periods_down, flip, stop, period=1e-9):
    """wave.txt of a ring and an output whose five periods change at flip."""
    ring_edges, out_edges, now = [], [], 0.05e-9
    while now < stop:
        periods = periods_up if now < flip else periods_down
        ring_edges.append(now)
        scale = period / sum(periods)
        for gap in periods:
            out_edges.append(now)
            now += gap * scale
    t = np.arange(0, stop, 0.5e-12)
    rows = np.column_stack([t, edge_wave(t, ring_edges), edge_wave(t, out_edges)])
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "wave.txt", rows, header="time v(ph0) v(clkout)", comments="")


def test_sensitivity_matrix_of_known_periods(tmp_path):
    class Plain:
        vdd = 1.0
    period = 1e-9
    begin = eqbench.SETTLE * period
    flip = begin + (eqbench.RESETTLE + eqbench.MEASURE) * period
    stop = flip + (eqbench.RESETTLE + eqbench.MEASURE) * period
    windows = ((begin + eqbench.RESETTLE * period, flip), (flip + eqbench.RESETTLE * period, stop))
    base = np.array([200.0, 200.0, 200.0, 200.0, 200.0])
    folders = []
    for n in range(5):
        change = np.zeros(5)
        change[(3 * n + 2) % 5] = -2.0
        change[(3 * n + 3) % 5] = 2.0
        write_run(tmp_path / f"veq{n}", base + change, base - change, flip, stop)
        folders.append(tmp_path / f"veq{n}")
    matrix = eqbench.sensitivity_matrix(Plain(), folders, windows, stop)
    expected = np.zeros((5, 5))
    for n in range(5):
        expected[(3 * n + 2) % 5, n] = -2.0 / 20
        expected[(3 * n + 3) % 5, n] = 2.0 / 20
    assert np.allclose(matrix, expected, atol=2e-3)


def test_sensitivity_run_cut_short_fails(tmp_path):
    class Plain:
        vdd = 1.0
    period = 1e-9
    stop = 15 * period
    windows = ((5e-9, 9e-9), (11e-9, 15e-9))
    base = np.full(5, 200.0)
    for n in range(5):
        write_run(tmp_path / f"veq{n}", base, base, 9e-9, 12e-9 if n == 3 else stop)
    with pytest.raises(SimulationError, match="veq3"):
        eqbench.sensitivity_matrix(Plain(), [tmp_path / f"veq{n}" for n in range(5)], windows, stop)
