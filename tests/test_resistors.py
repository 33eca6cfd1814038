import re

import pytest
from spice import ROOT
from toml_cases import Cases

from riolay.checks.resistors import ResistorsError, check, main

CASES = ROOT / "tests" / "cases" / "resistors"
NETLISTS = {"schematic": "ladder_schematic.spice", "extracted": "ladder_extracted.spice"}
KINDS = ("findings", "error", "fault")


load = Cases(CASES).load
case_names = Cases(CASES).names


def write_case(case, folder):
    """The two netlists of a case in folder, as paths by their role."""
    texts = {role: (CASES / name).read_text() for role, name in NETLISTS.items()}
    for whole in case.get("whole", []):
        texts[whole["netlist"]] = whole["text"]
    for edit in case.get("edit", []):
        text = texts[edit["netlist"]]
        assert text.count(edit["old"]) == 1, edit["old"]
        texts[edit["netlist"]] = text.replace(edit["old"], edit["new"])
    if "cut" in case:
        cut = case["cut"]
        text = texts[cut["netlist"]]
        assert text.count(cut["after"]) == 1, cut["after"]
        texts[cut["netlist"]] = text[:text.index(cut["after"]) + len(cut["after"])]

    paths = {role: folder / name for role, name in NETLISTS.items()}
    for role, path in paths.items():
        if case.get("missing") != role:
            path.write_text(texts[role])
    return paths


def run_case(name, folder):
    case = load(name)
    paths = write_case(case, folder)
    return case, paths, lambda: check(paths["schematic"], paths["extracted"], case.get("cell"))


def test_every_case_expects_one_outcome():
    for path in sorted(CASES.glob("*.toml")):
        case = load(path.stem)
        assert sum(kind in case for kind in KINDS) == 1, path.name
        assert ("miss" in case) == ("fault" in case), path.name


@pytest.mark.parametrize("name", case_names("findings"))
def test_case_gives_its_findings(name, tmp_path):
    case, _, run = run_case(name, tmp_path)
    found = run()

    assert all(finding.startswith("ladder: ") for finding in found), found
    assert sorted(finding.removeprefix("ladder: ") for finding in found) == sorted(case["findings"])


@pytest.mark.parametrize("name", case_names("fault"))
def test_fault_is_found(name, tmp_path):
    _, _, run = run_case(name, tmp_path)

    assert run()


@pytest.mark.parametrize("name", case_names("error"))
def test_unreadable_input_fails(name, tmp_path):
    case, paths, run = run_case(name, tmp_path)
    message = case["error"].format(**paths)

    with pytest.raises(ResistorsError, match=f"^{re.escape(message)}$"):
        run()


def test_binary_netlist_fails(tmp_path):
    extracted = tmp_path / "ladder_extracted.spice"
    extracted.write_bytes(b"\xff\xfe.subckt ladder\n")

    with pytest.raises(ResistorsError, match="is not a text file"):
        check(CASES / NETLISTS["schematic"], extracted)


def test_clean_pair_holds_the_ladder():
    """The clean pair holds the ladder's 32 units and two dummies, 2 um long."""
    for name in NETLISTS.values():
        text = (CASES / name).read_text().lower()
        assert text.count(" sky130_fd_pr__res_xhigh_po_5p73 l=2") == 34, name


@pytest.mark.parametrize("name, status", [("clean", 0), ("extracted_one_step_longer", 1),
                                          ("extracted_missing", 2), ("extracted_truncated", 2)])
def test_exit_status(name, status, tmp_path, capsys):
    _, paths, _ = run_case(name, tmp_path)

    assert main([str(paths["schematic"]), str(paths["extracted"])]) == status
    output = capsys.readouterr()
    lines = (output.err if status == 2 else output.out).splitlines()
    assert lines and all(line.startswith("resistors: ") for line in lines)
    if status == 0:
        assert lines == ["resistors: ladder: 34 poly resistors clean"]


def test_cell_is_required_when_the_schematic_holds_several(tmp_path, capsys):
    _, paths, _ = run_case("schematic_two_subcircuits", tmp_path)
    arguments = [str(paths["schematic"]), str(paths["extracted"])]

    assert main(arguments) == 2
    assert main(arguments + ["--cell", "ladder"]) == 0
