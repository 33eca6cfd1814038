import re

import klayout.db as kdb
import pytest
from messages import naming

from blocks.flash4.ladder import Ladder
from riolay.primitives import PolyLadder
from riolay.tech import LAYERS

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
