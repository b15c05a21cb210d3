"""Known-answer tests of the waveform reader and the bench figures."""
import math
import pathlib

import numpy as np
import pytest

from clockgen.measure import (duty, lock_error, pfd_phase_error, periods, phase_spread,
                              power_mw, spur_dbc, worst)
from clockgen.waveform import WaveformError, crossings, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
PS = 1e-12
FREF = 125e6
OUT_PERIOD = 200 * PS


def five_phase_train(cycles=20, late_phase=None, late=0.0, start=3e-9, delay=30 * PS):
    """Combined 5 GHz output edges and the ph0 edges that lead them by delay."""
    index = np.arange(-1, 5 * cycles + 1)
    edges = start + index * OUT_PERIOD
    if late_phase is not None:
        edges[index % 5 == late_phase] += late
    anchors = start - delay + np.arange(cycles + 1) * 5 * OUT_PERIOD
    return edges, anchors


def modulated_train(ref_cycles=16, peak=1.1 * PS, phase=0.0, start=2.345e-6):
    index = np.arange(40 * ref_cycles)
    return start + index * OUT_PERIOD + peak * np.sin(2 * np.pi * FREF * index * OUT_PERIOD + phase)


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# wrdata reader

def test_both_layouts_read_alike():
    pairs = read_wrdata(CASES / "pulse_pairs.txt")
    single = read_wrdata(CASES / "pulse_single.txt")
    assert sorted(pairs) == ["v(a)", "v(b)"]
    assert sorted(single) == ["i(v1)", "v(a)", "v(b)"]
    for name in pairs:
        np.testing.assert_array_equal(pairs[name][0], single[name][0])
        np.testing.assert_array_equal(pairs[name][1], single[name][1])


def test_pulse_edges_from_ngspice_file():
    t, v = read_wrdata(CASES / "pulse_pairs.txt")["v(a)"]
    np.testing.assert_allclose(crossings(t, v, 0.35, "rise") / PS, [10, 210, 410], atol=1e-3)
    np.testing.assert_allclose(crossings(t, v, 0.35, "fall") / PS, [110, 310, 510], atol=1e-3)
    assert duty(t, v, 0.35, (0, 600 * PS)).percent == pytest.approx([50, 50], abs=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_header_fails(tmp_path):
    lines = (CASES / "pulse_single.txt").read_text().splitlines()
    with pytest.raises(WaveformError, match="wr_vecnames"):
        read_wrdata(write_lines(tmp_path / "bare.txt", lines[1:]))
    with pytest.raises(WaveformError, match="no header"):
        read_wrdata(write_lines(tmp_path / "empty.txt", []))
    with pytest.raises(WaveformError, match="two time points"):
        read_wrdata(write_lines(tmp_path / "header.txt", lines[:1]))
    binary = tmp_path / "binary.raw"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(WaveformError, match="not a text file"):
        read_wrdata(binary)


def test_file_cut_mid_row_fails(tmp_path):
    text = (CASES / "pulse_pairs.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:len(text) - 30])
    with pytest.raises(WaveformError, match="fields"):
        read_wrdata(cut)


@pytest.mark.parametrize("row, garbled, message", [
    (5, "{} 0.1", "fields"),
    (5, "{}", "fields"),
    (5, "x" * 4, "non-numeric"),
    (5, "nan", "non-finite"),
])
def test_garbled_row_fails(tmp_path, row, garbled, message):
    lines = (CASES / "pulse_single.txt").read_text().splitlines()
    fields = lines[row].split()
    if garbled == "{} 0.1":
        lines[row] = " ".join(fields + ["0.1"])
    elif garbled == "{}":
        lines[row] = " ".join(fields[:-1])
    else:
        lines[row] = " ".join(fields[:2] + [garbled] + fields[3:])
    with pytest.raises(WaveformError, match=message):
        read_wrdata(write_lines(tmp_path / "garbled.txt", lines))


def test_header_wider_than_rows_fails(tmp_path):
    lines = (CASES / "pulse_single.txt").read_text().splitlines()
    rows = [" ".join(line.split()[:3]) for line in lines[1:]]
    with pytest.raises(WaveformError, match="header has 4"):
        read_wrdata(write_lines(tmp_path / "narrow.txt", lines[:1] + rows))


def test_time_going_backwards_fails(tmp_path):
    lines = (CASES / "pulse_pairs.txt").read_text().splitlines()
    lines[7], lines[8] = lines[8], lines[7]
    with pytest.raises(WaveformError, match="data row 8: time does not increase"):
        read_wrdata(write_lines(tmp_path / "backwards.txt", lines))


def test_repeated_time_stamp_fails(tmp_path):
    lines = (CASES / "pulse_single.txt").read_text().splitlines()
    lines[9] = lines[8]
    with pytest.raises(WaveformError, match="numdgt"):
        read_wrdata(write_lines(tmp_path / "repeated.txt", lines))


def test_waveform_ending_before_window_fails():
    t, v = read_wrdata(CASES / "pulse_single.txt")["v(a)"]
    with pytest.raises(WaveformError, match="truncated"):
        crossings(t, v, 0.35, window=(100 * PS, 1e-9))
    with pytest.raises(WaveformError, match="truncated"):
        duty(t, v, 0.35, (100 * PS, 1e-9))


# edges and periods

def test_crossing_interpolates_and_keeps_direction():
    t = np.array([0, 10, 20, 30, 40]) * PS
    v = np.array([0.0, 0.2, 0.6, 0.3, 0.0])
    assert crossings(t, v, 0.35, "rise") / PS == pytest.approx([13.75])
    assert crossings(t, v, 0.35, "fall") / PS == pytest.approx([28.3333333])
    assert periods([1e-9, 1.2e-9, 1.5e-9]) / PS == pytest.approx([200, 300])
    with pytest.raises(WaveformError):
        periods([1e-9])


# five-phase output

@pytest.mark.parametrize("late_phase", range(5))
def test_one_late_phase(late_phase):
    edges, anchors = five_phase_train(late_phase=late_phase, late=4 * PS)
    result = phase_spread(edges, anchors)

    expected_error = np.zeros(5)
    expected_error[late_phase] = 4
    np.testing.assert_allclose(result.phase_error / PS, expected_error, atol=1e-6)

    expected_periods = np.full(5, 200.0)
    expected_periods[(late_phase - 1) % 5] += 4
    expected_periods[late_phase] -= 4
    np.testing.assert_allclose(result.periods / PS, expected_periods, atol=1e-6)
    assert result.spread / PS == pytest.approx(8, abs=1e-6)
    assert result.cycles == 20


def test_output_lagging_ph0_by_more_than_a_period():
    edges, anchors = five_phase_train(late_phase=2, late=4 * PS, delay=230 * PS)
    result = phase_spread(edges, anchors, latency=200 * PS)
    assert np.argmax(result.phase_error) == 2
    assert result.phase_error[2] / PS == pytest.approx(4, abs=1e-6)


def test_missing_output_pulse_fails():
    edges, anchors = five_phase_train()
    with pytest.raises(WaveformError, match="4 output edges"):
        phase_spread(np.delete(edges, 33), anchors)
    with pytest.raises(WaveformError):
        phase_spread(edges[:4], anchors)


# PFD and lock

def test_pfd_error_sign():
    ref = np.arange(10) * 8e-9 + 1e-9
    assert pfd_phase_error(ref, ref + 30 * PS) / PS == pytest.approx(np.full(10, 30))
    assert pfd_phase_error(ref, ref - 30 * PS) / PS == pytest.approx(np.full(10, -30))


def test_pfd_cycle_without_fb_fails():
    ref = np.arange(10) * 8e-9 + 1e-9
    with pytest.raises(WaveformError, match="half a reference period"):
        pfd_phase_error(ref, np.delete(ref, 4) + 30 * PS)


def test_lock_error_over_last_sixteen():
    errors = np.concatenate([np.full(4, 100.0), np.full(15, 3.0), [-12.0]]) * PS
    errors[6] = 9 * PS
    assert lock_error(errors) / PS == pytest.approx(12)
    with pytest.raises(WaveformError):
        lock_error(errors[:15])


# duty, spur, power

def test_duty_of_forty_percent_wave():
    start = np.arange(12) * OUT_PERIOD
    corners = [start, start + 10 * PS, start + 80 * PS, start + 90 * PS]
    t = np.sort(np.concatenate(corners))
    v = np.tile([0.0, 0.7, 0.7, 0.0], 12)
    result = duty(t, v, 0.35, (50 * PS, 2.1e-9))
    assert result.percent == pytest.approx(np.full(9, 40), abs=1e-6)
    assert (result.minimum, result.maximum) == pytest.approx((40, 40), abs=1e-6)


@pytest.mark.parametrize("phase", [0.0, 1.0, np.pi / 2])
@pytest.mark.parametrize("ref_cycles", [2, 16])
def test_spur_of_modulated_train(phase, ref_cycles):
    expected = 20 * math.log10(np.pi * 5e9 * 1.1e-12)
    assert spur_dbc(modulated_train(ref_cycles, phase=phase), FREF) == pytest.approx(expected, abs=0.5)
    assert expected == pytest.approx(-35.2, abs=0.1)


def test_spur_ignores_unequal_ring_phases():
    train = modulated_train()
    train[np.arange(train.size) % 5 == 3] += 4 * PS
    assert spur_dbc(train, FREF) == pytest.approx(-35.2, abs=0.5)
    assert spur_dbc(modulated_train(peak=0) + (np.arange(640) % 5 == 3) * 4 * PS, FREF) < -80


def test_spur_of_clean_train():
    assert spur_dbc(modulated_train(peak=0), FREF) < -80


def test_spur_needs_locked_window():
    with pytest.raises(WaveformError, match="two reference periods"):
        spur_dbc(modulated_train(ref_cycles=1), FREF)
    with pytest.raises(WaveformError, match="integer multiple"):
        spur_dbc(modulated_train(), 131e6)


def test_power_sign_and_scale():
    t = np.concatenate([np.linspace(0, 0.1e-9, 100, endpoint=False), np.linspace(0.1e-9, 1e-9, 10)])
    current = -1e-3 * (1 + t / 1e-9)
    assert power_mw(t, current, 0.7, (0, 1e-9)) == pytest.approx(1.05)
    assert power_mw(t, current, 0.7, (0.2e-9, 0.6e-9)) == pytest.approx(0.98)
    with pytest.raises(WaveformError, match="absorbs"):
        power_mw(t, -current, 0.7, (0, 1e-9))
    with pytest.raises(WaveformError, match="truncated"):
        power_mw(t, current, 0.7, (0, 2e-9))


# worst corner

@pytest.mark.parametrize("sense, corner, value", [("max", "ss", 5.2), ("min", "ff", 2.4)])
def test_worst_in_both_orders(sense, corner, value):
    figures = [("tt", 3.1), ("ss", 5.2), ("ff", 2.4)]
    assert worst(dict(figures), sense) == (corner, value)
    assert worst(dict(reversed(figures)), sense) == (corner, value)


def test_worst_tie_and_bad_figures():
    assert worst({"tt": 5.0, "ss": 5.0}) == worst({"ss": 5.0, "tt": 5.0}) == ("ss", 5.0)
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss": math.nan})
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst([("tt", 1.0), ("tt", 2.0)])
