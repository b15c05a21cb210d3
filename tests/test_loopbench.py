"""Known-answer tests of the loop bench's own figures."""
import numpy as np
import pytest

from clockgen import loopbench, sim
from clockgen.loopbench import (SimulationError, carried, control, fine_line, front_body, held_error, held_nodes,
                                invert, lock_point, locked_start, nsel_sources, phase_flags, printed_time,
                                pulse_widths, pump_gain, restart_lines, settle_front, slow_move,
                                transistor_figures, snapshot, two_sweeps, uncounted_neighbours, update_moves,
                                window_latches)
from clockgen.waveform import WaveformError

PS = 1e-12
NS = 1e-9
FC = 1e-15
MV = 1e-3


class Corner:
    vdd = 0.7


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


# tuning line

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


def test_uncounted_neighbours_follow_the_nearest_count():
    counted = {2: 1133e6, 3: 947e6, 4: 790e6}
    assert uncounted_neighbours(counted, 1000e6) == []
    # 800 MHz is nearest band 4, whose slower neighbour is not counted yet
    assert uncounted_neighbours(counted, 800e6) == [5]
    assert uncounted_neighbours(dict(reversed(list(counted.items()))), 800e6) == [5]
    assert uncounted_neighbours({0: 1600e6, 1: 1352e6}, 1700e6) == []
    assert uncounted_neighbours({6: 549e6, 7: 458e6}, 400e6) == []


def slow(rest, level=0.37, gm=0.26e-6, g_out=0.01e-6):
    return {"rest": rest, "level": level, "gm": gm, "g_out": g_out}


def test_lock_point_rests_vctrl_at_the_slow_path_offset():
    # 950 MHz at vmid, Kf 1 GHz/V, Kc 2.5 GHz/V and a DC gain far too high to
    # move the rest: vctrl sits 4 mV under vmid and vcoarse makes up 54 MHz
    lock = lock_point(Corner, 950e6, 1e9, 2.5e9, 1000e6, slow(-4e-3, g_out=1e-18))
    assert lock["vctrl"] == pytest.approx(0.346, abs=1e-9)
    assert lock["vcoarse"] == pytest.approx(0.3716, abs=1e-9)
    lock = lock_point(Corner, 950e6, 1e9, 2.5e9, 1000e6, slow(+4e-3, g_out=1e-18))
    assert lock["vctrl"] == pytest.approx(0.354, abs=1e-9)
    assert lock["vcoarse"] == pytest.approx(0.3684, abs=1e-9)


def test_lock_point_moves_the_rest_with_vcoarse_over_the_dc_gain():
    # rest taken 10 mV under where vcoarse ends, at a DC gain of 26
    measured = slow(-4e-3, level=0.3616)
    lock = lock_point(Corner, 950e6, 1e9, 2.5e9, 1000e6, measured)
    assert lock["dc_gain"] == pytest.approx(26.0)
    assert 1e9 * (lock["vctrl"] - 0.35) + 2.5e9 * (lock["vcoarse"] - 0.35) == pytest.approx(50e6, abs=1.0)
    assert lock["vctrl"] - 0.35 + 4e-3 == pytest.approx((lock["vcoarse"] - 0.3616) / 26, abs=1e-12)
    assert lock["vctrl"] > 0.346


def test_lock_point_fails_outside_the_window_or_the_swing():
    with pytest.raises(SimulationError, match="window"):
        lock_point(Corner, 950e6, 1e9, 2.5e9, 1000e6, slow(-0.16, g_out=1e-18))
    with pytest.raises(SimulationError, match="swing"):
        lock_point(Corner, 100e6, 1e9, 2.5e9, 1000e6, slow(-4e-3, g_out=1e-18))
    with pytest.raises(SimulationError, match="swing"):
        lock_point(Corner, 1700e6, 1e9, 2.5e9, 1000e6, slow(-4e-3, g_out=1e-18))


def test_fine_line_tunes_by_the_fine_gain_through_the_lock():
    line = fine_line(Corner, 0.346, 1e9, 1000e6)
    assert sorted(line) == pytest.approx([0.2, 0.5])
    assert invert(line, 1000e6) == pytest.approx(0.346, abs=1e-12)
    assert invert(line, 1010e6) == pytest.approx(0.356, abs=1e-12)


def test_slow_move_integrates_vctrl_onto_ccoarse():
    # 0.262 uS for 1 mV over 100 ns into 16 pF
    assert slow_move(1e-3 * 100 * NS, 0.262e-6, 1.0) == pytest.approx(1.6375e-6, rel=1e-9)
    assert slow_move(-1e-3 * 100 * NS, 0.262e-6, 1.2) == pytest.approx(-1.6375e-6 / 1.2, rel=1e-9)


SWEEP_LOG = """Circuit: slow path
Index   v-sweep         i(vlevel)
--------------------------------------------------------------------------------
0\t3.100000e-01\t-5.000000e-09
1\t3.500000e-01\t1.000000e-10
2\t3.900000e-01\t5.000000e-09

Index   v-sweep         i(vlevel)
--------------------------------------------------------------------------------
0\t3.100000e-01\t-5.400000e-09
1\t3.500000e-01\t-3.000000e-10
2\t3.900000e-01\t4.600000e-09
"""


def test_two_sweeps_read_both_currents():
    vctrl, current, nudged = two_sweeps(SWEEP_LOG, "slow")
    assert vctrl == pytest.approx([0.31, 0.35, 0.39])
    assert current == pytest.approx([-5e-9, 1e-10, 5e-9])
    assert nudged == pytest.approx([-5.4e-9, -3e-10, 4.6e-9])


@pytest.mark.parametrize("log", [
    SWEEP_LOG.split("\n\nIndex")[0],                      # second sweep missing
    SWEEP_LOG.replace("2\t3.900000e-01\t4.6", "x"),         # second sweep cut short
    SWEEP_LOG.replace("2\t3.900000e-01\t4.6", "2\t3.950000e-01\t4.6"),  # other points
    "",
])
def test_two_sweeps_fail_on_a_missing_or_garbled_log(log):
    with pytest.raises(SimulationError):
        two_sweeps(log, "slow")


# held lock

def test_held_error_is_the_largest_magnitude():
    errors = np.array([-7.9, -3.0, 12.5, -31.0, 4.0]) * PS
    assert held_error(errors) == pytest.approx(31.0 * PS)
    assert held_error(errors[::-1]) == pytest.approx(31.0 * PS)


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
    assert held["xcg.xosc.ph0"] == 0.1
    assert "xcg.vmid" not in held


def test_window_latches_start_with_phase_ok_high():
    held = window_latches("xcg.xfront.", 0.7)
    # late low, master high, so the slave and with it phase_ok's inverse are low
    assert held == {"xcg.xfront.xwindow.late": 0.0, "xcg.xfront.xwindow.master": 0.7,
                    "xcg.xfront.xwindow.slave": 0.0}


def test_carried_keeps_the_core_and_filter_but_not_the_front_end():
    state = {"xcg.xosc.ph0": 0.7, "xcg.vctrl": 0.4, "xcg.vmid": 0.35, "xcg.xfront.xlpf.n1": 0.4,
             "xcg.xfront.xpfd.up_n": 0.7, "xcg.xfront.ibcp": 0.0, "fb": 0.0}
    assert carried(state) == {"xcg.xosc.ph0": 0.7, "xcg.vctrl": 0.4, "xcg.vmid": 0.35,
                              "xcg.xfront.xlpf.n1": 0.4, "fb": 0.0}


# divide ratio and sources

@pytest.mark.parametrize("divide, low, high", [(6, 0.0, 0.0), (7, 0.7, 0.0), (8, 0.0, 0.7)])
def test_nsel_sources_select_the_divide_ratio(divide, low, high):
    assert nsel_sources(0.7, divide) == f"vnsel0 nsel0 0 {low}\nvnsel1 nsel1 0 {high}\n"


def test_nsel_sources_refuse_another_ratio():
    with pytest.raises(ValueError):
        nsel_sources(0.7, 5)


def test_front_body_drives_cp_en_low_high_or_rising():
    assert "vcpen cp_en 0 0\n" in front_body(0.7, 3)
    assert "vcpen cp_en 0 0.7\n" in front_body(0.7, 3, 0)
    assert "vcpen cp_en 0 pwl(0 0 1e-09 0 1.05e-09 0.7)\n" in front_body(0.7, 3, 1e-9)


# settling run's front end

def test_settle_front_swaps_the_window_for_its_input_gates():
    front = settle_front()
    assert front.startswith(".subckt settle_front ref fb vctrl vmid ")
    assert "xwindow ref up upb dn dnb vdd vss phase_window_inputs\n" in front
    assert "phase_ok" not in front
    assert "xpfd ref fb cp_en up upb dn dnb vdd vss pfd\n" in front
    assert front.rstrip().endswith(".ends settle_front")


def test_settle_front_fails_when_the_front_end_changes(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "clockgen.sp").write_text(
        ".subckt clockgen_front ref fb phase_ok vctrl vmid preset cp_en icp0 icp1 icp2 icp3 vdd vss\n"
        "xpfd ref fb cp_en up upb dn dnb vdd vss pfd\n.ends clockgen_front\n")
    monkeypatch.setattr(loopbench, "ROOT", tmp_path)
    with pytest.raises(SimulationError, match="xwindow"):
        settle_front()
    (tmp_path / "spice" / "clockgen.sp").write_text("* nothing\n")
    with pytest.raises(SimulationError, match="no clockgen_front"):
        settle_front()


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
    assert "save v(fb)" in lines
    assert lines.index("tran 1p 1.5e-08 0 4e-12") < next(k for k, line in enumerate(lines)
                                                          if line.startswith("wrdata"))
    assert "chgtol=1e-19" in text


def test_transient_that_prints_its_end_state_keeps_every_node():
    text = control(100e-9, 4e-12, ["v(fb)"], 1e-17, start=80e-9, state=sim.state_lines(["xcg.vctrl", "fb"]))
    lines = text.splitlines()
    assert "tran 1p 1e-07 8e-08 4e-12" in lines
    assert "chgtol=1e-17" in text
    assert not any(line.startswith("save") for line in lines)
    assert lines.index("wrdata wave.txt v(fb)") < lines.index("print v(xcg.vctrl)[last]")
    assert "print v(fb)[last]" in lines


# pre-run

def test_update_moves_reads_each_wave_over_one_period():
    t = np.linspace(0, 20 * NS, 2001)
    rising = 0.30 + 0.5 * MV * t / (8 * NS)
    falling = 0.40 - 2.0 * MV * t / (8 * NS)
    still = np.full_like(t, 0.35)
    moves = update_moves(t, [rising, falling, still], 20 * NS, 8 * NS)
    assert moves == pytest.approx([0.5 * MV, 2.0 * MV, 0.0], abs=1e-9)
    assert max(update_moves(t, [falling, rising], 20 * NS, 8 * NS)) == pytest.approx(2.0 * MV)


def test_update_moves_needs_the_whole_update():
    t = np.linspace(12 * NS, 20 * NS, 101)
    with pytest.raises(WaveformError):
        update_moves(t, [np.zeros_like(t)], 20 * NS, 10 * NS)
    with pytest.raises(WaveformError):
        update_moves(t, [np.zeros_like(t)], 21 * NS, 8 * NS)


# locked start

def probe_at(frequency, state=None, fb_next=2.498e-9):
    state = state or {"xcg.vctrl": 0.401, "xcg.xfront.xlpf.n1": 0.4005, "xcg.xosc.vcoarse": 0.4008,
                      "xcg.xosc.ph0": 0.7}
    return {"state": state, "frequency": frequency, "fb_next": fb_next}


LOCK = {"fine": 1e9, "coarse": 2.5e9, "dc_gain": 25.0}


def test_locked_start_moves_vcoarse_and_the_rest_of_vctrl():
    # 2 MHz fast: vcoarse takes it up, and the rest of vctrl follows by 1/25
    start, fb_next, moves = locked_start(probe_at(1002e6), 1000e6, LOCK)
    assert moves["vcoarse"] == pytest.approx(-2e6 / 2.54e9, rel=1e-9)
    assert moves["vctrl"] == pytest.approx(moves["vcoarse"] / 25, rel=1e-9)
    assert 1e9 * moves["vctrl"] + 2.5e9 * moves["vcoarse"] == pytest.approx(-2e6, abs=1e-3)
    assert start["xcg.vctrl"] == pytest.approx(0.401 + moves["vctrl"])
    assert start["xcg.xfront.xlpf.n1"] == pytest.approx(0.4005 + moves["vctrl"])
    assert start["xcg.xosc.vcoarse"] == pytest.approx(0.4008 + moves["vcoarse"])
    assert start["xcg.xosc.ph0"] == 0.7
    # 2 MHz fast in the pre-run, so the edge comes 0.2% later at the target
    assert fb_next == pytest.approx(2.498e-9 * 1.002)


def test_locked_start_brings_the_next_fb_edge_forward_when_the_pre_run_ran_slow():
    _, fb_next, moves = locked_start(probe_at(741.081e6), 750e6, LOCK)
    assert moves["vcoarse"] > 0
    assert fb_next == pytest.approx(2.498e-9 * 741.081 / 750)
    assert 2.498e-9 - fb_next == pytest.approx(29.7 * PS, abs=0.1 * PS)


def test_locked_start_carries_a_pre_run_far_from_the_predicted_lock():
    _, _, moves = locked_start(probe_at(970e6), 1000e6, dict(LOCK, dc_gain=1e15))
    assert moves["vcoarse"] == pytest.approx(0.012, abs=1e-9)
    assert moves["vctrl"] == pytest.approx(0.0, abs=1e-12)


def test_locked_start_needs_room_before_the_next_fb_edge():
    with pytest.raises(SimulationError, match="under"):
        locked_start(probe_at(1000e6, fb_next=2.3e-9), 1000e6, LOCK)


def test_restart_lines_step_back_from_the_last_fb_edge():
    lines = restart_lines(["xcg.vctrl"], 0.35, 2.5e-9).splitlines()
    assert "if v(fb)[last] >= level & v(fb)[last - 1] < level" in [line.strip() for line in lines]
    assert "let restart = time[last] - 2.5e-09" in lines
    assert lines[-2:] == ["print time[last]", "print v(xcg.vctrl)[last]"]


def test_printed_time_reads_the_restart_and_fails_without_it(tmp_path):
    (tmp_path / "run.log").write_text("noise\ntime[last] = 9.712500000000e-08\nv(fb)[last] = 1.0e-03\n")
    assert printed_time(tmp_path) == pytest.approx(97.125e-9)
    (tmp_path / "run.log").write_text("noise\n")
    with pytest.raises(SimulationError):
        printed_time(tmp_path)


def test_locked_start_needs_vcoarse_from_the_pre_run():
    probe = probe_at(1000e6, {"xcg.vctrl": 0.4, "xcg.xfront.xlpf.n1": 0.4})
    with pytest.raises(SimulationError):
        locked_start(probe, 1000e6, LOCK)


# phase window

def phase_ok_wave(low_cycles, cycles=10, vdd=0.7):
    """phase_ok high, low for the given reference cycles, changing 40 ps after each ref fall."""
    t = [0.0]
    v = [vdd]
    for k in range(cycles):
        change = k * 8 * NS + 4 * NS + 40 * PS
        level = 0.0 if k in low_cycles else vdd
        t += [change, change + 10 * PS]
        v += [v[-1], level]
    t.append(cycles * 8 * NS)
    v.append(v[-1])
    return np.array(t), np.array(v)


def test_phase_flags_count_the_low_cycles():
    t, v = phase_ok_wave({3, 7})
    samples = np.arange(1, 11) * 8 * NS - 0.1 * NS
    assert phase_flags(t, v, samples, 0.7) == 2
    t, v = phase_ok_wave(set())
    assert phase_flags(t, v, samples, 0.7) == 0


def test_phase_flags_fail_on_a_sample_mid_edge():
    t, v = phase_ok_wave({3})
    with pytest.raises(WaveformError, match="neither"):
        phase_flags(t, v, np.array([3 * 8 * NS + 4 * NS + 45 * PS]), 0.7)


def test_phase_flags_fail_outside_the_run_or_with_no_sample():
    t, v = phase_ok_wave(set())
    with pytest.raises(WaveformError):
        phase_flags(t, v, np.array([81 * NS]), 0.7)
    with pytest.raises(WaveformError):
        phase_flags(t, v, np.array([]), 0.7)


def pulses(starts, widths, stop, vdd=0.7, edge=5 * PS):
    t, v = [0.0], [0.0]
    for start, width in zip(starts, widths):
        t += [start, start + edge, start + width, start + width + edge]
        v += [0.0, vdd, vdd, 0.0]
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


def test_pulse_widths_read_each_whole_pulse():
    t, v = pulses([1 * NS, 9 * NS, 17 * NS], [60 * PS, 1100 * PS, 95 * PS], 24 * NS)
    widths = pulse_widths(t, v, 0.35, (0.5 * NS, 24 * NS))
    assert widths == pytest.approx([60 * PS, 1100 * PS, 95 * PS], abs=0.01 * PS)


def test_pulse_widths_leave_out_a_pulse_cut_by_the_window():
    t, v = pulses([1 * NS, 9 * NS], [60 * PS, 80 * PS], 24 * NS)
    assert pulse_widths(t, v, 0.35, (0.5 * NS, 9.05 * NS)) == pytest.approx([60 * PS], abs=0.01 * PS)
    with pytest.raises(WaveformError, match="ends"):
        pulse_widths(t, v, 0.35, (1.03 * NS, 9.05 * NS))
    with pytest.raises(WaveformError, match="starts"):
        pulse_widths(t, v, 0.35, (2 * NS, 8 * NS))


# transistor run figures

class TinyCorner:
    vdd = 0.7
    cscale = 1.0


def trapezoids(grid, rises, width, vdd=0.7, edge=10 * PS):
    """Pulses of the given width (50% to 50%) whose rising edges cross vdd/2 at the given times."""
    t, v = [grid[0]], [0.0]
    for rise in rises:
        t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        v += [0.0, vdd, vdd, 0.0]
    t.append(grid[-1])
    v.append(0.0)
    return np.interp(grid, t, v)


def run_waves(stop=27.5 * NS, errors=(-10 * PS, -12 * PS, -14 * PS)):
    grid = np.arange(0, stop, 1 * PS)
    ref = 2.5 * NS + np.arange(4) * 8 * NS
    fb = ref[:3] + np.array(errors)
    clk = 2.5 * NS + np.arange(3 * 40 + 1) * 200 * PS
    data = {"v(ref)": trapezoids(grid, ref, 4 * NS), "v(fb)": trapezoids(grid, fb, 4 * NS),
            "v(clkout)": trapezoids(grid, clk, 96 * PS),
            "v(xcg.vctrl)": np.full_like(grid, 0.364), "v(xcg.xfront.xlpf.n1)": np.full_like(grid, 0.364),
            "i(vdd)": np.full_like(grid, -7e-3), "v(phase_ok)": np.full_like(grid, 0.7),
            "v(xcg.xfront.up)": trapezoids(grid, ref[:3], 60 * PS),
            "v(xcg.xfront.dn)": trapezoids(grid, fb, 60 * PS - np.array(errors).min()),
            "v(xcg.xfront.xwindow.ramp)": np.full_like(grid, 0.02)}
    data.update({f"v(xcg.xosc.veq{n})": np.full_like(grid, 0.35) for n in range(5)})
    return {name: (grid, wave) for name, wave in data.items()}


def test_transistor_figures_read_a_run_that_starts_soon_after_zero():
    result = transistor_figures(TinyCorner, run_waves(), 2.49 * NS, 3, "short")
    assert result["errors"] == pytest.approx([-10 * PS, -12 * PS, -14 * PS], abs=0.01 * PS)
    assert result["fb_count"] == 3
    assert result["clk_count"] == 121
    assert result["duty_min_pct"] == pytest.approx(48.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(4.9, rel=1e-6)
    assert result["phase_flagged"] == 0
    assert result["up_ps"] == pytest.approx([60, 60, 60], abs=0.05)
    assert result["ramp_peak_mv"] == pytest.approx(20.0)


def test_transistor_figures_fail_on_a_truncated_run():
    with pytest.raises((SimulationError, WaveformError)):
        transistor_figures(TinyCorner, run_waves(stop=20 * NS), 2.49 * NS, 3, "short")


# copies of cells

def subcircuit(path, name):
    text = path.read_text()
    begin = text.index(f".subckt {name} ")
    return text[begin:text.index(f".ends {name}", begin)]


def devices(text):
    return {line.split("$")[0].split()[0]: line.split("$")[0].split()[1:] for line in text.splitlines()
            if line.startswith(("N", "Cw_"))}


def test_phase_window_inputs_copy_the_window_gates():
    spice = loopbench.ROOT / "spice"
    copy = devices(subcircuit(spice / "clockgen.sp", "phase_window_inputs"))
    window = devices(subcircuit(spice / "phase_window.sp", "phase_window"))
    assert len(copy) == 21
    assert {name: window.get(name) for name in copy} == copy
