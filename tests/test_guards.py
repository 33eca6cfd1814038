import json
import re
import subprocess
import sys

import klayout.db as kdb
import pytest
from spice import ROOT
from toml_cases import Cases

from riolay.checks.guards import GuardsError, check
from riolay.primitives import CommonCentroid, Mirror, MosPair
from riolay.primitives.row import STRIP
from riolay.tech import DBU_UM, LAYERS, nm

CASES = ROOT / "tests" / "cases" / "guards"
BASES = {cell.name: cell for cell in (MosPair("nfet_01v8", w=2.0, l=1.0, fingers=4),
                                      Mirror("pfet_01v8_lvt", w=2.0, l=2.0, ratios=(1, 2)),
                                      CommonCentroid("nfet_01v8", w=1.0, l=1.0, units=(4, 4),
                                                     pattern="ABBA/BAAB"))}
FINDING = re.compile(r"^(\S+): group (\S+): (.+), at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um$")


load = Cases(CASES).load
case_names = Cases(CASES).names


def apply(layout, cell, edit):
    """Erase, add or move the shapes of one layer within a box; a move clips them to the box."""
    (action,) = {"erase", "add", "move"} & set(edit)
    shapes = cell.shapes(layout.layer(*LAYERS[edit[action]]))
    box = kdb.Region(kdb.Box(*(nm(value) for value in edit["box"])))
    if action == "add":
        shapes.insert(box)
        return
    region = kdb.Region(shapes)
    moved = (region & box).moved(*(nm(value) for value in edit["by"])) if action == "move" else kdb.Region()
    shapes.clear()
    shapes.insert(region - box)
    shapes.insert(moved)


def base_layout(base):
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    return layout, base.layout(layout)


def write_case(case, folder):
    """The GDS and record of a case in folder, named as the library names them; returns the GDS."""
    base = BASES[case["base"]]
    gds = folder / f"{base.name}.gds"
    record = folder / f"{base.name}.groups.json"
    if case.get("missing") != "gds":
        if "gds_text" in case:
            gds.write_text(case["gds_text"])
        else:
            layout, cell = base_layout(base)
            for edit in case.get("edit", []):
                apply(layout, cell, edit)
            layout.write(str(gds))
            if "gds_truncate" in case:
                gds.write_bytes(gds.read_bytes()[:case["gds_truncate"]])
    if case.get("missing") != "record":
        record.write_text(case.get("record_text") or (CASES / f"{base.name}.groups.json").read_text())
    return gds


def parse(findings):
    matches = [FINDING.match(finding) for finding in findings]
    assert all(matches), findings
    return [(m.group(1), m.group(2), m.group(3), float(m.group(4)), float(m.group(5))) for m in matches]


def test_every_case_expects_findings_or_an_error():
    for path in sorted(CASES.glob("*.toml")):
        case = load(path.stem)
        assert ("findings" in case) != ("error" in case), path.name
        assert case["base"] in BASES, path.name


@pytest.mark.parametrize("name", case_names("findings"))
def test_case_gives_its_findings(name, tmp_path):
    case = load(name)
    found = parse(check(write_case(case, tmp_path)))

    assert all(cell == case["base"] and group in ("pair", "mirror", "array") for cell, group, *_ in found)
    assert sorted(kind for _, _, kind, _, _ in found) == sorted(case["findings"])
    if "places" in case:
        places = sorted((x, y) for *_, x, y in found)
        assert len(places) == len(case["places"])
        for (x, y), (hand_x, hand_y) in zip(places, sorted(map(tuple, case["places"]))):
            assert (x, y) == (pytest.approx(hand_x, abs=0.01), pytest.approx(hand_y, abs=0.01))


@pytest.mark.parametrize("name", case_names("error"))
def test_unreadable_input_fails(name, tmp_path):
    case = load(name)
    gds = write_case(case, tmp_path)

    with pytest.raises(GuardsError, match=re.escape(case["error"])):
        check(gds)


def test_gap_reported_at_the_erased_box(tmp_path):
    case = load("ring_gap_past_pitch")
    x0, y0, x1, y1 = case["edit"][0]["box"]
    (_, _, _, x, y), = parse(check(write_case(case, tmp_path)))

    assert x == pytest.approx((x0 + x1) / 2, abs=0.01)
    assert y == pytest.approx((y0 + y1) / 2, abs=0.01)


@pytest.mark.parametrize("name", sorted(BASES))
def test_record_describes_its_primitive(name):
    base = BASES[name]
    layout, cell = base_layout(base)
    record = json.loads((CASES / f"{name}.groups.json").read_text())
    (group,) = record["groups"]

    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()

    def um(box):
        return [round(value * DBU_UM, 3) for value in (box.left, box.bottom, box.right, box.top)]

    diffusions = [um(polygon.bbox()) for polygon in region("diff").each()]
    gates = (region("poly") & region("diff")).each()
    pitch = base.l + STRIP * DBU_UM
    rows = [row["active"] for row in group["rows"]]
    assert record["cell"] == name
    assert group["tap"] == ("n" if base.spec.polarity == "p" else "p")
    assert group["contact_pitch"] == 0.36
    assert group["box"] == um(region("diff").bbox())
    assert all(row["l"] == base.l for row in group["rows"])

    # each row's diffusion runs on one finger pitch past its active box at each end
    for x0, y0, x1, y1 in rows:
        assert [round(x0 - pitch, 3), y0, round(x1 + pitch, 3), y1] in diffusions
    if isinstance(base, CommonCentroid):
        span = [min(row[0] for row in rows), min(row[1] for row in rows),
                max(row[2] for row in rows), max(row[3] for row in rows)]
        assert group["arrays"] == [{"name": "array", "active": span, "l": base.l}]
        assert len(diffusions) == len(rows) + 2
    else:
        assert group["arrays"] == []
        assert len(diffusions) == len(rows) == 1
    assert {round(gate.bbox().width() * DBU_UM, 3) for gate in gates} == {base.l}
    assert json.loads(base.record()) == record


def test_placed_cell_is_read_flat(tmp_path):
    pair = BASES["pair_nfet_01v8_w2_l1_f4_abba"]
    layout, child = base_layout(pair)
    apply(layout, child, {"erase": "poly", "box": [0.6, 0.5, 2.145, 4.4]})
    top = layout.create_cell("placed_pair")
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(nm(10.0), nm(20.0))))
    layout.write(str(tmp_path / "placed_pair.gds"))
    record = json.loads((CASES / f"{pair.name}.groups.json").read_text())
    record["cell"] = "placed_pair"
    for group in record["groups"]:
        group["box"] = [value + shift for value, shift in zip(group["box"], (10.0, 20.0) * 2)]
        for row in group["rows"]:
            row["active"] = [value + shift for value, shift in zip(row["active"], (10.0, 20.0) * 2)]
    (tmp_path / "placed_pair.groups.json").write_text(json.dumps(record))

    assert check(tmp_path / "placed_pair.gds") == [
        "placed_pair: group pair: row pair has no dummy at its left end, at (12.145, 23.225) um"]


def test_record_path_may_be_given(tmp_path):
    gds = write_case(load("pair_clean"), tmp_path)
    elsewhere = tmp_path / "records" / "pair.json"
    elsewhere.parent.mkdir()
    gds.with_suffix(".groups.json").rename(elsewhere)

    assert check(gds, elsewhere) == []
    with pytest.raises(GuardsError, match="is missing"):
        check(gds)


def guards(*paths):
    return subprocess.run([sys.executable, "-m", "riolay.checks.guards", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def case_folder(tmp_path, name):
    folder = tmp_path / name
    folder.mkdir()
    return write_case(load(name), folder)


def test_cli_clean_cells(tmp_path):
    result = guards(case_folder(tmp_path, "pair_clean"), case_folder(tmp_path, "mirror_clean"),
                    case_folder(tmp_path, "array_clean"), case_folder(tmp_path, "record_no_groups"))

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["guards: pair_nfet_01v8_w2_l1_f4_abba: 1 group clean",
                                          "guards: mirror_pfet_01v8_lvt_w2_l2_r1x2_bab: 1 group clean",
                                          "guards: centroid_nfet_01v8_w1_l1_u4x4_abba_baab: 1 group clean",
                                          "guards: pair_nfet_01v8_w2_l1_f4_abba: 0 groups clean"]


def test_cli_finding(tmp_path):
    result = guards(case_folder(tmp_path, "pair_clean"), case_folder(tmp_path, "dummy_right_removed"))

    assert result.returncode == 1
    assert result.stdout.splitlines()[1] == ("guards: pair_nfet_01v8_w2_l1_f4_abba: group pair: "
                                             "row pair has no dummy at its right end, at (12.665, 3.225) um")


def test_cli_unreadable_input_outranks_findings(tmp_path):
    result = guards(case_folder(tmp_path, "dummy_right_removed"), case_folder(tmp_path, "gds_unreadable"),
                    case_folder(tmp_path, "pair_clean"))

    assert result.returncode == 2
    assert "is not a GDS file" in result.stderr
    assert len(result.stdout.splitlines()) == 2


def test_cli_needs_a_gds():
    result = guards()

    assert result.returncode == 2
    assert "usage" in result.stderr
