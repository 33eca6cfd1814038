import re

import pytest

from spice import ROOT, SimulationError, run_bench

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
VDD = 1.8
HOLD = float(re.search(r"hold=([\d.]+)f", (BENCHES / "cmp_kick.sp").read_text())[1]) * 1e-15


def power_mw(supply_p, supply_n):
    return 1000 * (VDD**2 / supply_p + VDD**2 / supply_n)


def kick_mv(couple):
    return 1000 * VDD * couple / (couple + HOLD)


def cross_kick_mv(couple):
    """A held gate coupled to the other channel's input, which crosses full scale (VDD/2)."""
    return 1000 * VDD / 2 * couple / (couple + HOLD)


def run_power(folder, supply_p, supply_n, stand_in=CASES / "power_resistive.spice"):
    params = {"vdd": VDD, "supply_p": supply_p, "supply_n": supply_n}
    return run_bench(BENCHES / "cmp_power.sp", stand_in, folder, params=params, models=True)


def run_kick(folder, stand_in, **params):
    return run_bench(BENCHES / "cmp_kick.sp", stand_in, folder, params={"vdd": VDD, **params},
                     models=True)


def only_block_p(source, target):
    text = source.read_text()
    target.write_text(text[:text.index(".ends") + len(".ends")] + "\n")
    return target


def test_power_against_hand_value(tmp_path):
    # unequal blocks, so that a lost block or a doubled one shows
    figures = run_power(tmp_path, 10.8e3, 32.4e3)
    assert power_mw(10.8e3, 32.4e3) == pytest.approx(0.4)
    assert figures["power_mw"] == pytest.approx(0.4, abs=1e-4)


def test_power_just_past_limit(tmp_path):
    figures = run_power(tmp_path, 10.7e3, 10.7e3)
    assert figures["power_mw"] == pytest.approx(power_mw(10.7e3, 10.7e3), abs=1e-4)
    assert 0.6 < figures["power_mw"] < 0.61


def test_power_missing_cell_fails(tmp_path):
    stand_in = only_block_p(CASES / "power_resistive.spice", tmp_path / "only_p.spice")
    with pytest.raises(SimulationError):
        run_power(tmp_path / "run", 10.8e3, 32.4e3, stand_in)


def test_power_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    text = (CASES / "power_resistive.spice").read_text()
    garbled.write_text(text.replace("RSUPPLY VDD VSS {supply_n}", "RSUPPLY VDD"))
    with pytest.raises(SimulationError):
        run_power(tmp_path / "run", 10.8e3, 32.4e3, garbled)


# The largest coupling sits in each block and channel in turn, the others below it.
@pytest.mark.parametrize("couples", [
    {"couple_pa": 0.1e-15, "couple_pb": 0.06e-15, "couple_na": 0.04e-15, "couple_nb": 0.02e-15},
    {"couple_pa": 0.06e-15, "couple_pb": 0.1e-15, "couple_na": 0.02e-15, "couple_nb": 0.04e-15},
    {"couple_pa": 0.04e-15, "couple_pb": 0.02e-15, "couple_na": 0.1e-15, "couple_nb": 0.06e-15},
    {"couple_pa": 0.02e-15, "couple_pb": 0.04e-15, "couple_na": 0.06e-15, "couple_nb": 0.1e-15},
], ids=["p_a", "p_b", "n_a", "n_b"])
def test_kick_largest_case_against_hand_value(tmp_path, couples):
    figures = run_kick(tmp_path, CASES / "kick_coupled.spice", **couples)
    assert kick_mv(0.1e-15) == pytest.approx(19.355, abs=1e-3)
    assert figures["kick_mv"] == pytest.approx(19.355, rel=1e-3)
    assert figures["kick_peak_mv"] == pytest.approx(19.355, rel=1e-3)


def test_kick_just_past_limit(tmp_path):
    couple = 5.2e-18
    figures = run_kick(tmp_path, CASES / "kick_coupled.spice", couple_pa=couple, couple_pb=couple,
                       couple_na=couple, couple_nb=couple)
    assert figures["kick_mv"] == pytest.approx(kick_mv(couple), abs=2e-3)
    assert 1.0 < figures["kick_mv"] < 1.05


@pytest.mark.parametrize("name", ["leak_pa", "leak_pb", "leak_na", "leak_nb"])
def test_kick_window_against_hand_value(tmp_path, name):
    # A gate that sinks leak * V(SEL) moves only after its own select rises, and that
    # edge is centred 0.15 ns after t0, so it moves for 3.85 ns of the 4 ns.
    leaks = dict.fromkeys(["leak_pa", "leak_pb", "leak_na", "leak_nb"], 0)
    leaks[name] = 2e-9
    figures = run_kick(tmp_path, CASES / "kick_leaky.spice", **leaks)
    expected = 1000 * 2e-9 * VDD * (4e-9 - 0.15e-9) / HOLD
    assert expected == pytest.approx(1.507, abs=1e-3)
    assert figures["kick_mv"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("crosses", [
    {"cross_p": 0.1e-15, "cross_n": 0.05e-15},
    {"cross_p": 0.05e-15, "cross_n": 0.1e-15},
], ids=["p", "n"])
def test_kick_from_other_channel_against_hand_value(tmp_path, crosses):
    figures = run_kick(tmp_path, CASES / "kick_cross.spice", **crosses)
    assert cross_kick_mv(0.1e-15) == pytest.approx(9.677, abs=1e-3)
    assert figures["kick_mv"] == pytest.approx(9.677, rel=1e-3)


def test_kick_from_other_channel_just_past_limit(tmp_path):
    couple = 0.0103e-15
    figures = run_kick(tmp_path, CASES / "kick_cross.spice", cross_p=couple, cross_n=couple)
    assert figures["kick_mv"] == pytest.approx(cross_kick_mv(couple), abs=2e-3)
    assert 1.0 < figures["kick_mv"] < 1.02


def test_kick_missing_cell_fails(tmp_path):
    stand_in = only_block_p(CASES / "kick_coupled.spice", tmp_path / "only_p.spice")
    couple = 0.1e-15
    with pytest.raises(SimulationError):
        run_kick(tmp_path / "run", stand_in, couple_pa=couple, couple_pb=couple, couple_na=couple,
                 couple_nb=couple)
