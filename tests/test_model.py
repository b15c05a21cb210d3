import json
import math
import pathlib

import numpy as np
import pytest

from clockgen import model, modelbench


def textbook(params, n, band):
    """Natural frequency and damping of the loop with C2 and the PFD delay taken out."""
    icp = params["icp_a"]
    kv = params["band_kv_hz_per_v"][band]
    r, c1 = params["r_ohm"], params["c1_f"]
    natural = math.sqrt(icp * kv / (n * c1))
    damping = r / 2 * math.sqrt(icp * kv * c1 / n)
    return natural, damping


def fast_only(params):
    """The loop without its slow path, neither its gain nor its load."""
    params["band_kc_hz_per_v"] = [0.0] * model.BANDS
    params["slow_path"] = dict(params["slow_path"], load_ohm=None)
    return params


@pytest.fixture
def second_order():
    params = fast_only(model.parameters("tt"))
    params["pfd_delay_s"] = 0.0
    params["c2_f"] = 1e-20
    return params


def test_filter_impedance_is_the_network():
    params = model.parameters("tt")
    s = 2j * math.pi * 1e6
    branch = params["r_ohm"] + 1 / (s * params["c1_f"])
    shunt = 1 / (s * params["c2_f"])
    expected = branch * shunt / (branch + shunt)
    assert model.filter_impedance(params, s) == pytest.approx(expected, rel=1e-12)


def test_second_order_bandwidth(second_order):
    natural, damping = textbook(second_order, 8, 3)
    x = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(x + math.sqrt(x * x + 1)) / (2 * math.pi)
    assert model.bandwidth(second_order, 8, band=3) == pytest.approx(expected, rel=1e-4)


def test_second_order_peaking(second_order):
    _, damping = textbook(second_order, 8, 3)
    z2 = damping ** 2
    peak = math.sqrt(8 * z2 ** 2 / (8 * z2 ** 2 - 4 * z2 - 1 + math.sqrt(1 + 8 * z2)))
    assert model.peaking(second_order, 8, band=3) == pytest.approx(20 * math.log10(peak), abs=1e-4)


def test_loop_of_the_design_review():
    # 22 uA, Kv/N of 66 MHz/V and the first-cut filter (12 kOhm, 40 pF,
    # 1.5 pF) cross near 2.5 MHz with 64 degrees of phase margin, 4.0 MHz
    # and 0.9 dB closed.
    params = fast_only(model.parameters("tt"))
    params.update({"r_ohm": 12e3, "c1_f": 40e-12, "c2_f": 1.5e-12})
    params["icp_a"] = 22e-6
    params["band_kv_hz_per_v"] = [66e6 * 8] * model.BANDS
    params["pfd_delay_s"] = 0.0
    margin, crossover = model.phase_margin(params, 8)
    assert crossover == pytest.approx(2.6e6, rel=0.05)
    assert margin == pytest.approx(67, abs=2)
    assert model.bandwidth(params, 8) == pytest.approx(3.9e6, rel=0.05)
    assert model.peaking(params, 8) == pytest.approx(0.86, abs=0.05)


def test_pfd_delay_raises_peaking():
    params = model.parameters("tt")
    delayed = model.peaking(params, 8)
    params["pfd_delay_s"] = 0.0
    assert delayed > model.peaking(params, 8)


def test_bandwidth_follows_pump_current():
    params = model.parameters("tt")
    full = model.bandwidth(params, 8)
    params["icp_a"] /= 2
    assert model.bandwidth(params, 8) < 0.75 * full


def test_step_starts_at_the_step_and_settles():
    params = model.parameters("tt")
    errors = model.step_errors(params, 100e-12, 400)
    assert errors[0] == pytest.approx(100e-12, rel=1e-3)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 1e-12
    late = model.step_errors(params, -100e-12, 5)
    assert late[0] == pytest.approx(-100e-12, rel=1e-3)


def test_step_is_linear_for_small_steps():
    params = model.parameters("tt")
    small = model.step_errors(params, 10e-12, 40)
    double = model.step_errors(params, 20e-12, 40)
    assert np.allclose(double, 2 * small, atol=0.02e-12)


def test_step_agreement_reads_the_largest_gap():
    params = model.parameters("tt")
    errors = model.step_errors(params, 100e-12, 64)
    assert model.step_agreement(params, errors, 100e-12) == pytest.approx(0, abs=1e-6)
    moved = errors.copy()
    moved[10] += 7e-12
    moved[20] -= 4e-12
    assert model.step_agreement(params, moved, 100e-12) == pytest.approx(7, rel=1e-6)
    swapped = errors.copy()
    swapped[10] -= 4e-12
    swapped[20] += 7e-12
    assert model.step_agreement(params, swapped, 100e-12) == pytest.approx(7, rel=1e-6)
    offset = errors - 8e-12
    assert model.step_agreement(params, offset, 100e-12, offset=-8e-12) == pytest.approx(0, abs=1e-6)


def test_step_agreement_refuses_missing_input():
    params = model.parameters("tt")
    with pytest.raises(ValueError):
        model.step_agreement(params, [], 100e-12)
    with pytest.raises(ValueError):
        model.step_agreement(params, [1e-12], 0.0)


def test_plant_holds_lock():
    params = model.parameters("tt")
    plant, band = model.locked_plant(params, 7)
    cycles = [plant.step(band, 7, False, True, True) for _ in range(200)]
    assert all(cycle.fb_edges == 1 for cycle in cycles)
    assert max(abs(cycle.phase_error) for cycle in cycles) < 1e-13


def test_plant_counts_with_the_loop_open():
    params = model.parameters("tt")
    plant = model.Plant(params)
    band, n = 3, 8
    count = sum(plant.step(band, n, True, False, False).fb_edges for _ in range(640))
    expected = 640 * params["band_f_mid_hz"][band] / (n * params["fref_hz"])
    assert count == pytest.approx(expected, abs=1)
    assert plant.vctrl == pytest.approx(params["vdd"] / 2)


def test_plant_error_sign():
    params = model.parameters("tt")
    plant, band = model.locked_plant(params, 8)
    plant.divided_phase += 0.01
    assert plant.step(band, 8, False, True, True).phase_error < 0
    plant, band = model.locked_plant(params, 8)
    plant.divided_phase -= 0.01
    assert plant.step(band, 8, False, True, True).phase_error > 0


@pytest.mark.parametrize("rail", ["low", "high"])
def test_railed_plant_slips(rail):
    params = fast_only(model.parameters("tt"))
    band = model.band_for(params, 8)
    plant = model.Plant(params, railed=rail)
    count = sum(plant.step(band, 8, False, True, True).fb_edges for _ in range(400))
    vctrl = params["window_v"][0 if rail == "low" else 1]
    frequency = params["band_f_mid_hz"][band] + params["band_kv_hz_per_v"][band] * (vctrl - params["vdd"] / 2)
    assert count == pytest.approx(400 * frequency / (8 * params["fref_hz"]), abs=1)
    assert count != 400


def test_plant_refuses_bad_inputs():
    params = model.parameters("tt")
    with pytest.raises(ValueError):
        model.Plant(params, railed="middle")
    plant = model.Plant(params)
    with pytest.raises(ValueError):
        plant.step(8, 8, False, True, True)
    with pytest.raises(ValueError):
        plant.step(3, 5, False, True, True)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_search_finds_the_nearest_band(corner):
    params = model.parameters(corner)
    for n in (6, 7, 8):
        band, counts = model.band_search(params, n)
        nearest = min(abs(count - 64) for count in counts.values())
        assert band == next(b for b, count in counts.items() if abs(count - 64) == nearest)
        assert list(counts)[0] == 4 and 3 <= len(counts) <= 5
        assert model.band_for(params, n) == band


def test_search_follows_the_logic():
    # tt at N = 8, the example of the control logic's document: band 4 is
    # slow, band 2 fast, band 3 slow, so the binary search ends on band 2 and
    # band 1 is counted as well
    params = model.parameters("tt")
    target = 8 * params["fref_hz"]
    params["band_f_mid_hz"] = [target * count / 64 for count in (100, 85, 71, 60, 50, 42, 35, 30)]
    band, counts = model.band_search(params, 8)
    assert list(counts) == [4, 2, 3, 1]
    assert counts[4] == pytest.approx(50, abs=1) and counts[1] == pytest.approx(85, abs=1)
    assert band == 3


def test_search_reaches_both_end_bands():
    params = model.parameters("tt")
    fast = dict(params, band_f_mid_hz=[f * 0.62 for f in params["band_f_mid_hz"]])
    assert model.band_search(fast, 8)[0] == 0
    slow = dict(params, band_f_mid_hz=[f * 2.4 for f in params["band_f_mid_hz"]])
    assert model.band_search(slow, 6)[0] == 7


def test_cold_start_runs_the_sequencer_states():
    params = model.parameters("tt")
    timing = model.sequencer_timing()
    start = model.cold_start(params, 8, timing)
    cycles = start.cycles
    assert list(cycles) == ["reset", "preset", "search", "equalize", "locking"]
    assert cycles["preset"] == timing["preset"] and cycles["equalize"] == timing["equalize"]
    assert cycles["search"] == len(start.counts) * (timing["settle"] + timing["window"])
    assert cycles["locking"] >= timing["lock_window"]
    assert start.time_s == pytest.approx(sum(cycles.values()) / params["fref_hz"])
    longer = model.cold_start(params, 8, dict(timing, preset=timing["preset"] + 100)).cycles
    assert longer["preset"] == cycles["preset"] + 100
    assert [longer[state] for state in ("reset", "search", "equalize")] == [cycles[state] for state in
                                                                           ("reset", "search", "equalize")]


def test_sequencer_timing_comes_from_the_rtl(tmp_path):
    timing = model.sequencer_timing()
    assert timing["window"] == 64 and timing["lock_window"] == 128
    for name in ("clockgen_sequencer.sv", "clockgen_band_search.sv", "clockgen_lock_detect.sv"):
        (tmp_path / name).write_text((model.RTL / name).read_text())
    sequencer = tmp_path / "clockgen_sequencer.sv"
    sequencer.write_text(sequencer.read_text().replace("PRESET_CYCLES", "PRESET_WAIT"))
    with pytest.raises(ValueError):
        model.sequencer_timing(tmp_path)


def test_cold_start_without_a_band_fails():
    params = model.parameters("tt")
    params["band_f_mid_hz"] = [f * 3 for f in params["band_f_mid_hz"]]
    with pytest.raises(ValueError):
        model.cold_start(params, 6)


def noisy(params, white_s=1e-20, flicker=0.0):
    table = {"f_hz": [1e3, 1e9], "a2_per_hz": [1e-60, 1e-60]}
    params["noise"] = {"ring": {"white_s": white_s, "flicker": flicker, "f0_hz": 1e9},
                       "pump": table, "filter": table, "equalizer": {"veq_v2": 0.0}}
    return params


def test_ring_noise_far_above_the_loop_is_free_running():
    params = noisy(model.parameters("tt"))
    f0 = 8 * params["fref_hz"]
    f = np.array([60e6])
    density = model.phase_noise(params, 8, f)["ring"]
    expected = 25 * (f0 / f) ** 2 * 1e-20 * np.abs(1 / (1 + model.open_loop(params, 8, f))) ** 2
    assert density == pytest.approx(expected, rel=1e-9)
    assert density == pytest.approx(25 * (f0 / f) ** 2 * 1e-20, rel=0.05)


def test_jitter_scales_with_noise():
    one = model.jitter(noisy(model.parameters("tt"), 1e-20), 8)
    four = model.jitter(noisy(model.parameters("tt"), 4e-20), 8)
    assert four["ring"] == pytest.approx(2 * one["ring"], rel=1e-9)
    assert four["total"] == pytest.approx(four["ring"], rel=1e-6)


def test_filter_noise_passes_the_loop_bandwidth():
    params = noisy(model.parameters("tt"), 0.0)
    params["noise"]["filter"] = {"f_hz": [1e3, 1e9], "a2_per_hz": [1e-24, 1e-24]}
    density = model.phase_noise(params, 8, np.array([1e4, 1e6, 4e7]))["filter"]
    assert density[1] > density[0] and density[1] > density[2]


def test_parameters_file_must_be_whole(tmp_path):
    params = model.parameters("ss")
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    assert model.load_parameters(path)["corner"] == "ss"
    for broken in ({"icp_a": None}, {"band_kc_hz_per_v": [1e9] * 7}, {"slow_path": {"gain_hz": 1.0}},
                   {"preset": {"v": [0, 1]}}):
        damaged = dict(params, **broken)
        if broken.get("icp_a", 0) is None:
            del damaged["icp_a"]
        path.write_text(json.dumps(damaged))
        with pytest.raises(ValueError):
            model.load_parameters(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        model.load_parameters(path)


# model bench measurements


def test_white_flicker_fit():
    f = np.logspace(3, 9, 61)
    white, flicker = modelbench.white_flicker(f, 2e-22 + 3e-17 / f)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)


def test_gated_noise_scales_white_and_flicker_apart():
    f = np.logspace(3, 9, 61)
    gated = modelbench.gated(f, 2e-22 + 3e-17 / f, 0.01)
    assert gated[-1] == pytest.approx(0.01 * 2e-22 + 1e-4 * 3e-17 / f[-1], rel=1e-6)
    assert gated[0] == pytest.approx(0.01 * 2e-22 + 1e-4 * 3e-17 / f[0], rel=1e-6)


def test_ring_noise_of_a_flat_isf():
    phases = np.linspace(0, 1, 20, endpoint=False)
    fits = [(4e-22, 1e-16)] * 10
    result = modelbench.ring_noise(phases, np.full(20, 2e11), fits, 1e9)
    assert result["white_s"] == pytest.approx(10 * (2e11) ** 2 * 4e-22, rel=1e-9)
    assert result["flicker"] == pytest.approx(10 * (2e11) ** 2 * 1e-16, rel=1e-9)


def test_ring_noise_of_an_odd_isf_has_no_flicker():
    phases = np.linspace(0, 1, 40, endpoint=False)
    isf = 1e11 * np.sin(2 * np.pi * phases)
    result = modelbench.ring_noise(phases, isf, [(4e-22, 1e-16)] * 10, 1e9)
    assert result["flicker"] < 1e-6 * 10 * (1e11) ** 2 * 1e-16
    assert result["white_s"] == pytest.approx(10 * 0.5 * (1e11) ** 2 * 4e-22, rel=0.01)


def test_local_line_takes_the_bracketing_pair():
    curve = [(0.25, 800e6), (0.31, 850e6), (0.37, 950e6), (0.43, 1010e6)]
    v0, f0, kv = modelbench.local_line(curve, 1000e6)
    assert (v0, f0) == (0.37, 950e6)
    assert kv == pytest.approx(60e6 / 0.06)
    v0, _, kv = modelbench.local_line(curve, 820e6)
    assert v0 == 0.25 and kv == pytest.approx(50e6 / 0.06)


def test_fill_bands_steps_from_the_measured_band():
    params = model.parameters("tt")
    measured = {3: [(0.32, 0.35, 900e6), (0.38, 0.35, 960e6), (0.36, 0.38, 990e6)]}
    modelbench.fill_bands(params, measured)
    assert params["band_f_mid_hz"][3] == pytest.approx(930e6)
    assert params["band_kv_hz_per_v"][3] == pytest.approx(1e9)
    assert params["band_f_mid_hz"][1] == pytest.approx(930e6 * model.BAND_STEP ** 2)
    assert params["band_f_mid_hz"][4] == pytest.approx(930e6 / model.BAND_STEP)
    assert params["measured_bands"] == [3]


def test_spectrum_file_must_be_whole(tmp_path):
    good = tmp_path / "good.txt"
    rows = "".join(f" {f:.6e} {1e-11:.6e}\n" for f in np.logspace(3, 9, 13))
    good.write_text(" frequency           onoise_spectrum\n" + rows)
    f, density = modelbench.read_spectrum(good)
    assert density[0] == pytest.approx(1e-22)
    with pytest.raises(modelbench.SimulationError):
        modelbench.read_spectrum(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency           onoise_spectrum\n" + rows.replace("e-11", "x-11", 1))
    with pytest.raises(modelbench.SimulationError):
        modelbench.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" frequency           onoise_spectrum\n" + rows[:60])
    with pytest.raises(modelbench.SimulationError):
        modelbench.read_spectrum(short)
    negative = tmp_path / "negative.txt"
    negative.write_text(" frequency           onoise_spectrum\n" + rows.replace(" 1.000000e-11", " 0.000000e+00", 1))
    with pytest.raises(modelbench.SimulationError):
        modelbench.read_spectrum(negative)


def test_stored_parameters_load():
    for corner in ("tt", "ss", "ff"):
        path = pathlib.Path(__file__).parent / "cases" / f"model_params_{corner}.json"
        params = model.load_parameters(path)
        assert params["corner"] == corner
        assert params["generator"] == "clockgen.modelbench"




# slow path

def test_lowpass_path_is_the_rc():
    path = model.lowpass_path(4e6, 16e-12)
    corner = 1 / (2 * math.pi * 4e6 * 16e-12)
    s = 2j * math.pi * corner
    assert model.slow_transfer(path, 1e-3j) == pytest.approx(1, rel=1e-6)
    assert abs(model.slow_transfer(path, s)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    expected = s * 16e-12 / (1 + s * 4e6 * 16e-12)
    assert model.slow_admittance(path, s) == pytest.approx(expected, rel=1e-9)


def test_integrating_path_has_no_load():
    path = model.integrating_path(500.0, 20e-12)
    s = 2j * math.pi * 500.0
    assert abs(model.slow_transfer(path, s)) == pytest.approx(1, rel=1e-9)
    assert model.slow_admittance(path, s) == 0


def test_ring_gain_is_a_doublet():
    params = model.parameters("tt")
    band = 3
    kf, kc = params["band_kv_hz_per_v"][band], params["band_kc_hz_per_v"][band]
    assert model.ring_gain(params, band, 1e-3j) == pytest.approx(kf + kc, rel=1e-6)
    assert abs(model.ring_gain(params, band, 2j * math.pi * 4e6)) == pytest.approx(kf, rel=2e-3)
    pole, zero = model.slow_doublet(params, band)
    assert zero == pytest.approx(pole * (1 + kc / kf))
    assert abs(model.ring_gain(params, band, 2j * math.pi * zero * 1e-3)) > abs(
        model.ring_gain(params, band, 2j * math.pi * zero * 1e3))


def test_slow_path_leaves_the_bandwidth():
    params = model.parameters("tt")
    with_slow = model.bandwidth(params, 8, 3)
    without = model.bandwidth(fast_only(model.parameters("tt")), 8, 3)
    assert with_slow == pytest.approx(without, rel=0.01)


def test_settled_point_of_each_path_form():
    params = model.parameters("tt")
    band, centre = 3, params["vdd"] / 2
    vctrl, vcoarse = model.settled_voltages(params, 8, band)
    assert vcoarse == pytest.approx(vctrl)
    kf, kc = params["band_kv_hz_per_v"][band], params["band_kc_hz_per_v"][band]
    reach = params["band_f_mid_hz"][band] + (kf + kc) * (vctrl - centre)
    assert reach == pytest.approx(8 * params["fref_hz"])
    params["slow_path"] = model.integrating_path(300.0, 20e-12)
    vctrl, vcoarse = model.settled_voltages(params, 8, band)
    assert vctrl == pytest.approx(centre)
    assert params["band_f_mid_hz"][band] + kc * (vcoarse - centre) == pytest.approx(8 * params["fref_hz"])


def test_lock_points_take_their_own_gains():
    params = model.parameters("tt")
    params["lock"] = {"8": {
        "handover": {"band": 3, "vctrl_v": 0.40, "vcoarse_v": 0.35, "kf_hz_per_v": 900e6,
                     "kc_hz_per_v": 2.2e9, "icp_a": 11e-6},
        "settled": {"band": 3, "vctrl_v": 0.365, "vcoarse_v": 0.365, "kf_hz_per_v": 1.2e9,
                    "kc_hz_per_v": 2.2e9, "icp_a": 11e-6}}}
    target = 8 * params["fref_hz"]
    bandwidths = {}
    for which, vctrl in (("handover", 0.40), ("settled", 0.365)):
        local, point = model.at_point(params, 8, which, 3)
        plant = model.Plant(local)
        assert plant.frequency(3, vctrl, point["vcoarse_v"]) == pytest.approx(target, rel=1e-12)
        assert local["icp_a"] == 11e-6
        bandwidths[which] = model.bandwidth(local, 8, 3)
    assert bandwidths["settled"] > 1.15 * bandwidths["handover"]
    with pytest.raises(ValueError):
        model.lock_point(params, 8, "locked", 3)


def test_settled_lock_holds_with_the_slow_path():
    params = model.parameters("tt")
    plant, band = model.locked_plant(params, 8, start="settled")
    vcoarse = plant.vcoarse
    errors = [plant.step(band, 8, False, True, True).phase_error for _ in range(300)]
    assert max(abs(e) for e in errors) < 0.05e-12
    assert plant.vcoarse == pytest.approx(vcoarse, abs=1e-6)


def test_handover_tracks_the_slow_ramp():
    # From the hand-over point vcoarse climbs at (vctrl - vmid) / (R C) and
    # the ring speeds up with it. vctrl must fall at Kc / Kf that rate, and
    # Rcoarse draws (vctrl - vmid) / R, so the pump's mean current, Icp e / Tref,
    # is (vctrl - vmid) / R (1 - (C1 + C2) Kc / (Kf C)). A path ten times
    # slower than the design's keeps the ramp steady while the loop settles.
    params = model.parameters("tt")
    params["slow_path"] = model.lowpass_path(40e6, 16e-12)
    band = 3
    # a centre 8% under the target, so the hand-over sits well off vmid
    params["band_f_mid_hz"][band] = 920e6
    plant, _ = model.locked_plant(params, 8, band, start="handover")
    offset = plant.vctrl - plant.centre
    errors = [plant.step(band, 8, False, True, True).phase_error for _ in range(350)]
    path = params["slow_path"]
    kf, kc = params["band_kv_hz_per_v"][band], params["band_kc_hz_per_v"][band]
    current = offset / path["load_ohm"] * (1 - (params["c1_f"] + params["c2_f"]) * kc / (kf * path["c_f"]))
    expected = current / params["icp_a"] / params["fref_hz"]
    assert offset > 0.02
    assert expected < -2e-12
    assert np.mean(errors[-50:]) == pytest.approx(expected, rel=0.03)
    assert plant.ramp_error(band) == pytest.approx(expected, rel=0.03)


# preset path

def test_preset_settles_through_the_n1_switch():
    # vmid stiff, vctrl and the coarse node joined to it by strong switches:
    # n1 then decays through its own switch beside R1, C1 (Rswitch || R1).
    params = model.parameters("tt")
    vdd = params["vdd"]
    params["preset"] = dict(model.linear_switches(vdd, 3e3, 1.0, 1.0), vmid_ohm=1e-3, vmid_f=1e-15)
    plant = model.Plant(params)
    plant.vctrl = plant.n1 = plant.vcoarse = 0.45
    for _ in range(20):
        plant.step(3, 8, True, False, False)
    tau = params["c1_f"] * 3e3 * params["r_ohm"] / (3e3 + params["r_ohm"])
    elapsed = 20 / params["fref_hz"]
    assert plant.n1 - plant.centre == pytest.approx(0.1 * math.exp(-elapsed / tau), rel=0.01)
    assert abs(plant.vctrl - plant.centre) < 1e-3 * (plant.n1 - plant.centre)


def test_preset_pulls_vmid_and_returns():
    params = model.parameters("ss")
    plant = model.Plant(params)
    plant.vctrl = plant.n1 = plant.vcoarse = params["window_v"][1]
    plant.step(4, 8, True, False, False)
    assert plant.vmid > plant.centre + 0.01
    for _ in range(2000):
        plant.step(4, 8, True, False, False)
    assert max(abs(v - plant.centre) for v in (plant.vctrl, plant.n1, plant.vcoarse, plant.vmid)) < 1e-6


def test_preset_count_follows_the_voltages():
    params = model.parameters("tt")
    band, n = 4, 8
    plant = model.Plant(params)
    plant.vctrl = plant.n1 = plant.vcoarse = 0.36
    # a few steps let the fast nodes meet the slow ones
    for _ in range(2):
        plant.step(band, n, True, False, False)
    before = (plant.vctrl, plant.vcoarse, plant.divided_phase)
    plant.step(band, n, True, False, False)
    after = (plant.vctrl, plant.vcoarse)
    mean = plant.frequency(band, (before[0] + after[0]) / 2, (before[1] + after[1]) / 2)
    assert plant.divided_phase - before[2] == pytest.approx(mean / (n * params["fref_hz"]), rel=1e-4)


def test_switch_table_refuses_bad_points():
    with pytest.raises(ValueError):
        model.Table([0.1, 0.1, 0.2], [0, 1, 2])
    with pytest.raises(ValueError):
        model.Table([0.1], [0])
    table = model.Table([0.0, 1.0, 2.0], [0.0, 1.0, 4.0])
    assert table(1.5) == (2.5, 3.0)
    assert table(-1.0) == (-1.0, 1.0)


# equalizer

def mean_wiring():
    """Each DVVC compares its period with the ring's mean period and feeds its own stage only."""
    return {"weights": (np.eye(5) - 1 / 5).tolist(), "feeds": [[j, j] for j in range(5)]}


def equalizer(gain, alpha=1.0, beta=1.0, sensitivity=None, wiring=None):
    wiring = mean_wiring() if wiring is None else wiring
    sensitivity = -0.1 * np.eye(5) if sensitivity is None else sensitivity
    return {"alpha": alpha, "beta": beta, "gain_mv_per_ps": gain, "sensitivity_ps_per_mv": sensitivity, **wiring}


@pytest.mark.parametrize("loop_gain", [0.4, 1.0, 1.6, 2.5])
def test_complete_update_contracts_by_one_minus_g(loop_gain):
    # 0.1 ps/mV of stage sensitivity, so g = 0.1 K
    assert model.equalizer_radius(equalizer(loop_gain / 0.1)) == pytest.approx(abs(1 - loop_gain), abs=1e-6)


def test_netlist_wiring():
    compare, feeds = model.equalizer_wiring()
    assert compare == [3, 4, 0, 1, 2]
    assert feeds == [[0, 1], [2, 3], [4, 0], [1, 2], [3, 4]]


def test_netlist_wiring_with_a_sensitivity_that_undoes_it():
    compare, feeds = model.equalizer_wiring()
    wiring = {"compare": compare, "feeds": feeds}
    weights = np.zeros((5, 5))
    for j, k in enumerate(compare):
        weights[j, j] += 1
        weights[j, k] -= 1
    mixing = np.zeros((5, 5))
    for j, pair in enumerate(feeds):
        for n in pair:
            mixing[n, j] += 0.5
    sensitivity = -0.1 * np.linalg.pinv(weights) @ np.linalg.inv(mixing)
    eq = equalizer(6.0, sensitivity=sensitivity, wiring=wiring)
    assert model.equalizer_radius(eq) == pytest.approx(0.4, abs=1e-9)
    # the same sensitivity with the two holds of each DVVC swapped is another loop
    swapped = {"compare": compare, "feeds": [pair[::-1] for pair in feeds]}
    assert model.equalizer_radius(equalizer(6.0, sensitivity=sensitivity, wiring=swapped)) == pytest.approx(
        0.4, abs=1e-9)


def test_netlist_wiring_refuses_a_missing_dvvc(tmp_path):
    text = (model.ROOT / "spice" / "equalizer.sp").read_text()
    broken = tmp_path / "equalizer.sp"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Xdvvc3")))
    with pytest.raises(ValueError):
        model.equalizer_wiring(broken)


@pytest.mark.parametrize("loop_gain", [0.5, 2.0])
def test_complete_share_bounds_the_radius(loop_gain):
    # With beta = 1 the update of each mode has determinant 1 - alpha, so a
    # complex pair sits exactly at sqrt(1 - alpha), the architecture's bound.
    eq = equalizer(loop_gain / 0.1, alpha=0.19, beta=1.0)
    assert model.equalizer_radius(eq) == pytest.approx(math.sqrt(0.81), abs=1e-9)
    # and with alpha = 1, beta = 0.7 the bound is sqrt(0.3), 0.55
    eq = equalizer(loop_gain / 0.1, alpha=1.0, beta=0.7)
    assert model.equalizer_radius(eq) == pytest.approx(math.sqrt(0.3), abs=1e-9)


def test_measured_update_is_slow_for_any_gain():
    # alpha 0.19 and beta 0.5, the one-update deck's figures: no gain beats 0.9
    radii = [model.equalizer_radius(equalizer(g / 0.1, alpha=0.19, beta=0.5)) for g in np.linspace(0.01, 3, 60)]
    assert min(radii) > 0.9
    assert min(radii) < 0.91


def test_spread_from_base_periods_and_offsets():
    base = [200.0, 202.0, 198.0, 201.0, 199.0]
    offsets = [0.5, -0.5, 1.0, 0.0, -1.0]
    eq = equalizer(10.0)
    spreads = model.spread_updates(eq, base, [0.0] * 5, 3)
    assert spreads[0] == pytest.approx(4.0)
    assert spreads[1:] == pytest.approx([0.0] * 3, abs=1e-9)
    # settled, each period sits its DVVC's offset short
    spreads = model.spread_updates(eq, base, offsets, 3)
    assert spreads[1:] == pytest.approx([2.0] * 3, abs=1e-9)
    # half the gain halves the period error every update
    spreads = model.spread_updates(equalizer(5.0), base, [0.0] * 5, 3)
    assert spreads == pytest.approx([4.0, 2.0, 1.0, 0.5], rel=1e-9)


def test_spread_refuses_short_inputs():
    with pytest.raises(ValueError):
        model.spread_updates(equalizer(10.0), [200.0] * 4, [0.0] * 5, 3)
    with pytest.raises(ValueError):
        model.spread_updates(equalizer(10.0), [200.0] * 5, [0.0] * 5, 3, start=[0.0] * 20)
    with pytest.raises(ValueError):
        model.equalizer_update(equalizer(10.0, sensitivity=np.eye(4)))


# model bench: preset path, slow path and lock points

class FakeCorner:
    vdd = 0.7
    rscale = 1.0
    cscale = 1.0


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in rows))


def switch_sweep(folder, r_vctrl=8e3, r_hold=2e3, r1=model.FILTER_R_OHM):
    """What the preset deck prints for ideal switches: vctrl's, n1's a quarter of it, and the hold."""
    centre = FakeCorner.vdd / 2
    rows = []
    for v in np.arange(0.18, 0.54, 0.01):
        g_n1, g_r1 = 4 / r_vctrl, 1 / r1
        n1 = (v * g_r1 + centre * g_n1) / (g_r1 + g_n1)
        into_vctrl = (v - centre) / r_vctrl + (v - n1) / r1
        rows.append((v, into_vctrl, (v - centre) / r_hold, n1))
    write_table(folder / "switches.txt", ["v-sweep", "i(vm_lpf)", "i(vm_hold)", "v(xlpf.n1)"], rows)


def test_switch_tables_read_ideal_switches(tmp_path):
    switch_sweep(tmp_path)
    tables, low, high = modelbench.switch_tables(FakeCorner, tmp_path)
    centre = FakeCorner.vdd / 2
    for key, resistance in (("vctrl_switch_a", 8e3), ("n1_switch_a", 2e3), ("hold_a", 2e3)):
        value, slope = model.Table(tables["v"], tables[key])(0.45)
        assert value == pytest.approx((0.45 - centre) / resistance, rel=1e-6)
        assert slope == pytest.approx(1 / resistance, rel=1e-6)
    assert low == pytest.approx(1, abs=1e-6) and high == pytest.approx(1, abs=1e-6)


def test_switch_tables_refuse_a_wrong_fin_ratio_or_a_garbled_file(tmp_path):
    switch_sweep(tmp_path)
    text = (tmp_path / "switches.txt").read_text().splitlines()
    # n1 moved as if its switch were half as strong
    rows = [[float(x) for x in line.split()] for line in text[1:]]
    centre = FakeCorner.vdd / 2
    for row in rows:
        row[3] = centre + 2 * (row[3] - centre)
    write_table(tmp_path / "switches.txt", text[0].split(), rows)
    with pytest.raises(modelbench.SimulationError):
        modelbench.switch_tables(FakeCorner, tmp_path)
    (tmp_path / "switches.txt").write_text("\n".join([text[0]] + text[1:5] + ["1.0 x 2.0 3.0"]))
    with pytest.raises(modelbench.SimulationError):
        modelbench.switch_tables(FakeCorner, tmp_path)
    (tmp_path / "switches.txt").unlink()
    with pytest.raises(modelbench.SimulationError):
        modelbench.switch_tables(FakeCorner, tmp_path)


def test_vmid_source_resistance(tmp_path):
    rows = [(i, 0.35 + 5e3 * i) for i in np.arange(-20e-6, 21e-6, 5e-6)]
    write_table(tmp_path / "vmid.txt", ["i-sweep", "v(vmid)"], rows)
    assert modelbench.vmid_source(tmp_path) == pytest.approx(5e3, rel=1e-9)
    write_table(tmp_path / "vmid.txt", ["i-sweep", "v(vmid)"], [(i, 0.35 - 5e3 * i) for i, _ in rows])
    with pytest.raises(modelbench.SimulationError):
        modelbench.vmid_source(tmp_path)


def slow_tables(folder, transfer, load, node):
    f = np.logspace(1, 6, 51)
    s = 2j * np.pi * f
    h, y, z = transfer(s), load(s), node(s)
    write_table(folder / "transfer.txt", ["frequency", "transfer_re", "transfer_im", "load_re", "load_im"],
                [(fk, hk.real, hk.imag, yk.real, yk.imag) for fk, hk, yk in zip(f, h, y)])
    write_table(folder / "node.txt", ["frequency", "node_re", "node_im"],
                [(fk, zk.real, zk.imag) for fk, zk in zip(f, z)])


def test_slow_path_fit_of_a_lowpass(tmp_path):
    r, c = 4e6, 16e-12
    slow_tables(tmp_path, lambda s: 1 / (1 + s * r * c), lambda s: s * c / (1 + s * r * c), lambda s: s * c + 1 / r)
    path = modelbench.slow_path(tmp_path)
    corner = 1 / (2 * math.pi * r * c)
    assert path["form"] == "lowpass"
    assert path["gain_hz"] == pytest.approx(corner, rel=1e-6) and path["pole_hz"] == pytest.approx(corner, rel=1e-6)
    assert path["load_ohm"] == pytest.approx(r, rel=1e-6) and path["c_f"] == pytest.approx(c, rel=1e-6)


def test_slow_path_fit_of_an_integrator(tmp_path):
    unity, c = 400.0, 20e-12
    slow_tables(tmp_path, lambda s: 2 * math.pi * unity / s, lambda s: 0 * s, lambda s: s * c)
    path = modelbench.slow_path(tmp_path)
    assert path["form"] == "integrating" and path["load_ohm"] is None
    assert path["gain_hz"] == pytest.approx(unity, rel=1e-6) and path["pole_hz"] == pytest.approx(0, abs=1e-6)


def test_slow_path_fit_of_a_leaky_transconductor(tmp_path):
    # DC gain 35 with a 75 Hz pole, a far pole at 150 MHz and a gate input that leaks 1 pS
    unity, leak, far, c = 2600.0, 75.0, 150e6, 16e-12
    transfer = lambda s: 2 * math.pi * unity / (s + 2 * math.pi * leak) / (1 + s / (2 * math.pi * far))
    slow_tables(tmp_path, transfer, lambda s: 1e-12 + s * 40e-18, lambda s: s * c)
    path = modelbench.slow_path(tmp_path)
    assert path["form"] == "integrating" and path["load_ohm"] is None
    assert path["gain_hz"] == pytest.approx(unity, rel=0.01)
    assert path["pole_hz"] == pytest.approx(leak, rel=0.05)


def test_slow_path_fit_refuses_a_second_order_path(tmp_path):
    tau = 64e-6
    slow_tables(tmp_path, lambda s: 1 / (1 + s * tau) ** 2, lambda s: s * 16e-12 / (1 + s * tau),
                lambda s: s * 16e-12)
    with pytest.raises(modelbench.SimulationError):
        modelbench.slow_path(tmp_path)


def ring_curve(v, c):
    """A band that curves with vctrl and moves 2.4 GHz/V with vcoarse."""
    return 960e6 + 1.1e9 * (v - 0.35) - 2e9 * (v - 0.35) ** 2 + 2.4e9 * (c - 0.35)


def test_lock_analysis_finds_both_points():
    params = model.parameters("tt")
    params["band_kv_hz_per_v"][3] = 1.1e9
    params["band_kc_hz_per_v"][3] = 2.4e9
    params["band_f_mid_hz"][3] = 960e6
    plans, owners, coarse = modelbench.planned_points(params, {8: 3})
    points = plans[3]
    assert len(points) == 4 and coarse == {3: 3}
    coarse = [(3, 3)]
    handover = 0.35 + 40e6 / 1.1e9
    settled = 0.35 + 40e6 / 3.5e9
    first, _, last = (points[k][0] for k in owners[8][1])
    assert first < settled < handover < last
    assert points[3][1] != 0.35
    measured = {3: [(v, c, ring_curve(v, c)) for v, c in points]}
    locks, kc_of = modelbench.lock_analysis(params, measured, owners, coarse)
    assert kc_of[3] == pytest.approx(2.4e9, rel=1e-6)
    exact_handover = 0.35 + (1.1e9 - math.sqrt(1.1e9 ** 2 - 4 * 2e9 * 40e6)) / (2 * 2e9)
    exact_settled = 0.35 + (3.5e9 - math.sqrt(3.5e9 ** 2 - 4 * 2e9 * 40e6)) / (2 * 2e9)
    point = locks[8]["handover"]
    assert point["vctrl_v"] == pytest.approx(exact_handover, abs=1e-7) and point["vcoarse_v"] == 0.35
    assert point["kf_hz_per_v"] == pytest.approx(1.1e9 - 4e9 * (exact_handover - 0.35), rel=1e-6)
    point = locks[8]["settled"]
    assert point["vctrl_v"] == pytest.approx(exact_settled, abs=1e-7)
    assert point["vcoarse_v"] == pytest.approx(exact_settled, abs=1e-7)
    assert point["kf_hz_per_v"] == pytest.approx(1.1e9 - 4e9 * (exact_settled - 0.35), rel=1e-6)


def test_lock_analysis_refuses_a_curve_that_misses():
    params = model.parameters("tt")
    plans, owners, coarse = modelbench.planned_points(params, {8: 3})
    coarse = [(3, coarse[3])]
    measured = {3: [(v, c, 700e6 + 0.1e9 * (v - 0.35) + 2.4e9 * (c - 0.35)) for v, c in plans[3]]}
    with pytest.raises(modelbench.SimulationError):
        modelbench.lock_analysis(params, measured, owners, coarse)
