import tomllib

import klayout.db as kdb
import pytest
from layout import check_cell_views, check_port_labels, labels, read_gds, region
from messages import naming
from spice import ROOT

from blocks.flash4.cmp_block import FIRST_TAP, SIZES, CmpBlock, load_trim, supply_trunk
from riolay.checks.guards import check
from riolay.primitives.row import RowPlan, draw_row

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


def test_ports_in_the_schematic_order(written):
    block, _ = written
    text = (ROOT / "build" / "schematics" / f"{block.name}.spice").read_text().replace("\n+", "")
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))

    assert tuple(subckt.split()[2:]) == block.ports


def test_trim_ports_labelled_on_met1(written):
    block, paths = written
    texts = [name for name, _ in labels(read_gds(paths["gds"]))]
    trims = [f"TR{k}_{j}" for k in range(1, len(block.branches) + 1) for j in range(block.table["trim"]["bits"])]

    assert sorted(name for name in texts if name.startswith("TR")) == sorted(trims)


def test_trim_rows_of_each_branch_recorded_as_matched_rows(written):
    block, _ = written
    groups = {group["name"]: group for group in block.drawing().groups()}
    rows = block.trim_rows()
    finger_length = load_trim().finger_length

    for k, branch in enumerate(block.branches, start=1):
        group = groups[f"trim{k}"]
        lengths = {row["name"]: row["l"] for row in group["rows"]}
        assert group["tap"] == "p"
        assert lengths == {f"trim{k}_{n}": finger_length(branch["trim_l"], row)
                           for n, row in enumerate(rows, start=1)}


def test_clamps_on_the_schematic_nets(written):
    block, _ = written
    clamps = {device[0]: device[1:5] for device in schematic_devices(block.name) if device[0].startswith("XMK")}

    assert clamps == {f"XMK{k}": ["VDD", block.clamp_gate, f"OUT{k}", "VSS"]
                      for k in range(1, len(block.branches) + 1)}


def test_one_clamp_inside_each_trim_ring(written):
    block, paths = written
    clamp = block.table["clamp"]
    layout = read_gds(paths["gds"])
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    size = (round(clamp["l"] / layout.dbu), round(clamp["w"] / layout.dbu))
    clamps = [polygon.bbox() for polygon in gates.each() if (polygon.bbox().width(), polygon.bbox().height()) == size]
    groups = {group["name"]: group["box"] for group in block.drawing().groups()}

    assert len(clamps) == len(block.branches)
    for k in range(1, len(block.branches) + 1):
        ring = kdb.Box(*(round(value / layout.dbu) for value in groups[f"trim{k}"]))
        assert sum(1 for box in clamps if ring.contains(box.p1) and ring.contains(box.p2)) == 1, k


def test_matched_groups_recorded(written):
    block, _ = written
    groups = {group["name"]: group for group in block.drawing().groups()}
    references = [f"reference{k}" for k in range(1, len(block.branches) + 1)]
    trims = [f"trim{k}" for k in range(1, len(block.branches) + 1)]

    assert sorted(groups) == sorted(["input_reference", "mirror"] + trims)
    assert groups["mirror"]["tap"] == "n"
    assert sorted(row["name"] for row in groups["mirror"]["rows"]) == ["dummy_diode", "mirror"]
    assert groups["input_reference"]["tap"] == "p"
    assert sorted(row["name"] for row in groups["input_reference"]["rows"]) == sorted(
        references + ["input_a", "input_b"])
    lengths = {row["name"]: row["l"] for row in groups["input_reference"]["rows"]}
    assert [lengths[name] for name in references] == [branch["reference_l"] for branch in block.branches]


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


def test_series_strip_has_no_contact_and_takes_the_gate_contacts():
    plan = RowPlan(420, 1000, ("S", None, "D"), ("G", "G"), {"G": "top", "S": "bottom", "D": "bottom"},
                   {"G": 0, "S": 0, "D": 1}, False)
    row, _ = draw_row(plan)
    middle = plan.strip_center(1)
    over = [r for r in row.rects if r.layer in ("licon", "li1", "mcon") and r.x0 < middle < r.x1]

    assert all(r.y0 > plan.w for r in over)
    assert any(r.layer == "licon" for r in over)


@pytest.mark.parametrize("gate", ["trim", "clamp"])
@pytest.mark.parametrize("neighbour, room", [(-680, True), (-690, False)])
def test_tap_trunk_needs_room_beside_the_next_trunk(neighbour, room, gate):
    block = CmpBlock("cmp_block_p")
    net = getattr(block, f"{gate}_gate")
    outs = {net.replace("REF", "OUT"): -2000}

    if room:
        assert block.tap_trunk(outs, [neighbour, -2000], net) == (neighbour - 2000) // 2
    else:
        with pytest.raises(ValueError, match=f"no room for the trunk of {net}"):
            block.tap_trunk(outs, [neighbour, -2000], net)


@pytest.mark.parametrize("far, room", [(1320, True), (1310, False)])
def test_supply_trunk_needs_room_between_its_neighbours(far, room):
    if room:
        assert supply_trunk([0, far], 0, far) == far // 2
    else:
        with pytest.raises(ValueError, match="no room for the VDD trunk"):
            supply_trunk([0, far], 0, far)


@pytest.mark.parametrize("trunks, place", [([-3000, -1000, 0, 500], -2000), ([-500, 0, 1000, 3000], 2000),
                                           ([-3000, -1000, 1000, 2000], 0)])
def test_supply_trunk_takes_the_widest_gap_then_the_nearest_the_axis(trunks, place):
    assert supply_trunk(trunks, trunks[0], trunks[-1]) == place


def test_clamp_other_than_nmos_refused(tmp_path):
    sizes = tomllib.loads(SIZES.read_text())
    text = SIZES.read_text().replace(f'[clamp]\nmodel = "{sizes["clamp"]["model"]}"', '[clamp]\nmodel = "pfet_01v8"')
    path = tmp_path / "cmp_block.toml"
    path.write_text(text)

    with pytest.raises(ValueError, match="clamp must be an NMOS"):
        CmpBlock("cmp_block_p", path).drawing()


def test_unknown_cell_refused():
    with pytest.raises(ValueError, match=naming("cell")):
        CmpBlock("cmp_block_q")
