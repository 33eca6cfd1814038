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


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(SimulationError):
        run_bench(BENCHES / "mirror_ratio.sp", empty, tmp_path / "run")


def test_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt mirror_pfet_01v8_lvt_w2_l2_r1x2_bab d0 d1 s b\nVDIODE s\n.ends\n")
    with pytest.raises(SimulationError):
        run_bench(BENCHES / "mirror_ratio.sp", garbled, tmp_path / "run")
