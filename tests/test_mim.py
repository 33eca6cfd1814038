import re
import tomllib

import pytest
from layout import read_gds, region
from messages import naming
from spice import ROOT, SimulationError, run_bench

from riolay.catalogue import PRIMITIVES
from riolay.primitives import MimArray
from riolay.tech import CAPACITORS, nm

BENCH = ROOT / "benches" / "mim_ratio.sp"
CELL = "mim_m3_s4_cbc_xax_cbc"
MODEL = CAPACITORS["cap_mim_m3_1"].model
UNIT_FF = 30.0

# The combined models that sign-off runs give 2 fF/um2 over the capm, each side
# taken 0.15 um longer at tt, with no perimeter term.
AREA_FF_UM2 = 2.0
SIDE_GROWTH_UM = 0.15


# parameters

@pytest.mark.parametrize("side", [1.995, 30.005, 0.0, -4.0])
def test_side_past_kit_range_refused(side):
    with pytest.raises(ValueError, match=naming("side")):
        MimArray(side=side)


@pytest.mark.parametrize("side", [2.0, 30.0])
def test_side_at_kit_bound_accepted(side):
    assert MimArray(side=side).side == side


@pytest.mark.parametrize("side", [4.0025, 2.0025, 29.9975])
def test_side_off_grid_refused(side):
    with pytest.raises(ValueError, match=naming("side")):
        MimArray(side=side)


@pytest.mark.parametrize("side", [True, "4", None])
def test_side_not_a_number_refused(side):
    with pytest.raises(ValueError, match=naming("side")):
        MimArray(side=side)


@pytest.mark.parametrize("pattern", ["CBC/XA/CBC", "CB/XAX/CBC", "AB/BA/A"])
def test_rows_of_unequal_length_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        MimArray(pattern=pattern)


@pytest.mark.parametrize("pattern", ["cbc/xax/cbc", "CBC/X-X/CBC", "CYC/XAX/CYC", "CBC//CBC", "CBC/XAX/CBC/",
                                     "", "CBC XAX CBC"])
def test_unknown_letter_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        MimArray(pattern=pattern)


@pytest.mark.parametrize("pattern", ["CAC", "XBX", "DBD/XAX/DBD", "XXX"])
def test_missing_group_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        MimArray(pattern=pattern)


@pytest.mark.parametrize("pattern", ["AB/BB", "ABB", "BBA", "CBC/XAX/CXB", "AB/BA/AB"])
def test_uncentred_group_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        MimArray(pattern=pattern)


@pytest.mark.parametrize("pattern", [None, ["CBC", "XAX", "CBC"], 3])
def test_pattern_not_text_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        MimArray(pattern=pattern)


@pytest.mark.parametrize("pattern", ["A", "BAB", "AB/BA", "BXB/XAX/BXB", "AAB/BAA"])
def test_centred_pattern_accepted(pattern):
    assert MimArray(pattern=pattern).pattern == pattern


@pytest.mark.parametrize("dummies", [1, 0, "yes", None])
def test_dummies_not_a_bool_refused(dummies):
    with pytest.raises(ValueError, match=naming("dummies")):
        MimArray(dummies=dummies)


# views

def test_ports():
    assert MimArray().ports == ("TA", "BA", "TB", "BB", "TC", "BC", "DUM")
    assert MimArray(pattern="AB/BA", dummies=False).ports == ("TA", "BA", "TB", "BB")
    assert MimArray(pattern="XAX", dummies=False).ports == ("TA", "BA", "DUM")


def test_names():
    assert MimArray().name == CELL
    assert MimArray(side=2.505, pattern="AB/BA", dummies=False).name == "mim_m3_s2p505_ab_ba_nodummies"


@pytest.mark.parametrize("cell", [MimArray(), MimArray(side=2.5, pattern="BXB/XAX/BXB", dummies=False)],
                         ids=lambda cell: cell.name)
def test_spice_view_has_one_instance_a_unit_top_plate_first(cell):
    text = cell.spice()
    units = [line.split() for line in text.splitlines() if line.startswith("X")]
    letters = "".join(cell.grid)

    assert len(units) == len(letters)
    for words, letter in zip(units, letters):
        plates = ["DUM", "DUM"] if letter == "X" else [f"T{letter}", f"B{letter}"]
        assert words[1:] == plates + [MODEL, f"w={cell.side:g}", f"l={cell.side:g}"]
        assert words[0].startswith("XD" if letter == "X" else "XU")
    assert not re.search(r"\b(m|mf|mult)\s*=", text, re.I)


@pytest.mark.parametrize("cell, count", [(MimArray(), 25), (MimArray(side=2.0, pattern="AB/BA", dummies=False), 4),
                                         (MimArray(side=30.0, pattern="BAB"), 15)],
                         ids=lambda value: getattr(value, "name", str(value)))
def test_gds_holds_one_capm_square_a_unit(cell, count, tmp_path):
    layout = read_gds(cell.write(tmp_path)["gds"])
    capm = region(layout, "capm")

    assert capm.count() == count
    for shape in capm.each():
        assert shape.is_box()
        assert (shape.bbox().width(), shape.bbox().height()) == (nm(cell.side), nm(cell.side))


# met3.6 asks 0.24 um2 of every met3 shape, and the bottom bus of a single column is as short as its lane
@pytest.mark.parametrize("cell", [MimArray(side=2.1, pattern="A", dummies=False), MimArray(side=2.0, pattern="A/A")])
def test_single_column_buses_keep_met3_area(cell, tmp_path):
    layout = read_gds(cell.write(tmp_path)["gds"])
    for polygon in region(layout, "met3").merged().each():
        assert polygon.area() >= 240000, polygon


@pytest.mark.parametrize("cell", [MimArray(), MimArray(side=2.0, pattern="BXB/XAX/BXB", dummies=False)],
                         ids=lambda cell: cell.name)
def test_every_group_centred(cell):
    capm = [r for r in cell.drawing().rects if r.layer == "capm"]
    middle = (min(r.x0 for r in capm) + max(r.x1 for r in capm), min(r.y0 for r in capm) + max(r.y1 for r in capm))

    for letter in cell.letters:
        units = [r for r in capm if r.net == f"T{letter}"]
        assert units
        assert sum(r.x0 + r.x1 for r in units) == middle[0] * len(units), letter
        assert sum(r.y0 + r.y1 for r in units) == middle[1] * len(units), letter


def test_lef_pins_on_the_metal_of_their_labels():
    text = MimArray().lef()
    pins = dict(re.findall(r"^  PIN (\S+)\n(?:    .*\n)*?      LAYER (\S+) ;$", text, re.M))

    assert pins == {"TA": "met4", "BA": "met3", "TB": "met4", "BB": "met3", "TC": "met4", "BC": "met3",
                    "DUM": "met3"}


def test_catalogue_signs_off_the_array():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())

    assert [cell.name for cell in PRIMITIVES if isinstance(cell, MimArray)] == [CELL]
    assert CELL in config["library"]["cells"]


# the ratio bench

def test_bench_on_the_spice_view_against_hand_value(tmp_path):
    cell = MimArray()
    figures = run_bench(BENCH, cell.write(tmp_path)["spice"], tmp_path / "run", models=True)

    side = cell.side + SIDE_GROWTH_UM
    assert figures["c_unit_ff"] == pytest.approx(AREA_FF_UM2 * side * side, rel=1e-4)
    assert figures["ratio_b"] == pytest.approx(2.0, rel=1e-4)
    assert figures["ratio_c"] == pytest.approx(4.0, rel=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(0.0, abs=1e-4)


def stand_in(folder, b_units, c_units):
    """Ideal capacitors in the array's place, and coupling across groups that the bench must leave out."""
    lines = [f".subckt {CELL} TA BA TB BB TC BC DUM",
             f"CA TA BA {UNIT_FF:g}f", f"CB TB BB {UNIT_FF * b_units:g}f", f"CC TC BC {UNIT_FF * c_units:g}f",
             "CAB TA BB 3f", "CBC TB BC 5f", "CCA TC BA 7f", "CDUM DUM 0 40f", ".ends", ""]
    path = folder / "array.spice"
    path.write_text("\n".join(lines))
    return path


def run(folder, b_units, c_units):
    return run_bench(BENCH, stand_in(folder, b_units, c_units), folder / "run")


def test_equal_units_read_no_error(tmp_path):
    figures = run(tmp_path, 2.0, 4.0)

    assert figures["c_unit_ff"] == pytest.approx(UNIT_FF, rel=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)


# Each case has one ratio just past the 0.5% row and the other well inside it,
# both worse in turn and of either sign.
@pytest.mark.parametrize("b_units, c_units, expected", [
    (2.002, 4.021, 0.525), (2.0105, 4.004, 0.525), (1.9895, 4.004, -0.525), (2.004, 3.979, -0.525),
    (1.9895, 4.0199, -0.525), (2.0099, 3.979, -0.525),
])
def test_worst_ratio_kept_with_its_sign(tmp_path, b_units, c_units, expected):
    figures = run(tmp_path, b_units, c_units)

    assert figures["ratio_b"] == pytest.approx(b_units, rel=1e-6)
    assert figures["ratio_c"] == pytest.approx(c_units, rel=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(expected, rel=1e-4)
    assert abs(figures["ratio_err_pct"]) > 0.5


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")

    with pytest.raises(SimulationError):
        run_bench(BENCH, empty, tmp_path / "run")


def test_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f".subckt {CELL} TA BA TB BB TC BC DUM\nCA TA\n.ends\n")

    with pytest.raises(SimulationError):
        run_bench(BENCH, garbled, tmp_path / "run")


def test_group_a_without_capacitance_fails(tmp_path):
    open_unit = tmp_path / "open.spice"
    open_unit.write_text(f".subckt {CELL} TA BA TB BB TC BC DUM\nRA TA BA 1e12\nCB TB BB 60f\nCC TC BC 120f\n.ends\n")

    with pytest.raises(SimulationError):
        run_bench(BENCH, open_unit, tmp_path / "run")
