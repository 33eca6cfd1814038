import re
import tomllib

import pytest
from layout import check_cell_views, check_port_labels, read_gds, region
from spice import ROOT

from blocks.flash4 import logic
from blocks.flash4.logic import LogicCell, OutOfReach, chosen, gates, left_edge, spread
from riolay.checks.guards import check
from riolay.tech import nm

CELLS = ("clock_gen", "tap_select")

MIXED = """
[ports]
inputs = ["A", "B", "C", "EN"]
outputs = ["Y", "Z", "W"]

[defaults]
nmos = "nfet_01v8"
pmos = "pfet_01v8"
l = 0.15
wn = 0.42
wp = 0.84

[[gate]]
name = "enable"
kind = "inv"
inputs = ["EN"]
output = "ENB"
fingers = 3

[[gate]]
name = "all"
kind = "nand3"
inputs = ["A", "B", "C"]
output = "N3"
wn = 1.3
wp = 2.0
fingers = 2

[[gate]]
name = "any"
kind = "nor2"
inputs = ["N3", "A"]
output = "R"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.35

[[gate]]
name = "both"
kind = "nand2"
inputs = ["R", "B"]
output = "Y"
l = 0.18

[[gate]]
name = "pass"
kind = "tg"
inputs = ["R"]
control = ["EN", "ENB"]
output = "Z"
nmos = "nfet_01v8_lvt"

[[gate]]
name = "keep"
kind = "tg"
inputs = ["Y"]
control = ["ENB", "EN"]
output = "Z"

[[gate]]
name = "on"
kind = "tg"
inputs = ["Z"]
control = ["VDD", "VSS"]
output = "Z2"

[[gate]]
name = "drive"
kind = "inv"
inputs = ["Z2"]
output = "W"
wn = 3.0
wp = 5.0
"""


@pytest.fixture(scope="module", params=CELLS)
def written(request, tmp_path_factory):
    cell = LogicCell(ROOT / "schematics" / f"{request.param}.toml")
    return cell, cell.write(tmp_path_factory.mktemp(request.param))


def gate_count(path):
    layout = read_gds(path)
    return (region(layout, "poly") & region(layout, "diff")).merged().count()


def variant(tmp_path, text, name="variant"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return LogicCell(path)


def edited(cell, key, value, gate=None):
    """The text of a cell's table with one value of one gate, or of the defaults, changed."""
    table = tomllib.loads((ROOT / "schematics" / f"{cell}.toml").read_text())
    entry = table["defaults"] if gate is None else next(g for g in table["gate"] if g["name"] == gate)
    entry[key] = value
    return toml_text(table)


def toml_text(table):
    def value(item):
        return repr(item).replace("'", '"') if not isinstance(item, bool) else str(item).lower()

    lines = ["[ports]"] + [f"{key} = {value(item)}" for key, item in table["ports"].items()]
    lines += ["[defaults]"] + [f"{key} = {value(item)}" for key, item in table["defaults"].items()]
    for entry in table["gate"]:
        lines += ["[[gate]]"] + [f"{key} = {value(item)}" for key, item in entry.items()]
    return "\n".join(lines) + "\n"


def test_one_cell_and_its_views(written):
    check_cell_views(*written)


def test_every_port_labelled_on_its_metal(written):
    check_port_labels(*written)


def test_ports_in_the_table_order_and_the_schematic_order(written):
    cell, _ = written
    table = tomllib.loads(cell.sizes.read_text())
    assert cell.ports == tuple(table["ports"]["inputs"] + table["ports"]["outputs"] + ["VDD", "VSS"])
    text = (ROOT / "build" / "schematics" / f"{cell.name}.spice").read_text()
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert tuple(subckt.split()[2:]) == cell.ports


def test_a_gate_for_every_transistor_of_the_table(written):
    cell, paths = written
    table = tomllib.loads(cell.sizes.read_text())
    devices = gates.cell_devices(table)
    assert gate_count(paths["gds"]) == len(devices)
    text = (ROOT / "build" / "schematics" / f"{cell.name}.spice").read_text()
    assert sum(line.startswith("XM") for line in text.splitlines()) == len(devices)


def test_guard_rings_closed(written):
    cell, paths = written
    assert check(paths["gds"]) == []
    assert [group["tap"] for group in cell.drawing().groups()] == ["p", "n"]


def test_a_gate_of_one_more_finger_still_draws(tmp_path):
    table = tomllib.loads((ROOT / "schematics" / "clock_gen.toml").read_text())
    first = next(gate for gate in table["gate"] if gate["kind"] != "tg")
    text = edited("clock_gen", "fingers", first.get("fingers", 1) + 1, gate=first["name"])
    cell = LogicCell(variant(tmp_path, text).sizes, rows=2)
    paths = cell.write(tmp_path)
    added = 2 * gates.INPUTS[first["kind"]]
    assert gate_count(paths["gds"]) == len(gates.cell_devices(table)) + added
    assert check(paths["gds"]) == []


def test_flavours_widths_lengths_and_fingers_of_every_kind(tmp_path):
    cell = variant(tmp_path, MIXED, "mixed")
    paths = cell.write(tmp_path)
    layout = read_gds(paths["gds"])
    assert gate_count(paths["gds"]) == len(cell.devices) == 34
    assert not region(layout, "lvtn").is_empty()
    assert check(paths["gds"]) == []
    check_port_labels(cell, paths)


@pytest.mark.parametrize("rows", [1, 2, 3])
def test_any_count_of_rows_holds_every_transistor(tmp_path, rows):
    cell = LogicCell(ROOT / "schematics" / "tap_select.toml", rows=rows)
    paths = cell.write(tmp_path)
    assert gate_count(paths["gds"]) == len(cell.devices)


@pytest.mark.parametrize("key, good, bad", [("wn", 0.42, 0.415), ("l", 0.15, 0.145)])
def test_sizes_just_past_the_kit_range(tmp_path, key, good, bad):
    assert variant(tmp_path, edited("tap_select", key, good), "good").units
    with pytest.raises(ValueError, match=f"{key[0]} = {bad} um is outside the kit range"):
        variant(tmp_path, edited("tap_select", key, bad), "bad").units


def test_a_low_threshold_pmos_just_under_its_length(tmp_path):
    table = tomllib.loads(edited("tap_select", "pmos", "pfet_01v8_lvt", gate="pass_0"))
    next(g for g in table["gate"] if g["name"] == "pass_0")["l"] = 0.34
    with pytest.raises(ValueError, match="l = 0.34 um is outside the kit range 0.35"):
        variant(tmp_path, toml_text(table)).drawing()


def test_a_model_of_the_wrong_polarity(tmp_path):
    with pytest.raises(ValueError, match="pfet_01v8 is not an NMOS"):
        variant(tmp_path, edited("tap_select", "nmos", "pfet_01v8")).drawing()


def test_fingers_just_past_the_library_range(tmp_path):
    with pytest.raises(ValueError, match="fingers = 65 is outside the library range 1 to 64"):
        variant(tmp_path, edited("tap_select", "fingers", 65, gate="pass_0")).units


@pytest.mark.parametrize("rows", [0, 7])
def test_rows_just_past_their_range(rows):
    with pytest.raises(ValueError, match=f"rows = {rows} is outside the library range 1 to 6"):
        LogicCell(ROOT / "schematics" / "tap_select.toml", rows=rows).drawing()


@pytest.mark.parametrize("text, message", [
    ("[ports\ninputs = []", "gate table .*variant.toml: "),
    ("[defaults]\nl = 0.15\n", r"\[ports\] must list inputs and outputs"),
    ('[ports]\ninputs = ["A"]\noutputs = ["Y"]\n[defaults]\nl = 0.15\n', r"\[defaults\] must give nmos"),
    ('[ports]\ninputs = ["A"]\noutputs = ["Y"]\n[defaults]\nnmos = "nfet_01v8"\npmos = "pfet_01v8"\n'
     'l = 0.15\nwn = 0.42\nwp = 0.84\n', r"no \[\[gate\]\] entries"),
    ('[ports]\ninputs = ["A"]\noutputs = ["Y"]\n[defaults]\nnmos = "nfet_01v8"\npmos = "pfet_01v8"\n'
     'l = 0.15\nwn = 0.42\nwp = 0.84\n[[gate]]\nname = "g"\nkind = "inv"\ninputs = "A"\noutput = "Y"\n',
     "gate g inputs must be a list of nets"),
    ('[ports]\ninputs = ["A"]\noutputs = ["Y"]\n[defaults]\nnmos = "nfet_01v8"\npmos = "pfet_01v8"\n'
     'l = 0.15\nwn = 0.42\nwp = 0.84\n[[gate]]\nname = "g"\nkind = "inv"\ninputs = ["B"]\noutput = "Y"\n',
     "gate g reads B, which no port or gate drives"),
    ('[ports]\ninputs = ["A"]\noutputs = ["Y"]\n[defaults]\nnmos = "nfet_01v8"\npmos = "pfet_01v8"\n'
     'l = 0.15\nwn = 0.42\nwp = 0.84\n[[gate]]\nname = "g"\nkind = "inv"\ninputs = ["A"]\n',
     "gate g lacks output"),
    ('[ports]\ninputs = ["A"]\noutputs = ["Y"]\n[defaults]\nnmos = "nfet_01v8_hvt"\npmos = "pfet_01v8"\n'
     'l = 0.15\nwn = 0.42\nwp = 0.84\n[[gate]]\nname = "g"\nkind = "inv"\ninputs = ["A"]\noutput = "Y"\n',
     "kind must be one of .* not 'nfet_01v8_hvt'"),
])
def test_a_garbled_table_fails_clearly(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        variant(tmp_path, text).drawing()


def test_a_missing_table(tmp_path):
    with pytest.raises(ValueError, match="gate table .*absent.toml: No such file"):
        LogicCell(tmp_path / "absent.toml").drawing()


def test_trunks_keep_their_pitch_and_order():
    places = spread({"A": 0, "B": 100, "C": 50, "D": 5000}, 400)
    assert [net for net in sorted(places, key=places.get)] == ["A", "C", "B", "D"]
    assert places["C"] - places["A"] == places["B"] - places["C"] == 400
    assert places["D"] == 5000
    assert places["A"] < 0 < places["B"]


def test_tracks_on_one_level_keep_met1_spacing():
    levels = left_edge({"A": (0, 1000), "B": (1140, 2000), "C": (1130, 1500), "D": (500, 1200)}, 1)
    assert levels == {"A": 1, "B": 1, "C": 3, "D": 2}


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_area_that_is_not_too_long(order):
    outlines = dict(list({1: (nm(40), nm(10)), 2: (nm(20), nm(21)), 3: (nm(15), nm(30))}.items())[::order])
    assert chosen(outlines) == 2
    outlines = dict(list({1: (nm(60), nm(10)), 2: (nm(50), nm(20))}.items())[::order])
    assert chosen(outlines) == 2



def deepest(cell, rows, monkeypatch):
    """The least latch-up reach at which the cell draws with the given count of row pairs."""
    reach = 0
    while True:
        monkeypatch.setattr(logic, "LATCHUP_REACH", reach)
        try:
            cell.draw(rows)
            return reach
        except OutOfReach as error:
            reach = nm(float(re.search(r"lies ([0-9.]+) um", str(error)).group(1)))


def test_a_group_just_deeper_than_its_ring_reaches(tmp_path, monkeypatch):
    cell = variant(tmp_path, MIXED)
    reach = deepest(cell, 3, monkeypatch)
    monkeypatch.setattr(logic, "LATCHUP_REACH", reach - 5)
    with pytest.raises(OutOfReach, match="with 3 row pairs, diffusion lies .* beyond"):
        cell.draw(3)


def test_no_count_of_rows_within_reach(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "LATCHUP_REACH", 0)
    with pytest.raises(OutOfReach, match="with 1 row pair, diffusion lies"):
        variant(tmp_path, MIXED).drawing()
