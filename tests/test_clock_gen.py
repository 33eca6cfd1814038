import pytest

from spice import ROOT, SimulationError, run_bench

DECK = ROOT / "benches" / "clock_gen.sp"
STAND_IN = ROOT / "tests" / "cases" / "benches" / "clock_gen_delayed.spice"
VDD = 1.8

# PH follows each rising CLK edge by this much in the deck, and the stand-in's outputs follow PH
PH_DELAY_NS = 0.15

OUTPUTS = ["phi_a", "phib_a", "phi_b", "phib_b", "cphi_a", "cphib_a", "cphi_b", "cphib_b", "sel_a", "sel_b"]


def run(folder, delays, supply=64.8e3, stuck=0, fault=0, stand_in=STAND_IN):
    params = {"vdd": VDD, "supply": supply, "stuck": stuck, "fault": fault}
    params.update({f"delay_{name}": f"{delays[name]}n" for name in OUTPUTS})
    return run_bench(DECK, stand_in, folder, params=params)


def power_mw(supply):
    return 1000 * VDD**2 / supply


# Channel A's PHI opens last in the first case and B's CPHIB in the second, and SEL_A rises last in the
# first and SEL_B falls last in the second, so that each worst is taken from both sides.
CASES = {
    "phi_a_last": (
        {"phi_a": 0.26, "phib_a": 0.20, "phi_b": 0.21, "phib_b": 0.22,
         "cphi_a": 0.18, "cphib_a": 0.19, "cphi_b": 0.17, "cphib_b": 0.18, "sel_a": 0.30, "sel_b": 0.28},
        {"sample_delay_ns": PH_DELAY_NS + 0.26, "select_delay_ns": PH_DELAY_NS + 0.30,
         "phase_skew_ps": 60, "channel_skew_ps": 40},
    ),
    "cphib_b_last": (
        {"phi_a": 0.20, "phib_a": 0.21, "phi_b": 0.22, "phib_b": 0.19,
         "cphi_a": 0.21, "cphib_a": 0.25, "cphi_b": 0.27, "cphib_b": 0.30, "sel_a": 0.28, "sel_b": 0.33},
        {"sample_delay_ns": PH_DELAY_NS + 0.30, "select_delay_ns": PH_DELAY_NS + 0.33,
         "phase_skew_ps": 40, "channel_skew_ps": 50},
    ),
}


@pytest.mark.parametrize("delays, expected", CASES.values(), ids=CASES.keys())
def test_figures_against_known_delays(tmp_path, delays, expected):
    figures = run(tmp_path, delays)
    for name, value in expected.items():
        tolerance = 2e-3 if name.endswith("_ns") else 2
        assert figures[name] == pytest.approx(value, abs=tolerance), name
    assert figures["clock_power_mw"] == pytest.approx(power_mw(64.8e3), abs=1e-4)
    assert figures["test_mode_errors"] == 0


def test_figures_just_past_limits(tmp_path):
    delays = dict.fromkeys(OUTPUTS, 0.3)
    delays.update(phi_a=0.46, phib_a=0.409, phi_b=0.409, phib_b=0.409, sel_b=0.46)
    figures = run(tmp_path, delays, supply=40e3)
    assert 0.6 < figures["sample_delay_ns"] < 0.612
    assert 0.6 < figures["select_delay_ns"] < 0.612
    assert 50 < figures["phase_skew_ps"] < 52
    assert 50 < figures["channel_skew_ps"] < 52
    assert power_mw(40e3) == pytest.approx(0.081)
    assert 0.08 < figures["clock_power_mw"] < 0.0811


def test_test_mode_error_counted(tmp_path):
    figures = run(tmp_path, dict.fromkeys(OUTPUTS, 0.3), fault=1)
    assert figures["test_mode_errors"] == 1


def test_missing_edge_fails(tmp_path):
    with pytest.raises(SimulationError, match="edges were not found"):
        run(tmp_path, dict.fromkeys(OUTPUTS, 0.3), stuck=1)


def test_garbled_stand_in_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(STAND_IN.read_text().replace("SEL_B SELB_B\n+ VDD VSS", "SEL_B SELB_B\n+ VDD"))
    with pytest.raises(SimulationError):
        run(tmp_path / "run", dict.fromkeys(OUTPUTS, 0.3), stand_in=garbled)
