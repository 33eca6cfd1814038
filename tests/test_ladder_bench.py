import pytest

from spice import ROOT, SimulationError, run_bench

DECK = ROOT / "benches" / "ladder_dc.sp"
UNIT = 1000.0
TAPS = range(16, 24)


def stand_in(folder, units):
    """A ladder subcircuit of ideal resistors, units[k - 1] from node k - 1 to node k."""
    def node(k):
        if k == 0:
            return "VSS"
        if k == len(units):
            return "VDD"
        return f"TAP{k}" if k in TAPS else f"n{k}"

    lines = [".subckt ladder " + " ".join(f"TAP{k}" for k in TAPS) + " VDD VSS"]
    lines += [f"R{k} {node(k - 1)} {node(k)} {value:g}" for k, value in enumerate(units, 1)]
    path = folder / "ladder.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def run(folder, units):
    return run_bench(DECK, stand_in(folder, units), folder / "run", params={"vdd": 1.8})


def test_equal_units_read_no_error(tmp_path):
    figures = run(tmp_path, [UNIT] * 32)
    assert figures["tap_err_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ladder_power_mw"] == pytest.approx(1.8 ** 2 / 32e3 * 1e3, rel=1e-6)


def test_shorted_unit_against_hand_value(tmp_path):
    # with the unit below tap 16 shorted, tap k sits at (k - 1)/31 of VDD, and tap 16 is furthest off
    units = [UNIT] * 15 + [1e-3] + [UNIT] * 16
    figures = run(tmp_path, units)
    assert figures["tap_err_lsb"] == pytest.approx(16 * 16 / 31 / 16, rel=1e-4)
    assert figures["tap_lsb_16"] == pytest.approx(32 * (15 / 31 - 16 / 32), rel=1e-4)


# A bottom unit larger by d lifts tap k by d (32 - k)/(32 + d) LSB, most at tap 16, and a top unit larger by d
# lowers tap k by d k/(32 + d), most at tap 23. Both are just past the 0.05 LSB row.
@pytest.mark.parametrize("where, tap", [(0, 16), (31, 23)])
def test_worst_tap_in_either_order(tmp_path, where, tap):
    d = 0.0725 if tap == 23 else 0.1024
    units = [UNIT] * 32
    units[where] = UNIT * (1 + d)
    figures = run(tmp_path, units)
    expected = d * (32 - tap) / (32 + d) if tap == 16 else -d * tap / (32 + d)
    assert figures[f"tap_lsb_{tap}"] == pytest.approx(expected, rel=1e-4)
    assert figures["tap_err_lsb"] == pytest.approx(abs(expected), rel=1e-4)
    assert figures["tap_err_lsb"] > 0.05


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(SimulationError):
        run_bench(DECK, empty, tmp_path / "run", params={"vdd": 1.8})


def test_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt ladder " + " ".join(f"TAP{k}" for k in TAPS) + " VDD VSS\nR1 VSS\n.ends\n")
    with pytest.raises(SimulationError):
        run_bench(DECK, garbled, tmp_path / "run", params={"vdd": 1.8})
