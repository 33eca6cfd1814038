import pytest

from spice import ROOT, SimulationError, run_bench

BENCHES = ROOT / "benches"
UNIT = 1000.0

# each cell's subcircuit line, its count of units and the port of each tap node
QUANTISER = ("ladder " + " ".join(f"TAP{k}" for k in range(16, 24)) + " VDD VSS", 32,
             {k: f"TAP{k}" for k in range(16, 24)}, "VDD", "VSS")
PRIMITIVE = ("ladder_xhigh_w2p85_l4_u8_t2_4_6 LOW T2 T4 T6 HIGH B", 8, {2: "T2", 4: "T4", 6: "T6"}, "HIGH", "LOW")


def stand_in(folder, cell, units):
    """A ladder subcircuit of ideal resistors, units[k - 1] from node k - 1 to node k."""
    header, count, taps, high, low = cell
    assert len(units) == count

    def node(k):
        return low if k == 0 else high if k == count else taps.get(k, f"n{k}")

    lines = [f".subckt {header}"]
    lines += [f"R{k} {node(k - 1)} {node(k)} {value:g}" for k, value in enumerate(units, 1)]
    path = folder / "ladder.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def run(folder, deck, cell, units):
    return run_bench(BENCHES / deck, stand_in(folder, cell, units), folder / "run", params={"vdd": 1.8})


def test_equal_units_read_no_error(tmp_path):
    figures = run(tmp_path, "ladder_dc.sp", QUANTISER, [UNIT] * 32)
    assert figures["tap_err_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ladder_power_mw"] == pytest.approx(1.8 ** 2 / 32e3 * 1e3, rel=1e-6)


def test_shorted_unit_against_hand_value(tmp_path):
    # with the unit below tap 16 shorted, tap k sits at (k - 1)/31 of VDD, and tap 16 is furthest off
    units = [UNIT] * 15 + [1e-3] + [UNIT] * 16
    figures = run(tmp_path, "ladder_dc.sp", QUANTISER, units)
    assert figures["tap_err_lsb"] == pytest.approx(16 / 31, rel=1e-4)
    assert figures["tap_lsb_16"] == pytest.approx(32 * (15 / 31 - 16 / 32), rel=1e-4)


# A bottom unit larger by d lifts tap k by d (32 - k)/(32 + d) LSB, most at tap 16, and a top unit larger by d
# lowers tap k by d k/(32 + d), most at tap 23. Both are just past the 0.05 LSB row.
@pytest.mark.parametrize("where, tap, d", [(0, 16, 0.1024), (31, 23, 0.0725)])
def test_worst_tap_in_either_order(tmp_path, where, tap, d):
    units = [UNIT] * 32
    units[where] = UNIT * (1 + d)
    figures = run(tmp_path, "ladder_dc.sp", QUANTISER, units)
    expected = d * (32 - tap) / (32 + d) if tap == 16 else -d * tap / (32 + d)
    assert figures[f"tap_lsb_{tap}"] == pytest.approx(expected, rel=1e-4)
    assert figures["tap_err_lsb"] == pytest.approx(abs(expected), rel=1e-4)
    assert figures["tap_err_lsb"] > 0.05


def test_primitive_unit_against_hand_value(tmp_path):
    figures = run(tmp_path, "poly_ladder.sp", PRIMITIVE, [UNIT] * 8)
    assert figures["unit_ohm"] == pytest.approx(UNIT, rel=1e-6)
    assert figures["tap_err_pct"] == pytest.approx(0.0, abs=1e-9)


# A bottom unit larger by d lifts tap k by 100 d (8 - k)/(8 (8 + d)) percent of VDD, most at tap 2, and a top
# unit lowers tap k by 100 d k/(8 (8 + d)), most at tap 6. Both are just past the 0.1% row.
@pytest.mark.parametrize("where, tap, d", [(0, 2, 0.01348), (7, 6, 0.01348)])
def test_primitive_worst_tap_in_either_order(tmp_path, where, tap, d):
    units = [UNIT] * 8
    units[where] = UNIT * (1 + d)
    figures = run(tmp_path, "poly_ladder.sp", PRIMITIVE, units)
    expected = 100 * d * (8 - tap) / (8 * (8 + d)) if tap == 2 else -100 * d * tap / (8 * (8 + d))
    assert figures[f"tap_pct_{tap}"] == pytest.approx(expected, rel=1e-4)
    assert figures["tap_err_pct"] == pytest.approx(abs(expected), rel=1e-4)
    assert figures["tap_err_pct"] > 0.1
    assert figures["unit_ohm"] == pytest.approx(UNIT * (1 + d / 8), rel=1e-5)


@pytest.mark.parametrize("deck", ["ladder_dc.sp", "poly_ladder.sp"])
def test_missing_cell_fails(tmp_path, deck):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(SimulationError):
        run_bench(BENCHES / deck, empty, tmp_path / "run", params={"vdd": 1.8})


@pytest.mark.parametrize("deck, cell", [("ladder_dc.sp", QUANTISER), ("poly_ladder.sp", PRIMITIVE)])
def test_garbled_cell_fails(tmp_path, deck, cell):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f".subckt {cell[0]}\nR1 {cell[4]}\n.ends\n")
    with pytest.raises(SimulationError):
        run_bench(BENCHES / deck, garbled, tmp_path / "run", params={"vdd": 1.8})
