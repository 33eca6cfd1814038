import re
import tomllib

import pytest
from layout import check_cell_views, check_port_labels, read_gds, region
from spice import ROOT

from blocks.flash4.track_hold import TrackHold
from riolay.checks.guards import check
from riolay.tech import nm

SIZES = ROOT / "schematics" / "track_hold.toml"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    cell = TrackHold()
    return cell, cell.write(tmp_path_factory.mktemp("track_hold"))


def schematic_lines():
    text = (ROOT / "build" / "schematics" / "track_hold.spice").read_text()
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_one_cell_and_its_views(written):
    check_cell_views(*written)


def test_every_port_labelled_on_its_metal(written):
    check_port_labels(*written)


def test_a_gate_for_every_schematic_transistor(written):
    _, paths = written
    layout = read_gds(paths["gds"])
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    devices = [line for line in schematic_lines() if line[0].startswith("XM")]

    assert gates.count() == len(devices) == 10


def test_half_size_dummies_and_one_hold_unit():
    sizes = tomllib.loads(SIZES.read_text())
    devices = {line[0]: line for line in schematic_lines()}
    side = sizes["hold"]["side"]

    for kind, switch, dummy_gate in (("N", "PHI", "PHIB"), ("P", "PHIB", "PHI")):
        switches = [name for name, line in devices.items()
                    if re.fullmatch(rf"XM{kind}\d", name) and line[1:4] == ["HOLD", switch, "VIN"]]
        assert len(switches) == 2 * len([name for name in devices if name == f"XMD{kind}"]) == 2
        assert devices[f"XMD{kind}"][1:4] == ["HOLD", dummy_gate, "HOLD"]
    capacitors = [line for line in devices.values() if "sky130_fd_pr__cap_mim_m3_1" in line]
    assert len(capacitors) == 1
    assert capacitors[0][1:3] == ["HOLD", "VSS"]
    assert f"W={side:g}" in capacitors[0] and f"L={side:g}" in capacitors[0]


def test_hold_capacitor_drawn_at_its_side(written):
    _, paths = written
    layout = read_gds(paths["gds"])
    plates = list(region(layout, "capm").merged().each())
    side = nm(tomllib.loads(SIZES.read_text())["hold"]["side"])

    assert len(plates) == 1
    box = plates[0].bbox()
    assert (box.width(), box.height()) == (side, side)


def test_hold_capacitor_at_least_ten_femtofarads():
    # the combined model's area coefficient and edge growth at tt
    side = tomllib.loads(SIZES.read_text())["hold"]["side"]
    assert 2.0 * (side + 0.15) ** 2 >= 10.0


def test_guard_check_clean(written):
    _, paths = written

    assert check(paths["gds"]) == []


def test_switch_rows_other_than_two_fingers_refused(tmp_path):
    sizes = tomllib.loads(SIZES.read_text())
    text = SIZES.read_text().replace(f"fingers = {sizes['switch_n']['fingers']}", "fingers = 3", 1)
    path = tmp_path / "track_hold.toml"
    path.write_text(text)

    with pytest.raises(ValueError, match="two fingers"):
        TrackHold(sizes=path).drawing()
