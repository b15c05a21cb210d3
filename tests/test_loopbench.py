"""Known-answer tests of the loop bench's own figures."""
import numpy as np
import pytest

from clockgen.loopbench import (SimulationError, control, extended, held_error, held_nodes, invert, lock_guess,
                                locked_start, pump_gain, secant, settled_curve, snapshot)

PS = 1e-12
FC = 1e-15


# pump correction

def test_pump_gain_reads_the_current_and_its_sign():
    errors = np.array([-40, -10, 0, 15, 30, 60]) * PS
    charge = 13.75e-6 * errors + 0.02 * FC
    assert pump_gain(errors, charge) == pytest.approx(13.75e-6, rel=1e-9)
    assert pump_gain(errors, -charge) == pytest.approx(-13.75e-6, rel=1e-9)


def test_pump_gain_does_not_depend_on_order():
    errors = np.array([5, -20, 35, 10]) * PS
    charge = 11e-6 * errors
    order = [3, 1, 0, 2]
    assert pump_gain(errors[order], charge[order]) == pytest.approx(pump_gain(errors, charge))


def test_steady_phase_error_cannot_judge_the_pump():
    errors = np.array([-7.9, -8.0, -8.1, -7.95]) * PS
    with pytest.raises(SimulationError, match="too little"):
        pump_gain(errors, errors * 13e-6)


# tuning curve

def test_invert_finds_the_lock_voltage():
    curve = {0.2: 800e6, 0.35: 950e6, 0.5: 1100e6}
    assert invert(curve, 1000e6) == pytest.approx(0.4, abs=1e-12)
    assert invert(curve, 875e6) == pytest.approx(0.275, abs=1e-12)


def test_invert_uses_the_nearest_points_in_any_insertion_order():
    curve = {0.5: 1075e6, 0.2: 808e6, 0.4034: 1000.69e6, 0.35: 944.7e6}
    expected = 0.35 + (1000 - 944.7) / (1000.69 - 944.7) * (0.4034 - 0.35)
    assert invert(curve, 1000e6) == pytest.approx(expected, abs=1e-9)


def test_invert_fails_outside_the_curve():
    with pytest.raises(SimulationError):
        invert({0.2: 800e6, 0.5: 900e6}, 1000e6)


# held lock

def test_held_error_is_the_largest_magnitude():
    errors = np.array([-7.9, -3.0, 12.5, -31.0, 4.0]) * PS
    assert held_error(errors) == pytest.approx(31.0 * PS)


def test_held_error_needs_errors():
    with pytest.raises(SimulationError):
        held_error(np.array([]))


# held nodes

def test_held_nodes_of_a_tuning_point():
    held = held_nodes(0.7, "xosc.", {"ph0": 0.7, "ph5": 0.0})
    assert held["xosc.ph0"] == 0.7 and held["xosc.ph5"] == 0.0
    assert all(held[f"xosc.xeq.window_b{n}"] == 0.7 for n in range(5))
    assert not any("vctrl" in node for node in held)


def test_held_nodes_of_the_locked_start():
    held = held_nodes(0.7, "xcg.xosc.", {"ph0": 0.1}, {"vctrl": 0.41, "n1": 0.405, "vcoarse": 0.402})
    assert held["xcg.vctrl"] == 0.41
    assert held["xcg.xfront.xlpf.n1"] == 0.405
    assert held["xcg.xosc.vcoarse"] == 0.402
    assert held["xcg.vmid"] == pytest.approx(0.35)
    assert held["xcg.xosc.ph0"] == 0.1


# operating point

def write(path, text):
    path.write_text(text)
    return path


def test_snapshot_reads_node_voltages(tmp_path):
    path = write(tmp_path / "op.txt", " time vdd#branch xosc.ph0 vctrl n.x1.nmp#di\n"
                                      " 0 -1e-3 7.0e-01 4.0e-01 3e-1\n 1e-12 -1e-3 0.7 0.4 0.3\n")
    assert snapshot(path) == {"xosc.ph0": 0.7, "vctrl": 0.4}


@pytest.mark.parametrize("body", [
    " time vctrl\n",                                # no values
    " time vctrl ph0\n 0 0.4\n",                    # short row
    " time vctrl\n 0 nan\n",                        # not a number
    " time vctrl\n 0 0.4x\n",                       # garbled
])
def test_snapshot_rejects_bad_files(tmp_path, body):
    with pytest.raises((SimulationError, ValueError)):
        snapshot(write(tmp_path / "op.txt", body))


# transient

def test_transient_starts_from_held_nodes():
    text = control(15e-9, 4e-12, ["v(fb)"])
    lines = text.splitlines()
    assert "tran 1p 1.5e-08 0 4e-12" in lines
    assert "uic" not in text
    assert lines.index("tran 1p 1.5e-08 0 4e-12") < next(k for k, line in enumerate(lines)
                                                          if line.startswith("wrdata"))
    assert "chgtol=1e-19" in text


# locked start

def test_locked_start_moves_the_filter_nodes_and_vcoarse_along_both_paths():
    curve = {0.38: 980e6, 0.40: 1000e6, 0.42: 1020e6}
    probe = {"state": {"xcg.vctrl": 0.401, "xcg.xfront.xlpf.n1": 0.4005, "xcg.xosc.vcoarse": 0.4008,
                       "xcg.xosc.ph0": 0.7},
             "frequency": 1002e6, "fb_last": 20e-9, "fb_period": 7.99e-9, "stop": 25e-9}
    # Kc = 1.5 Kf: the 2 MHz come back through both paths, 0.8 mV each
    start, fb_next, step = locked_start(probe, curve, 1000e6, 1.5)
    assert step == pytest.approx(-0.0008, abs=1e-9)
    assert ".ic v(xcg.vctrl)=4.002000e-01" in start
    assert ".ic v(xcg.xfront.xlpf.n1)=3.997000e-01" in start
    assert ".ic v(xcg.xosc.vcoarse)=4.000000e-01" in start
    assert ".ic v(xcg.xosc.ph0)=7.000000e-01" in start
    assert fb_next == pytest.approx((27.99e-9 - 25e-9) / 7.99e-9 * 8e-9)


def test_locked_start_leaves_room_before_the_next_fb_edge():
    curve = {0.38: 980e6, 0.42: 1020e6}
    probe = {"state": {"xcg.vctrl": 0.4, "xcg.xfront.xlpf.n1": 0.4, "xcg.xosc.vcoarse": 0.4},
             "frequency": 1000e6, "fb_last": 24e-9, "fb_period": 8e-9, "stop": 31e-9}
    _, fb_next, _ = locked_start(probe, curve, 1000e6, 2.5)
    assert fb_next == pytest.approx(9e-9)


def test_secant_meets_the_target_beyond_the_points():
    curve = {0.40: 1000e6, 0.415: 1015e6}
    assert secant(curve, 1030e6) == pytest.approx(0.43, abs=1e-9)
    assert secant(curve, 990e6) == pytest.approx(0.39, abs=1e-9)


def test_secant_takes_the_two_points_nearest_the_target():
    curve = {0.2: 500e6, 0.40: 1000e6, 0.415: 1015e6}
    assert secant(curve, 1030e6) == pytest.approx(0.43, abs=1e-9)


def test_secant_fails_on_a_flat_pair():
    with pytest.raises(SimulationError):
        secant({0.40: 1000e6, 0.415: 1000e6}, 1030e6)


def test_extended_carries_the_end_segments_to_the_window():
    curve = {0.40: 1000e6, 0.415: 1015e6}
    out = extended(curve, 0.7)
    assert out[0.40] == curve[0.40] and out[0.415] == curve[0.415]
    volts = sorted(out)
    assert volts[0] == pytest.approx(0.2) and volts[-1] == pytest.approx(0.5)
    assert out[volts[0]] == pytest.approx(800e6, rel=1e-9)
    assert out[volts[-1]] == pytest.approx(1100e6, rel=1e-9)
    assert invert(out, 1050e6) == pytest.approx(0.45, abs=1e-9)


def test_locked_start_needs_vcoarse_from_the_pre_run():
    probe = {"state": {"xcg.vctrl": 0.4, "xcg.xfront.xlpf.n1": 0.4}, "frequency": 1000e6,
             "fb_last": 24e-9, "fb_period": 8e-9, "stop": 31e-9}
    with pytest.raises(SimulationError):
        locked_start(probe, {0.38: 980e6, 0.42: 1020e6}, 1000e6, 2.5)


def test_settled_curve_hands_the_offset_over_to_the_coarse_path():
    curve = {0.40: 1000e6, 0.42: 1020e6}
    shifted, move = settled_curve(curve, 0.35, 2.5, 1000e6)
    # lock at 0.40 V with vcoarse at vmid, and at (0.40 + 2.5 * 0.35) / 3.5 once it follows
    assert move == pytest.approx((0.40 + 2.5 * 0.35) / 3.5 - 0.40)
    assert invert(shifted, 1000e6) == pytest.approx(0.40 + move)
    assert sorted(shifted.values()) == sorted(curve.values())


def test_lock_guess_stays_inside_the_window():
    class Corner:
        vdd = 0.7
    assert lock_guess(Corner, 950e6, 1e9, 1000e6) == pytest.approx(0.40)
    assert lock_guess(Corner, 500e6, 1e9, 1000e6) == pytest.approx(0.5)
    assert lock_guess(Corner, 1500e6, 1e9, 1000e6) == pytest.approx(0.2)
