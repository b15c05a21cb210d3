"""Known-answer tests of the ring bench's own figures and start state."""
import pytest

from clockgen import ringbench

# band ends at tt from the sixteen-transient ring deck, with the overlap it printed
LOW = [1369.31, 1153.84, 966.794, 809.055, 676.05, 564.885, 471.98, 394.576]
HIGH = [1805.33, 1526.52, 1280.06, 1070.64, 893.66, 745.786, 622.409, 519.819]


def test_overlap_matches_the_ring_deck():
    assert ringbench.overlap_pct(LOW, HIGH) == pytest.approx(31.7989, abs=1e-3)


def test_overlap_takes_the_wider_band_and_can_go_negative():
    assert ringbench.overlap_pct([90, 100], [110, 130]) == pytest.approx(100 * (130 - 90) / 30)
    assert ringbench.overlap_pct([100, 70], [130, 90]) == pytest.approx(100 * (90 - 100) / 30)


def test_period_guess_steps_by_band_and_window():
    kicked = 0.55e-9
    assert ringbench.period_guess(kicked, ringbench.KICK_BAND, "hi") == pytest.approx(kicked)
    assert ringbench.period_guess(kicked, 3, "hi") == pytest.approx(kicked * ringbench.BAND_STEP ** 3)
    assert ringbench.period_guess(kicked, 3, "lo") == pytest.approx(
        kicked * ringbench.BAND_STEP ** 3 * ringbench.WINDOW_RATIO)


def test_initial_conditions_leave_the_sources_alone():
    text = ringbench.initial({"ph0": 0.7, "vctrl": 0.3, "th3": 0.7, "xring.xstage0.tail": 0.05})
    assert ".ic v(ph0)=" in text and ".ic v(xring.xstage0.tail)=" in text
    assert "vctrl" not in text and "th3" not in text
