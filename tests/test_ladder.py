import re
import shutil
import subprocess
import sys

import tomllib

import klayout.db as kdb
import pytest
from layout import check_cell_views, check_port_labels
from messages import naming
from spice import ROOT

from blocks.flash4.ladder import Ladder
from riolay.checks.guards import check
from riolay.primitives import PolyLadder
from riolay.tech import LAYERS, nm

SIZES = ROOT / "schematics" / "ladder.toml"

BASE = dict(width=2.85, length=4.0, units=8, taps=(2, 4, 6))


def make(**change):
    return PolyLadder(**{**BASE, **change})


@pytest.mark.parametrize("width", [0.34, 0.36, 1.0, 5.74, 6.0, "5.73", True])
def test_width_off_the_kit_list_refused(width):
    with pytest.raises(ValueError, match=naming("width")):
        make(width=width)


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_kit_widths_accepted(width):
    assert make(width=width).width == width


@pytest.mark.parametrize("length", [0.505, 100.005, 2.0025, "2", None])
def test_length_past_range_or_grid_refused(length):
    with pytest.raises(ValueError, match=naming("length")):
        make(length=length)


@pytest.mark.parametrize("length", [0.51, 100.0])
def test_length_at_bound_accepted(length):
    assert make(length=length).length == length


@pytest.mark.parametrize("units", [1, 65, 8.0, True])
def test_units_past_range_refused(units):
    with pytest.raises(ValueError, match=naming("units")):
        make(units=units, taps=())


@pytest.mark.parametrize("taps, parameter", [((0,), "taps[0]"), ((2, 8), "taps[1]"), ((2, 2.5), "taps[1]"),
                                             ([2, 4], "taps"), ((4, 2), "taps"), ((2, 2), "taps")])
def test_bad_taps_refused(taps, parameter):
    with pytest.raises(ValueError, match=re.escape(parameter)):
        make(taps=taps)


def test_dummies_flag_refused():
    with pytest.raises(ValueError, match=naming("dummies")):
        make(dummies=1)


def test_each_unit_is_its_own_instance():
    ladder = make()
    lines = [line.split() for line in ladder.spice().splitlines() if line.startswith("X")]
    units = [line for line in lines if line[0].startswith("XR")]
    dummies = [line for line in lines if line[0].startswith("XD")]

    assert [line[1:3] for line in units] == [["LOW", "n1"], ["n1", "T2"], ["T2", "n3"], ["n3", "T4"],
                                            ["T4", "n5"], ["n5", "T6"], ["T6", "n7"], ["n7", "HIGH"]]
    assert [line[1:4] for line in dummies] == [["B", "B", "B"]] * 2
    assert all(line[4] == "sky130_fd_pr__res_xhigh_po_2p85" for line in lines)
    assert all(line[5:] == ["w=2.85", "l=4"] for line in lines)
    assert "m=" not in ladder.spice()


def test_ports_labelled_on_met1_in_the_top_cell():
    ladder = make()
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = ladder.layout(layout)
    labels = {shape.text.string for shape in cell.shapes(layout.layer(*LAYERS["met1_label"])).each()}
    assert labels == set(ladder.ports)


def test_units_are_straight_and_side_by_side():
    ladder = make()
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = ladder.layout(layout)
    bodies = sorted((kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly_resistor"]))).merged().each()),
                    key=lambda polygon: polygon.bbox().left)
    assert len(bodies) == ladder.units + 2
    assert all(polygon.is_box() for polygon in bodies)
    assert {polygon.bbox().width() for polygon in bodies} == {2850}
    assert {polygon.bbox().height() for polygon in bodies} == {4000}
    assert len({polygon.bbox().bottom for polygon in bodies}) == 1


def test_quantiser_ladder_from_its_table():
    ladder = Ladder()
    assert ladder.ports == tuple(f"TAP{k}" for k in range(16, 24)) + ("VDD", "VSS")
    assert ladder.string.units == 32
    assert ladder.string.width == 5.73


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    cell = Ladder()
    return cell, cell.write(tmp_path_factory.mktemp("ladder"))


def test_ladder_cell_and_its_views(written):
    check_cell_views(*written)


def test_ladder_ports_labelled_on_their_metal(written):
    check_port_labels(*written)


def test_ladder_guard_check_clean(written):
    _, paths = written

    assert check(paths["gds"]) == []


def test_decoupling_drawn_on_every_tap():
    decoupling = tomllib.loads(SIZES.read_text())["decoupling"]
    drawing = Ladder().drawing()
    side = nm(decoupling["side"])
    plates = [r for r in drawing.rects if r.layer == "capm"]

    assert sorted({r.net for r in plates}) == [f"TAP{k}" for k in range(16, 24)]
    for k in range(16, 24):
        mine = [r for r in plates if r.net == f"TAP{k}"]
        assert len(mine) == decoupling["units"], k
        assert {(r.x1 - r.x0, r.y1 - r.y0) for r in mine} == {(side, side)}, k


def test_decoupling_outside_the_ring_on_the_side_of_its_tap():
    drawing = Ladder().drawing()
    (ring,) = [m for m in drawing.marks if m.kind == "group"]
    for k in range(16, 24):
        plate = drawing.net_rects(f"TAP{k}", "met1")[0]
        capacitors = [r for r in drawing.rects if r.layer == "capm" and r.net == f"TAP{k}"]
        if k % 2 == 0:
            assert all(r.y1 < ring.y0 for r in capacitors), k
            assert plate.y1 < (ring.y0 + ring.y1) // 2, k
        else:
            assert all(r.y0 > ring.y1 for r in capacitors), k
            assert plate.y0 > (ring.y0 + ring.y1) // 2, k


def test_vss_labelled_on_the_low_strap_inside_the_ring():
    drawing = Ladder().drawing()
    (ring,) = [m for m in drawing.marks if m.kind == "group"]
    (label,) = [text for text in drawing.labels if text.net == "VSS"]
    low = min((r for r in drawing.net_rects("VSS", "met1") if ring.x0 <= r.x0 and r.x1 <= ring.x1),
              key=lambda r: r.x0)

    assert ring.x0 < label.x < ring.x1 and ring.y0 < label.y < ring.y1
    assert low.x0 <= label.x <= low.x1


def write_sizes(folder, **decoupling):
    """The sizing table with entries of its decoupling section changed."""
    head, section = SIZES.read_text().split("[decoupling]\n")
    for key, value in decoupling.items():
        line = next(line for line in section.splitlines() if line.startswith(f"{key} = "))
        section = section.replace(line, f"{key} = {value}")
    path = folder / "ladder.toml"
    path.write_text(head + "[decoupling]\n" + section)
    return path


@pytest.mark.parametrize("change, parameter", [
    ({"model": '"cap_mim_m3_2"'}, "model"),
    ({"units": 0}, "units"),
    ({"units": "true"}, "units"),
    ({"units": 1.0}, "units"),
])
def test_bad_decoupling_refused(tmp_path, change, parameter):
    with pytest.raises(ValueError, match=naming(parameter)):
        Ladder(sizes=write_sizes(tmp_path, **change)).drawing()


@pytest.mark.parametrize("side", [1.995, 30.005])
def test_decoupling_side_past_the_model_range_refused(tmp_path, side):
    with pytest.raises(ValueError, match=naming("side")):
        Ladder(sizes=write_sizes(tmp_path, side=side)).drawing()


# Two units of 23.795 um a tap are the widest rows whose end ties still land on the ring.
@pytest.mark.parametrize("change", [{"units": 3}, {"side": 23.8}])
def test_decoupling_row_wider_than_the_string_refused(tmp_path, change):
    with pytest.raises(ValueError, match="does not fit beside the string"):
        Ladder(sizes=write_sizes(tmp_path, **change)).drawing()


def test_widest_decoupling_row_accepted(tmp_path):
    drawing = Ladder(sizes=write_sizes(tmp_path, side=23.795)).drawing()

    assert len([r for r in drawing.rects if r.layer == "capm"]) == 16


def test_the_tap_short_fault_still_draws(tmp_path):
    # The planted fault renames a node of the string, and its copy must still be drawn,
    # since a fault whose build fails is no catch.
    for folder in ("blocks", "riolay", "schematics", "tests/faults"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", "tests/faults/ladder_tap_short.patch"], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "-c", "from blocks.flash4.ladder import Ladder; Ladder().write('out')"],
                   cwd=tmp_path, check=True)
    assert (tmp_path / "out" / "ladder.gds").stat().st_size > 0
