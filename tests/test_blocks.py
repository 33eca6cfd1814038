import klayout.db as kdb
import pytest
from layout import check_cell_views, check_port_labels, read_gds, region
from messages import naming
from spice import ROOT

from blocks.flash4.cmp_block import FIRST_TAP, CmpBlock
from riolay.checks.guards import check

CELLS = tuple(FIRST_TAP)


@pytest.fixture(scope="module", params=CELLS)
def written(request, tmp_path_factory):
    block = CmpBlock(request.param)
    return block, block.write(tmp_path_factory.mktemp(request.param))


def schematic_devices(cell):
    text = (ROOT / "build" / "schematics" / f"{cell}.spice").read_text()
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_one_cell_and_its_views(written):
    check_cell_views(*written)


def test_every_port_labelled_on_its_metal(written):
    check_port_labels(*written)


def test_a_gate_for_every_schematic_finger_and_two_dummies_a_row(written):
    block, paths = written
    layout = read_gds(paths["gds"])
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    rows = sum(len(group["rows"]) for group in block.drawing().groups())
    devices = schematic_devices(block.name)

    assert gates.count() == len(devices)
    assert sum(1 for device in devices if device[0].startswith("XMDUMMY_")) == 2 * rows


def test_matched_groups_recorded(written):
    block, _ = written
    groups = {group["name"]: group for group in block.drawing().groups()}
    references = [f"reference{k}" for k in range(1, len(block.branches) + 1)]

    assert sorted(groups) == ["input_reference", "mirror"]
    assert groups["mirror"]["tap"] == "n"
    assert sorted(row["name"] for row in groups["mirror"]["rows"]) == ["dummy_diode", "mirror"]
    assert groups["input_reference"]["tap"] == "p"
    assert sorted(row["name"] for row in groups["input_reference"]["rows"]) == sorted(
        references + ["input_a", "input_b"])


def test_guard_check_clean(written):
    _, paths = written

    assert check(paths["gds"]) == []


def test_no_wire_crosses_an_input_gate(written):
    block, _ = written
    drawing = block.drawing()
    wires = kdb.Region()
    for rect in drawing.rects:
        if rect.layer == "met2":
            wires.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    for net in ("INA", "INB"):
        gates = kdb.Region()
        for rect in drawing.net_rects(net):
            gates.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        assert (wires & gates).is_empty(), net


def test_mirror_keeps_each_output_together_beside_the_diode(written):
    block, _ = written
    pattern = block.mirror().units
    left, right = pattern.split("A" * pattern.count("A"))

    for letter in set(pattern):
        places = [index for index, letter_at in enumerate(pattern) if letter_at == letter]
        assert places == list(range(places[0], places[-1] + 1)), letter
    assert right[0] == "B" and left[-1] == "C"


def test_unknown_cell_refused():
    with pytest.raises(ValueError, match=naming("cell")):
        CmpBlock("cmp_block_q")
