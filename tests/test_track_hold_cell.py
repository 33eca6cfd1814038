import re
import sys
import tomllib

import pytest
from layout import check_cell_views, check_port_labels, read_gds, region
from spice import ROOT

from blocks.flash4.track_hold import TrackHold
from riolay.checks.guards import check
from riolay.tech import nm

SIZES = ROOT / "schematics" / "track_hold.toml"

sys.path.insert(0, str(ROOT / "schematics"))
import generate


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


ROWS = (("N", "switch_n", "VIN", "PHI", "PHIB"), ("P", "switch_p", "VIN", "PHIB", "PHI"),
        ("CN", "calibration_n", "CALREF", "CPHI", "CPHIB"), ("CP", "calibration_p", "CALREF", "CPHIB", "CPHI"))


def gates(paths):
    layout = read_gds(paths["gds"])
    return (region(layout, "poly") & region(layout, "diff")).merged().count()


def drawn_fingers(sizes):
    """Switch fingers, the dummy and any end dummies of each of the four rows."""
    return sum(sizes[table]["fingers"] + 1 + 2 * sizes[table]["end_dummies"] for _, table, *_ in ROWS)


def test_a_gate_for_every_schematic_transistor(written):
    _, paths = written
    devices = [line for line in schematic_lines() if line[0].startswith("XM")]

    assert gates(paths) == len(devices) == drawn_fingers(tomllib.loads(SIZES.read_text())) == 12


def test_half_size_dummies_on_both_paths():
    sizes = tomllib.loads(SIZES.read_text())
    devices = {line[0]: line for line in schematic_lines()}

    for kind, table, source, switch, dummy_gate in ROWS:
        switches = [name for name, line in devices.items()
                    if re.fullmatch(rf"XM{kind}\d", name) and line[1:4] == ["HOLD", switch, source]]
        assert len(switches) == sizes[table]["fingers"] == 2
        assert devices[f"XMD{kind}"][1:4] == ["HOLD", dummy_gate, "HOLD"]
        assert all(f"W={sizes[table]['w']:g}" in devices[name] for name in [*switches, f"XMD{kind}"])
    assert not any("sky130_fd_pr__cap_mim_m3_1" in line for line in devices.values())


def changed_table(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / "track_hold.toml"
    path.write_text(text.replace(old, new))
    return path


def test_end_dummies_drawn_and_guarded(tmp_path):
    path = changed_table(tmp_path, "end_dummies = false", "end_dummies = true")
    cell = TrackHold(sizes=path)
    paths = cell.write(tmp_path / "cell")

    assert gates(paths) == drawn_fingers(tomllib.loads(path.read_text())) == 20
    assert check(paths["gds"]) == []
    check_port_labels(cell, paths)


def test_hold_capacitor_drawn_at_its_side(tmp_path):
    path = tmp_path / "track_hold.toml"
    path.write_text(SIZES.read_text() + "\n[hold]\nside = 2.1\n")
    cell = TrackHold(sizes=path)
    paths = cell.write(tmp_path / "cell")
    layout = read_gds(paths["gds"])
    plates = list(region(layout, "capm").merged().each())

    assert len(plates) == 1
    box = plates[0].bbox()
    assert (box.width(), box.height()) == (nm(2.1), nm(2.1))
    assert check(paths["gds"]) == []
    check_port_labels(cell, paths)


def test_guard_check_clean(written):
    _, paths = written

    assert check(paths["gds"]) == []


def test_switch_rows_other_than_two_fingers_refused(tmp_path):
    path = changed_table(tmp_path, "fingers = 2", "fingers = 3")

    with pytest.raises(ValueError, match="two fingers"):
        TrackHold(sizes=path).drawing()


@pytest.mark.parametrize("table", ["calibration_n", "calibration_p"])
def test_calibration_switch_unlike_input_refused(tmp_path, table):
    text = SIZES.read_text()
    start = text.index(f"[{table}]")
    path = tmp_path / "track_hold.toml"
    path.write_text(text[:start] + text[start:].replace("w = 0.42", "w = 0.5", 1))

    with pytest.raises(ValueError, match=f"{table} differs"):
        TrackHold(sizes=path).drawing()
    with pytest.raises(ValueError, match=f"{table} differs"):
        generate.track_hold_schematic(tomllib.loads(path.read_text()))
