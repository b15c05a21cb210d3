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


@pytest.fixture
def second_order():
    params = model.parameters("tt")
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
    # 22 uA, Kv/N of 66 MHz/V and the nominal filter cross near 2.5 MHz
    # with 64 degrees of phase margin, 4.0 MHz and 0.9 dB closed.
    params = model.parameters("tt")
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
    params = model.parameters("tt")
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
        assert band == min(counts, key=lambda b: (abs(counts[b] - 64), b))
        assert len(counts) <= 5
        assert model.band_for(params, n) == band


def test_search_reaches_both_end_bands():
    params = model.parameters("tt")
    fast = dict(params, band_f_mid_hz=[f * 0.62 for f in params["band_f_mid_hz"]])
    assert model.band_search(fast, 8)[0] == 0
    slow = dict(params, band_f_mid_hz=[f * 2.4 for f in params["band_f_mid_hz"]])
    assert model.band_search(slow, 6)[0] == 7


def test_cold_start_counts_search_and_lock():
    params = model.parameters("tt")
    time, band, counts = model.cold_start(params, 8)
    search = len(counts) * 64 / params["fref_hz"]
    assert search + 128 / params["fref_hz"] < time < 8e-6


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
    del params["icp_a"]
    path.write_text(json.dumps(params))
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
    measured = {3: [(0.32, 900e6), (0.38, 960e6)]}
    modelbench.fill_bands(params, measured)
    assert params["band_f_mid_hz"][3] == pytest.approx(930e6)
    assert params["band_kv_hz_per_v"][3] == pytest.approx(1e9)
    assert params["band_f_mid_hz"][1] == pytest.approx(930e6 * 1.19 ** 2)
    assert params["band_f_mid_hz"][4] == pytest.approx(930e6 / 1.19)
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


def test_equalizer_shift_moves_the_ring_through_its_pole():
    params = model.parameters("tt")
    params["equalizer"]["shift"] = 0.002
    plant = model.Plant(params)
    band = 3
    before = plant.frequency(band)
    plant.step(band, 8, True, False, True)
    first = plant.frequency(band) - before
    for _ in range(400):
        plant.step(band, 8, True, False, True)
    settled = plant.frequency(band) - before
    target = 0.002 * params["band_f_mid_hz"][band]
    keep = math.exp(-2 * math.pi * params["equalizer"]["pole_hz"] / params["fref_hz"])
    assert first == pytest.approx(target * (1 - keep), rel=1e-9)
    assert settled == pytest.approx(target, rel=1e-6)
