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
                            "centroid_units": (1, 32), "centroid_rows": (1, 8)}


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
