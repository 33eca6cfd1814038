import re

import klayout.db as kdb
import pytest
from layout import labels, read_gds, region

from riolay.catalogue import PRIMITIVES
from riolay.primitives import CommonCentroid, GuardRing, MimArray, Mirror, Mos, MosPair, PolyLadder
from riolay.tech import LAYERS, nm

EXTRAS = (
    Mos("nfet_01v8", w=0.42, l=0.15, fingers=3),
    Mos("pfet_01v8", w=0.5, l=0.15, fingers=1),
    Mos("nfet_01v8_lvt", w=1.0, l=0.5, fingers=2, dummies=True),
    Mos("nfet_01v8", w=0.425, l=0.155, fingers=3, dummies=True),
    Mirror("nfet_01v8", w=1.0, l=0.5, ratios=(2, 1, 1, 1), pattern="ABCDA"),
    MosPair("pfet_01v8", w=1.5, l=0.35, fingers=2, pattern="AB"),
    CommonCentroid("nfet_01v8_lvt", w=0.42, l=0.15, units=(2, 2), rows=1),
    CommonCentroid("pfet_01v8", w=0.5, l=0.15, units=(3, 2, 4), rows=3, shared_gate=True),
    CommonCentroid("nfet_01v8", w=1.0, l=0.5, units=(2, 2), pattern="AB/BA", dummies=False),
    PolyLadder(width=0.35, length=0.51, units=3, taps=(1,), dummies=False),
    PolyLadder(width=5.73, length=5.0, units=32, taps=tuple(range(16, 24))),
    MimArray(side=2.0, pattern="AB/BA", dummies=False),
    MimArray(side=2.505, pattern="BAB"),
    MimArray(side=3.0, pattern="BXB/XAX/BXB", dummies=False),
    MimArray(side=2.0, pattern="DCBCD/CBABC/DCBCD"),
)
CELLS = PRIMITIVES + EXTRAS
TRANSISTOR_CELLS = tuple(cell for cell in CELLS if not isinstance(cell, (PolyLadder, MimArray)))
VIEWS = ("gds", "spice", "lef")


def finger_count(cell):
    if isinstance(cell, PolyLadder):
        return cell.units
    if isinstance(cell, MimArray):
        return sum(1 for letter in "".join(cell.grid) if letter != "X")
    if isinstance(cell, Mos):
        return cell.fingers
    if isinstance(cell, MosPair):
        return 2 * cell.fingers
    if isinstance(cell, CommonCentroid):
        return 2 * sum(cell.units)
    return 2 * sum(cell.ratios)


def dummy_count(cell):
    """End dummies, two a row, an array's dummy rows above and below, and a MIM array's dummy units."""
    if isinstance(cell, MimArray):
        return "".join(cell.grid).count("X")
    if not cell.dummies:
        return 0
    if isinstance(cell, CommonCentroid):
        rows = cell.row_patterns
        return 2 * len(rows) + 2 * (2 * len(rows[0]) + 2)
    return 2


def label_metal(cell, port):
    if isinstance(cell, MimArray):
        return "met4" if port.startswith("T") else "met3"
    return "met1"


def metal_labels(layout):
    """The label texts of the top cell on every metal, with the metal and the place of each."""
    found = []
    for name in (name for name in LAYERS if name.endswith("_label")):
        shapes = layout.top_cell().shapes(layout.layer(*LAYERS[name]))
        found += [(shape.text.string, name.removesuffix("_label"), kdb.Point(shape.text.x, shape.text.y))
                  for shape in shapes.each() if shape.is_text()]
    return found


def off_grid_points(layout):
    top = layout.top_cell()
    points = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            points += [point for point in shape.polygon.each_point_hull() if point.x % 5 or point.y % 5]
    return points


@pytest.fixture(params=CELLS, ids=lambda cell: cell.name)
def written(request, tmp_path):
    cell = request.param
    return cell, cell.write(tmp_path)


def test_write_gives_three_views_a_record_and_one_cell(written, tmp_path):
    cell, paths = written

    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        [f"{cell.name}.{view}" for view in VIEWS] + [f"{cell.name}.groups.json"])
    assert all(paths[view] == tmp_path / f"{cell.name}.{view}" for view in VIEWS)
    layout = read_gds(paths["gds"])
    assert layout.cells() == 1
    assert layout.top_cell().name == cell.name


def test_every_port_labelled_on_its_metal(written):
    cell, paths = written
    layout = read_gds(paths["gds"])

    for port in cell.ports:
        metal = label_metal(cell, port)
        shapes = region(layout, metal).merged()
        found = [(name, point) for text, name, point in metal_labels(layout) if text == port]
        assert found, f"{port} has no label"
        assert all(name == metal for name, _ in found), f"{port} is labelled off {metal}"
        assert all(any(polygon.inside(point) for polygon in shapes.each()) for _, point in found), \
            f"{port} label lies off {metal}"


def test_write_is_deterministic(written, tmp_path):
    cell, paths = written
    again = cell.write(tmp_path / "again")

    for view in VIEWS:
        assert again[view].read_bytes() == paths[view].read_bytes(), view


def test_spice_view(written):
    cell, paths = written
    text = paths["spice"].read_text()
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    prefixes = ("XD",) if isinstance(cell, (PolyLadder, MimArray)) else ("XD", "XR")
    dummies = [line for line in devices if line.startswith(prefixes)]

    assert lines[0].startswith("*") and "riolay.build" in lines[0]
    assert f".subckt {cell.name} {' '.join(cell.ports)}" in lines
    assert len(devices) == finger_count(cell) + dummy_count(cell)
    assert len(dummies) == dummy_count(cell)
    assert not re.search(r"\bm\s*=", text, re.I)


def test_lef_matches_gds(written):
    cell, paths = written
    text = paths["lef"].read_text()
    layout = read_gds(paths["gds"])
    box = layout.top_cell().bbox()
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)

    assert (box.left, box.bottom) == (0, 0)
    assert (nm(float(size.group(1))), nm(float(size.group(2)))) == (box.right, box.top)
    assert sorted(pins) == sorted({name for name, _, _ in metal_labels(layout)})


def test_drawing_on_grid(written):
    _, paths = written

    assert off_grid_points(read_gds(paths["gds"])) == []


@pytest.mark.parametrize("cell", TRANSISTOR_CELLS, ids=lambda cell: cell.name)
def test_gates_match_fingers(cell, tmp_path):
    paths = cell.write(tmp_path)
    layout = read_gds(paths["gds"])
    gates = region(layout, "poly") & region(layout, "diff")

    assert gates.count() == finger_count(cell) + dummy_count(cell)
    for gate in gates.each():
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (nm(cell.l), nm(cell.w))


@pytest.mark.parametrize("tap", ["p", "n"])
@pytest.mark.parametrize("width", [0.34, 0.345, 0.35, 1.995, 2.0])
def test_ring_of_legal_width_draws_on_grid(tmp_path, tap, width):
    ring = GuardRing(tap, inner_width=2.0, inner_height=1.5, width=width)
    paths = ring.write(tmp_path)
    layout = read_gds(paths["gds"])

    assert off_grid_points(layout) == []
    assert [text for text, _ in labels(layout)] == ["B"]


def test_widest_mos_draws(tmp_path):
    cell = Mos("nfet_01v8", w=1000.0, l=0.15, fingers=1)
    paths = cell.write(tmp_path)
    layout = read_gds(paths["gds"])

    assert (region(layout, "poly") & region(layout, "diff")).count() == 1
