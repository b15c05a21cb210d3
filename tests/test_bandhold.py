"""Known-answer tests of the band-hold bench's band choice and loop figures."""
import pytest

from clockgen.bandhold import choose, loop_figures, needed_centres, predicted, worst_targets

CENTRES = {2: 1126.5, 3: 941.4, 4: 785.1, 5: 654.6}


# band choice

def test_each_target_takes_the_nearest_centre():
    assert choose(CENTRES) == {6: 4, 7: 3, 8: 3}


def test_worst_targets_lie_midway_to_the_neighbours():
    upper, lower = worst_targets(3, CENTRES, choose(CENTRES))
    assert upper == pytest.approx((1126.5 + 941.4) / 2)
    assert lower == pytest.approx((941.4 + 785.1) / 2)


def test_an_end_band_is_bounded_by_its_targets_and_centre():
    centres = {6: 870.4, 7: 728.4}
    chosen = {6: 7, 7: 6, 8: 6}
    upper, lower = worst_targets(7, centres, chosen)
    assert upper == pytest.approx((870.4 + 728.4) / 2)
    assert lower == pytest.approx(728.4)


def test_an_end_band_below_its_target_reaches_up_to_the_target():
    centres = {0: 960.0, 1: 806.7}
    upper, _ = worst_targets(0, centres, {6: 1, 7: 1, 8: 0})
    assert upper == pytest.approx(1000.0)


def test_neighbours_of_every_chosen_band_are_counted():
    assert needed_centres({6: 4, 7: 3, 8: 3}) == {2, 3, 4, 5}
    assert needed_centres({6: 7, 7: 6, 8: 7}) == {5, 6, 7}


def test_unmeasured_centres_follow_the_band_step():
    guess = predicted({3: 1000.0})
    assert guess[3] == 1000.0
    assert guess[4] == pytest.approx(1000.0 / 1.19)
    assert guess[1] == pytest.approx(1000.0 * 1.19 ** 2)


# loop with the slow path

def test_without_coarse_gain_the_slow_path_changes_nothing():
    figures = dict(loop_figures(1.0e9, 0.0, 0.7, 1.0, 1.0, 1e9))
    assert figures["phase_margin_deg"] == pytest.approx(figures["phase_margin_fine_deg"])
    assert figures["step_tail_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["release_error_ps"] == pytest.approx(0.0, abs=1e-9)


def test_doublet_zero_sits_above_its_pole_by_the_gain_ratio():
    figures = dict(loop_figures(1.0e9, 2.0e9, 0.7, 1.0, 1.0, 1e9))
    assert figures["doublet_zero_khz"] == pytest.approx(3 * figures["doublet_pole_khz"])
    assert figures["crossover_mhz"] == pytest.approx(figures["crossover_fine_mhz"], rel=1e-3)
