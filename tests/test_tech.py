from pathlib import Path

import pytest

from riolay import tech

CASES = Path(__file__).parent / "cases" / "tech"


def test_shipped_table_loads():
    table = tech.load()

    assert set(tech.SECTIONS) <= set(table)
    assert tech.STEP == 5
    assert tech.DEVICES["nfet_01v8"].w == (0.42, 1000.0)
    assert tech.DEVICES["nfet_01v8"].l == (0.15, 20.0)
    assert tech.DEVICES["pfet_01v8_lvt"].l == (0.35, 20.0)
    assert tech.LIBRARY == {"fingers": (1, 64), "ring_width": (0.34, 2.0), "ring_inner": (0.5, 2000.0),
                            "contact_pitch": (0.36, 2.0), "mirror_units": (1, 16),
                            "mirror_outputs": (1, 8), "centroid_devices": (2, 4),
                            "centroid_units": (1, 32), "centroid_rows": (1, 8), "ladder_units": (2, 64)}
    assert tech.RESISTORS["res_xhigh_po"].widths == (0.35, 0.69, 1.41, 2.85, 5.73)
    assert tech.RESISTORS["res_xhigh_po"].l == (0.51, 100.0)
    assert tech.CAPACITORS["cap_mim_m3_1"].model == "sky130_fd_pr__cap_mim_m3_1"
    assert tech.CAPACITORS["cap_mim_m3_1"].w == (2.0, 30.0)
    assert tech.CAPACITORS["cap_mim_m3_1"].l == (2.0, 30.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="technology table"):
        tech.load(tmp_path / "absent.toml")


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="garbled.toml"):
        tech.load(CASES / "garbled.toml")


def test_missing_section_is_named():
    with pytest.raises(ValueError, match="missing section devices"):
        tech.load(CASES / "no_devices.toml")


def test_reversed_width_range_fails(tmp_path):
    text = tech.TABLE.read_text()
    assert "w = [0.42, 1000.0]" in text
    reversed_table = tmp_path / "reversed.toml"
    reversed_table.write_text(text.replace("w = [0.42, 1000.0]", "w = [1000.0, 0.42]", 1))

    with pytest.raises(ValueError, match="device nfet_01v8 w must be"):
        tech.load(reversed_table)


@pytest.mark.parametrize("old, new, message", [
    ("widths = [0.35, 0.69, 1.41, 2.85, 5.73]", "widths = []", "resistor res_xhigh_po widths must be"),
    ("l = [0.51, 100.0]", "l = [100.0, 0.51]", "resistor res_xhigh_po l must be"),
    ('model = "sky130_fd_pr__res_xhigh_po"\n', "", "resistor res_xhigh_po lacks model"),
    ("w = [2.0, 30.0]", "w = [30.0, 2.0]", "capacitor cap_mim_m3_1 w must be"),
    ("l = [2.0, 30.0]", "l = [2.0]", "capacitor cap_mim_m3_1 l must be"),
    ("l = [2.0, 30.0]", 'l = [2.0, "30"]', "capacitor cap_mim_m3_1 l must be"),
    ('model = "sky130_fd_pr__cap_mim_m3_1"\n', "", "capacitor cap_mim_m3_1 lacks model"),
    ("[capacitors.cap_mim_m3_1]", "[capacitor.cap_mim_m3_1]", "missing section capacitors"),
])
def test_garbled_resistor_or_capacitor_entry_fails(tmp_path, old, new, message):
    text = tech.TABLE.read_text()
    assert old in text
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace(old, new, 1))

    with pytest.raises(ValueError, match=message):
        tech.load(broken)
