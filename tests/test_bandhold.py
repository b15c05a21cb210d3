"""Known-answer tests of the band-hold bench's search, rooms, periods and loop figures."""
import numpy as np
import pytest

from clockgen import bandhold
from clockgen.bandhold import (brackets, choose, count_error, hold_end, loop_figures, predicted, room_pct,
                               rooms, transconductor_figures, worst_case)

CENTRES = {2: 1132.4, 3: 946.3, 4: 789.2, 5: 658.0}


# search

def test_count_error_is_the_distance_from_the_window_in_counts():
    assert count_error(875.0, 875.0) == pytest.approx(0.0)
    assert count_error(822.0, 875.0) == pytest.approx(64 - 64 * 822.0 / 875.0)
    assert count_error(982.0, 875.0) == pytest.approx(64 * 982.0 / 875.0 - 64)


def test_each_target_takes_the_band_with_the_nearest_count():
    assert choose(CENTRES, 750.0)[0] == 4
    assert choose(CENTRES, 875.0)[0] == 3
    assert choose(CENTRES, 1000.0)[0] == 3


def test_a_band_far_from_a_tie_is_the_only_one_held():
    # band 7 is 3.9 counts off, band 6 7.8 counts
    nearest, bands = choose({6: 982.0, 7: 822.0}, 875.0)
    assert nearest == 7 and bands == [7]


def test_a_band_that_whole_counts_can_tie_is_held_too():
    # band 3 is 5.4 counts slow and band 2 6.4 counts fast: 6 against 6 can tie
    nearest, bands = choose({2: 824.8, 3: 686.7}, 750.0)
    assert nearest == 3 and bands == [2, 3]
    nearest, bands = choose({2: 686.7, 3: 824.8}, 750.0)
    assert nearest == 2 and bands == [2, 3]


def test_brackets_take_the_bands_on_both_sides_of_every_target():
    assert brackets(CENTRES) == {2, 3, 4, 5}
    assert brackets({5: 1045.5, 6: 874.7, 7: 731.9}) == {5, 6, 7}


def test_unmeasured_centres_follow_the_band_step():
    guess = predicted({3: 1000.0})
    assert guess[3] == 1000.0
    assert guess[4] == pytest.approx(1000.0 / 1.21)
    assert guess[1] == pytest.approx(1000.0 * 1.21 ** 2)


# hold

def test_the_loop_heads_for_the_top_when_the_target_is_above_the_centre():
    assert hold_end(4, 875.0, CENTRES) == "top"
    assert hold_end(4, 750.0, CENTRES) == "bottom"
    assert hold_end(6, 600.0, CENTRES) == "top"
    assert hold_end(6, 500.0, CENTRES) == "bottom"


def test_room_is_positive_inside_the_window_at_either_end():
    assert room_pct("top", 900.0, 875.0) == pytest.approx(100 * (900 / 875 - 1))
    assert room_pct("top", 850.0, 875.0) < 0
    assert room_pct("bottom", 300.0, 750.0) == pytest.approx(60.0)
    assert room_pct("bottom", 800.0, 750.0) < 0


def test_rooms_keep_the_least_of_the_bands_the_search_can_pick():
    cases = [("C", 6, 2, "B", "top"), ("C", 6, 3, "B", "top")]
    ends = {(2, "B", "top"): {"mhz": 886.0}, (3, "B", "top"): {"mhz": 778.0}}
    assert rooms(cases, ends)[("C", 6, "B")] == (pytest.approx(100 * (778 / 750 - 1)), 3, "top")
    assert rooms(cases[::-1], ends)[("C", 6, "B")][1] == 3


def test_worst_case_is_found_in_either_order():
    least = {("A", 8, "B"): (18.5, 3, "top"), ("C", 6, "B"): (9.7, 5, "top"), ("B", 8, "C"): (66.0, 2, "bottom")}
    assert worst_case(least) == (("C", 6, "B"), (9.7, 5, "top"))
    assert worst_case(dict(reversed(list(least.items())))) == (("C", 6, "B"), (9.7, 5, "top"))


# counted cycles

def write_ring(path, periods, vdd=0.7, step=2e-12, cut=None):
    """ph0 as a square wave that rises at 0.1 ns and then after each of the given periods."""
    edges = np.concatenate([[0.1e-9], 0.1e-9 + np.cumsum(periods)])
    t = np.arange(0, edges[-1] + periods[-1] / 2, step)
    phase = np.interp(t, edges, np.arange(len(edges)), right=len(edges))
    v = np.where((t >= edges[0]) & ((phase % 1) < 0.5), vdd, 0.0)
    if cut is not None:
        t, v = t[t < cut], v[t < cut]
    lines = ["time v(ph0)"] + [f"{a:.12e} {b:.6e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")
    return float(t[-1])


def test_the_second_cycle_is_counted_not_the_kick(tmp_path):
    stop = write_ring(tmp_path / "wave.txt", [1.2e-9, 1.0e-9, 0.9e-9, 0.9e-9])
    period, early = bandhold.period_of(tmp_path, 0.7, stop)
    assert early is None
    assert period == pytest.approx(1.0e-9, rel=1e-2)


def test_too_few_cycles_give_the_last_period_for_a_longer_run(tmp_path):
    stop = write_ring(tmp_path / "wave.txt", [1.2e-9, 1.0e-9], cut=1.6e-9)
    period, early = bandhold.period_of(tmp_path, 0.7, stop)
    assert period is None and early == pytest.approx(1.2e-9, rel=1e-2)


def test_a_run_that_stopped_early_fails(tmp_path):
    stop = write_ring(tmp_path / "wave.txt", [1.2e-9, 1.0e-9, 0.9e-9], cut=2.0e-9)
    with pytest.raises(bandhold.SimulationError):
        bandhold.period_of(tmp_path, 0.7, stop + 1e-9)


def test_a_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(bandhold.waveform.WaveformError):
        bandhold.period_of(tmp_path, 0.7, 1e-9)
    (tmp_path / "wave.txt").write_text("time v(ph0)\n0 0\n1e-12 0.7 0.3\n")
    with pytest.raises(bandhold.waveform.WaveformError):
        bandhold.period_of(tmp_path, 0.7, 1e-12)


# slow path

def test_transconductor_figures_from_a_known_line():
    # 0.25 uS about vmid - 5 mV, 12.5 nS out: 10 mV more at vcoarse takes 125 pA
    vctrl = 0.35 + np.arange(-0.04, 0.0401, 0.002)
    current = 0.25e-6 * (vctrl - 0.345)
    nudged = current - 12.5e-9 * 0.01
    figures = transconductor_figures(vctrl, current, nudged, 0.01, 0.35)
    assert figures["rest"] == pytest.approx(-0.005, abs=1e-6)
    assert figures["gm"] == pytest.approx(0.25e-6)
    assert figures["g_out"] == pytest.approx(12.5e-9)


def test_transconductor_of_the_wrong_sign_fails():
    vctrl = 0.35 + np.arange(-0.04, 0.0401, 0.002)
    current = -0.25e-6 * (vctrl - 0.345)
    with pytest.raises(bandhold.SimulationError):
        transconductor_figures(vctrl, current, current, 0.01, 0.35)


# loop with the slow path

def test_without_coarse_gain_the_slow_path_changes_nothing():
    figures = dict(loop_figures(1.0e9, 0.0, 0.25e-6, 12.5e-9, 0.7, 1.0, 1.0, 1e9))
    assert figures["phase_margin_deg"] == pytest.approx(figures["phase_margin_fine_deg"])
    assert figures["step_tail_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["release_error_ps"] == pytest.approx(0.0, abs=1e-9)


def test_slow_zero_sits_above_its_pole_by_the_dc_gain_times_the_gain_ratio():
    figures = dict(loop_figures(1.0e9, 2.5e9, 0.25e-6, 12.5e-9, 0.7, 1.0, 1.0, 1e9))
    assert figures["slow_pole_hz"] == pytest.approx(12.5e-9 / (2 * np.pi * 16e-12))
    assert figures["slow_zero_khz"] * 1e3 == pytest.approx(figures["slow_pole_hz"] * (1 + 20 * 2.5))
    assert figures["crossover_mhz"] == pytest.approx(figures["crossover_fine_mhz"], rel=1e-2)


def write_noise(path, slope):
    frequency = np.logspace(2, 7, 51)
    out = 1e-7 * (1e4 / frequency) ** slope
    lines = ["frequency onoise_spectrum inoise_spectrum"] + [f"{f:.8e} {o:.8e} 3.6e-07" for f, o in zip(frequency, out)]
    path.write_text("\n".join(lines) + "\n")


def test_noise_densities_are_read_at_their_frequencies(tmp_path):
    write_noise(tmp_path / "noise.txt", 1.0)
    figures = dict(bandhold.noise_figures(tmp_path / "noise.txt"))
    assert figures["noise_vcoarse_10k_nv"] == pytest.approx(100.0, rel=1e-6)
    assert figures["noise_vcoarse_100k_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["noise_vcoarse_1k_nv"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["noise_vctrl_1000k_nv"] == pytest.approx(360.0, rel=1e-6)


def test_a_short_or_garbled_noise_spectrum_fails(tmp_path):
    with pytest.raises(bandhold.SimulationError):
        bandhold.noise_figures(tmp_path / "noise.txt")
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum inoise_spectrum\n1e2 1e-7 3e-7\n1e4 1e-8\n")
    with pytest.raises(bandhold.SimulationError):
        bandhold.noise_figures(tmp_path / "noise.txt")
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum inoise_spectrum\n1e2 1e-7 3e-7\n1e5 1e-8 3e-7\n")
    with pytest.raises(bandhold.SimulationError):
        bandhold.noise_figures(tmp_path / "noise.txt")
