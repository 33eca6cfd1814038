import math

import pytest

from spice import ROOT, SimulationError, run_bench

DECK = ROOT / "benches" / "tap_select.sp"
STAND_IN = ROOT / "tests" / "cases" / "benches" / "tap_select_rc.spice"
VDD = 1.8
TAPS = range(16, 24)
PROBE = 10e6

# Two sides track at a time, each a 100 ohm switch onto the deck's 19.5 fF.
HELD = 2 * 19.5e-15
SWITCH = 100 / 2

# CALREF and the tracking held nodes start together when the select bits and the phase
# cross VDD/2, 50 ps into their edges, and the reference is read 19 ns after the edges start.
TRACKING = 18.95e-9

# channel, source tap and target tap of each measured step
STEPS = [("a", 16, 23), ("b", 23, 16), ("b", 16, 23), ("a", 23, 16), ("a", 19, 20), ("b", 20, 19), ("b", 19, 20)]


def params(resistance=86.7e3, level_divisor=32, **changes):
    values = {"vdd": VDD, "level_divisor": level_divisor, "r_switch": 2 * SWITCH}
    for k in TAPS:
        values[f"r{k}"] = resistance
        values[f"c{k}"] = 0.5e-15
    return {**values, **changes}


def run(folder, stand_in=STAND_IN, deck=DECK, **values):
    return run_bench(deck, stand_in, folder, params=params(**values))


def step_error_mv(source, target, resistance):
    """The held value less its tap after an RC settling, negative when the tap rose."""
    step = (target - source) * VDD / 32
    return -1e3 * step * math.exp(-TRACKING / ((resistance + SWITCH) * HELD))


def on_load_ff(pin, resistance):
    """A pin's own capacitance and the held nodes behind the selected resistor, at the probe frequency."""
    omega_rc = 2 * math.pi * PROBE * (resistance + SWITCH) * HELD
    return 1e15 * (pin + HELD / (1 + omega_rc**2))


def test_calref_err_of_rc_just_past_limit(tmp_path):
    figures = run(tmp_path)
    for channel, source, target in STEPS:
        name = f"calref_err_{channel}_{source}_{target}_mv"
        assert figures[name] == pytest.approx(step_error_mv(source, target, 86.7e3), rel=0.01), name
    assert step_error_mv(16, 23, 86.7e3) == pytest.approx(-1.4544, abs=1e-4)
    assert figures["calref_err_mv"] == pytest.approx(1.4544, rel=0.01)
    assert 1.4 < figures["calref_err_mv"] < 1.5


# The slower tap is the target of the rising steps in one case and of the falling ones in the other.
@pytest.mark.parametrize("slow", [23, 16])
def test_calref_err_takes_slowest_step(tmp_path, slow):
    figures = run(tmp_path, resistance=60e3, **{f"r{slow}": 86.7e3})
    worst = step_error_mv(23 - slow + 16, slow, 86.7e3)
    others = step_error_mv(slow, 23 - slow + 16, 60e3)
    assert abs(others) < 0.2
    assert figures["calref_err_mv"] == pytest.approx(abs(worst), rel=0.01)


def heavy_deck(folder, side):
    """The deck with side's held nodes on both channels at 60 fF."""
    text = DECK.read_text()
    for channel in "ab":
        line = f"CG{side.upper()}{channel.upper()} hold{side}{channel} 0 19.5f"
        assert line in text
        text = text.replace(line, line.replace("19.5f", "60f"))
    deck = folder / f"heavy_{side}.sp"
    deck.write_text(text)
    return deck


# Behind 200 kohm switches a held node of 60 fF lags CALREF far more than one of 19.5 fF,
# so the figure is the heavier side's whichever side that is.
def test_calref_err_takes_slower_side(tmp_path):
    slow = {"resistance": 20e3, "r_switch": 200e3}
    light = run(tmp_path / "light", **slow)["calref_err_mv"]
    heavy_p = run(tmp_path / "p", deck=heavy_deck(tmp_path, "p"), **slow)["calref_err_mv"]
    heavy_n = run(tmp_path / "n", deck=heavy_deck(tmp_path, "n"), **slow)["calref_err_mv"]
    assert heavy_p > 2 * light
    assert heavy_n == pytest.approx(heavy_p, rel=1e-3)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_tap_load_takes_largest_tap(tmp_path, order):
    pins = {k: (k - 15 if order == "rising" else 24 - k) * 0.1e-15 for k in TAPS}
    figures = run(tmp_path, resistance=1e3, **{f"c{k}": pins[k] for k in TAPS})
    for k in TAPS:
        assert figures[f"tap_load_off_{k}_ff"] == pytest.approx(1e15 * pins[k], rel=1e-3)
        assert figures[f"tap_load_on_{k}_ff"] == pytest.approx(on_load_ff(pins[k], 1e3), rel=1e-3)
    assert figures["tap_load_ff"] == pytest.approx(0.8, rel=1e-3)
    assert on_load_ff(0.8e-15, 1e3) == pytest.approx(39.8, abs=0.01)
    assert figures["tap_load_on_ff"] == pytest.approx(39.8, rel=1e-3)


def test_tap_load_on_of_rc_against_hand_value(tmp_path):
    # behind 86.7 kohm the held nodes appear 4.3% smaller at the probe frequency
    figures = run(tmp_path)
    assert on_load_ff(0.5e-15, 86.7e3) == pytest.approx(37.81, abs=0.01)
    assert figures["tap_load_on_ff"] == pytest.approx(37.81, rel=1e-3)


def test_taps_off_their_levels_print_no_figure(tmp_path):
    figures = run(tmp_path, level_divisor=30)
    assert "calref_err_mv" not in figures
    assert "tap_load_ff" not in figures
    assert "tap_load_on_ff" not in figures


def test_missing_selector_fails(tmp_path):
    text = STAND_IN.read_text()
    start = text.index(".subckt tap_select")
    stand_in = tmp_path / "no_selector.spice"
    stand_in.write_text(text[:start] + text[text.index(".ends", start) + len(".ends"):])
    with pytest.raises(SimulationError):
        run(tmp_path / "run", stand_in)


def test_tap_load_just_past_limit(tmp_path):
    figures = run(tmp_path, resistance=1e3, c19=10.1e-15)
    assert 10 < figures["tap_load_ff"] < 10.2
