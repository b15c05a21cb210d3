"""Mismatched netlist and period spread of the spread bench."""
import re

import numpy as np
import pytest

from clockgen import spread

LEAF = """* leaf
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2  $ 2 fins
Nn y a vss vss nmos_lvt
+ nfin=1
Cw y vss {cwire}
.ends inv
"""

PAIR = """.subckt pair a y vdd vss
Xfirst a mid vdd vss inv
Xsecond mid y vdd vss inv
.ends pair
"""


def devices(text):
    return [line for line in text.splitlines() if line[:1].lower() == "n"]


def test_seed_name_gives_a_fixed_integer():
    assert spread.seed_number("spread-a") == spread.seed_number("spread-a")
    assert spread.seed_number("spread-a") != spread.seed_number("spread-b")


def test_continuation_lines_and_inline_comments_are_joined():
    ports, body = spread.parse_subckts(LEAF)["inv"]
    assert ports == ["a", "y", "vdd", "vss"]
    assert body[0] == "Np y a vdd vdd pmos_lvt nfin=2"
    assert body[1] == "Nn y a vss vss nmos_lvt nfin=1"


def test_every_instance_gets_its_own_copy_and_offsets():
    subckts = spread.parse_subckts(LEAF + PAIR)
    text, offsets = spread.mismatch_hierarchy(subckts, "pair", seed=7)
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert sorted(names) == ["inv__xfirst", "inv__xsecond", "pair"]
    assert sorted(offsets) == ["xfirst.nn", "xfirst.np", "xsecond.nn", "xsecond.np"]
    assert len(set(offsets.values())) == 4
    lines = devices(text)
    assert len(lines) == 4
    assert all(re.search(r" delvtrand=\S+$", line) for line in lines)
    assert "Xfirst a mid vdd vss inv__xfirst" in text


def test_offsets_depend_only_on_seed_and_path():
    subckts = spread.parse_subckts(LEAF + PAIR)
    _, first = spread.mismatch_hierarchy(subckts, "pair", seed=7)
    _, again = spread.mismatch_hierarchy(subckts, "pair", seed=7)
    _, other = spread.mismatch_hierarchy(subckts, "pair", seed=8)
    assert first == again
    assert first != other
    assert first["xfirst.np"] == spread.device_offset(7, "xfirst.np")


def test_offsets_have_the_specified_sigma():
    values = np.array([spread.device_offset(1, f"x{k}.n") for k in range(4000)])
    assert abs(values.std() - spread.SIGMA) < 0.05 * spread.SIGMA
    assert abs(values.mean()) < 0.1 * spread.SIGMA


def test_a_netlist_that_already_carries_offsets_is_refused():
    text = LEAF.replace("nfin=2  $", "nfin=2 delvtrand=0.01 $")
    with pytest.raises(ValueError, match="already carries"):
        spread.mismatch_hierarchy(spread.parse_subckts(text + PAIR), "pair", seed=1)


def test_a_missing_subcircuit_is_an_error():
    with pytest.raises(ValueError, match="not defined"):
        spread.mismatch_hierarchy(spread.parse_subckts(PAIR), "pair", seed=1)


def test_the_core_gets_an_offset_on_every_device():
    cells = "".join((spread.ROOT / "spice" / f"{name}.sp").read_text() + "\n"
                    for name in spread.CELLS + spread.LEVELS)
    subckts = spread.parse_subckts(cells)
    text, offsets = spread.mismatch_hierarchy(subckts, spread.TOP, spread.seed_number(spread.SEED_NAME))

    def count(cell):
        _, body = subckts[cell]
        own = sum(1 for line in body if line[0].lower() == "n")
        return own + sum(count(line.split()[-1].lower()) for line in body if line[0].lower() == "x")

    assert len(offsets) == count(spread.TOP)
    assert len(devices(text)) == len(offsets)
    assert "xring.xstage0.nctrl_top" in offsets and "xring.xstage4.nctrl_top" in offsets
    assert offsets["xring.xstage0.nctrl_top"] != offsets["xring.xstage4.nctrl_top"]
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))


def edges_with_periods(periods, cycles, start=1e-9):
    gaps = np.tile(periods, cycles)
    return start + np.concatenate(([0.0], np.cumsum(gaps)))


def test_period_spread_starts_on_the_first_output_edge_after_the_ring_edge():
    periods = np.array([200e-12, 203e-12, 199e-12, 198e-12, 200e-12])
    out = edges_with_periods(periods, 10)
    ring = out[::5] - 40e-12
    means, peak, frequency = spread.period_spread(out, ring[1:], cycles=8)
    assert np.allclose(means, periods)
    assert peak == pytest.approx(5e-12)
    assert frequency == pytest.approx(1 / periods.sum())


def test_a_lost_output_edge_is_an_error():
    out = edges_with_periods(np.full(5, 200e-12), 10)
    out = np.delete(out, 17)
    with pytest.raises(spread.SimulationError, match="lost or doubled"):
        spread.period_spread(out, out[:1] - 1e-12, cycles=8)


def test_too_few_output_edges_is_an_error():
    out = edges_with_periods(np.full(5, 200e-12), 4)
    with pytest.raises(spread.SimulationError, match="are needed"):
        spread.period_spread(out, out[:1] - 1e-12, cycles=8)


def test_keep_zeroes_the_other_offsets():
    subckts = spread.parse_subckts(LEAF + PAIR)
    text, offsets = spread.mismatch_hierarchy(subckts, "pair", seed=7, keep=r"\.np$")
    assert offsets["xfirst.nn"] == 0 and offsets["xsecond.nn"] == 0
    assert offsets["xfirst.np"] == spread.device_offset(7, "xfirst.np")
    assert len(devices(text)) == 4
