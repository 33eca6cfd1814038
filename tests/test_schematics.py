import subprocess
import sys
import tomllib

from spice import ROOT

SCHEMATICS = ROOT / "schematics"


def test_schematics_are_current(tmp_path):
    subprocess.run([sys.executable, SCHEMATICS / "generate.py", tmp_path], check=True)
    for cell in ("cmp_block_p", "cmp_block_n", "ladder", "track_hold", "clock_gen", "tap_select"):
        for view in ("sch", "sym"):
            name = f"{cell}.{view}"
            assert (tmp_path / name).read_text() == (SCHEMATICS / name).read_text(), name


def test_netlists_hold_every_unit():
    sizes = tomllib.loads((SCHEMATICS / "cmp_block.toml").read_text())
    for cell, first_tap in (("cmp_block_p", 16), ("cmp_block_n", 17)):
        text = (ROOT / "build" / "schematics" / f"{cell}.spice").read_text()
        devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
        names = [device[0] for device in devices]
        branches = [branch for branch in sizes["branch"] if branch["tap"] >= first_tap]
        fingers = sizes["mirror"].get("fingers", 1)
        for k, branch in enumerate(branches, start=1):
            mirror = [device for device in devices if device[0].startswith(f"XMP{k}_")]
            reference = [device for device in devices if device[0].startswith(f"XMN{k}_")]
            assert len(mirror) == branch["mirror_units"] * fingers
            assert len(reference) == branch["reference_units"]
            width = branch.get("reference_w", sizes["reference"]["w"])
            assert all(f"W={width}" in device for device in reference)
        assert sum(name.startswith("XMINA") for name in names) == sizes["input"]["units"]
        assert sum(name.startswith("XMMIR") for name in names) == sizes["diode"]["units"] * fingers
        assert sum(name.startswith("XMSWAN") for name in names) == sizes["switch_n"].get("fingers", 1)
        assert not any(field.lower().startswith("m=") for device in devices for field in device)


def test_ladder_decoupling_on_every_tap():
    sizes = tomllib.loads((SCHEMATICS / "ladder.toml").read_text())
    decoupling = sizes["decoupling"]
    text = (ROOT / "build" / "schematics" / "ladder.spice").read_text()
    capacitors = [line.split() for line in text.splitlines() if "sky130_fd_pr__cap_mim_m3_1" in line.split()]
    side = f"{decoupling['side']:g}"

    assert sorted({line[1] for line in capacitors}) == sorted(f"TAP{tap}" for tap in sizes["taps"])
    for tap in sizes["taps"]:
        group = [line for line in capacitors if line[1] == f"TAP{tap}"]
        assert len(group) == decoupling["units"], tap
        for line in group:
            assert line[2] == "VSS" and line[3] == "sky130_fd_pr__cap_mim_m3_1", line
            assert f"W={side}" in line and f"L={side}" in line and "MF=1" in line, line
            assert not any(field.lower().startswith("m=") and field != "m=1" for field in line), line
