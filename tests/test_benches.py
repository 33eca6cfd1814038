import pytest

from spice import ROOT, SimulationError, run_bench

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"


@pytest.mark.parametrize("ratio, expected", [(2.042, 2.1), (1.958, -2.1)])
def test_mirror_error_against_hand_value(tmp_path, ratio, expected):
    figures = run_bench(BENCHES / "mirror_ratio.sp", CASES / "mirror_ideal.spice", tmp_path,
                        params={"ratio": ratio})
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-3)


def test_pair_offset_against_known_shift(tmp_path):
    # gate A of the stand-in sits 3 mV below its pin, so gate B must balance 3 mV low
    figures = run_bench(BENCHES / "pair_offset.sp", CASES / "pair_shifted.spice", tmp_path, models=True)
    assert figures["offset_mv"] == pytest.approx(-3.0, abs=0.05)


def test_centroid_ratio_errors_against_hand_values(tmp_path):
    # unequal gains, so that outputs read in the wrong order or against the wrong multiple show
    figures = run_bench(BENCHES / "centroid_ratio.sp", CASES / "centroid_ideal.spice", tmp_path,
                        params={"vdd": 1.8, "gain_b": 1.021, "gain_c": 1.958, "gain_d": 4.02})
    assert figures["ratio_err_b_pct"] == pytest.approx(2.1, abs=1e-3)
    assert figures["ratio_err_c_pct"] == pytest.approx(-2.1, abs=1e-3)
    assert figures["ratio_err_d_pct"] == pytest.approx(0.5, abs=1e-3)


def test_centroid_offset_against_known_shift(tmp_path):
    figures = run_bench(BENCHES / "centroid_offset.sp", CASES / "centroid_shifted.spice", tmp_path,
                        params={"vdd": 1.8}, models=True)
    assert figures["offset_mv"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("deck", ["mirror_ratio.sp", "centroid_ratio.sp", "centroid_offset.sp"])
def test_missing_cell_fails(tmp_path, deck):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(SimulationError):
        run_bench(BENCHES / deck, empty, tmp_path / "run", params={"vdd": 1.8})


def test_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt mirror_pfet_01v8_lvt_w2_l2_r1x2_bab d0 d1 s b\nVDIODE s\n.ends\n")
    with pytest.raises(SimulationError):
        run_bench(BENCHES / "mirror_ratio.sp", garbled, tmp_path / "run")
