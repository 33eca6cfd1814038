import sys
import tomllib
from fractions import Fraction

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "schematics"))
import trim

TABLE = tomllib.loads((ROOT / "schematics" / "cmp_block.toml").read_text())["trim"]
ROWS = TABLE["rows"]


def parse(rows, unit_length=1.0):
    return trim.parse_rows(rows, TABLE["bits"], TABLE["unit_bit"], unit_length)


def weights(rows):
    """Units that each bit conducts, a stack of N fingers each M units long conducting 1/(N M)."""
    found = {}
    for row in rows:
        contacted = [index for index, strip in enumerate(row.strips) if strip is not None]
        for left, right in zip(contacted, contacted[1:]):
            if row.gates[left] == "OFF":
                continue
            (bit,) = {row.strips[left], row.strips[right]} - {"OUT"}
            found[bit] = found.get(bit, 0) + Fraction(1, right - left) / Fraction(row.length)
    return found


def replaced(index, text):
    return [text if number == index else row for number, row in enumerate(ROWS)]


def test_table_rows_as_drawn():
    rows = parse(ROWS, TABLE["unit_length"])
    assert [row.strips for row in rows] == [
        ("S0", None, None, None, "OUT", None, "S1"),
        ("S2", None, None, None, "OUT", None, "S3"),
        ("S4", "OUT", "S5", "OUT", "S6", "OUT", "S6", "OUT"),
    ]
    assert [row.gates for row in rows] == [("TRIM",) * 6, ("TRIM",) * 6, ("TRIM",) * 7]
    assert [row.length for row in rows] == [4, 1, TABLE["unit_length"]]


def test_table_weights_binary_about_the_unit_bit():
    assert TABLE["unit_bit"] == 4
    assert weights(parse(ROWS)) == {f"S{j}": Fraction(2) ** (j - 4) for j in range(TABLE["bits"])}


# each bit a unit short or a unit over in turn, in a row that is otherwise well formed
@pytest.mark.parametrize("row, bit, units", [
    ("S4 1 OUT 1 S5 1 OUT 1 S6 1 OUT 1 S6 1 OUT 1 S5", 5, 3),
    ("S4 1 OUT 1 S5 1 OUT 1 S6 1 OUT 1 S6", 6, 3),
    ("S4 1 OUT 1 S5 1 OUT 1 S6 1 OUT 1 S6 1 OUT 1 S4", 4, 2),
], ids=["bit5_over", "bit6_short", "bit4_over"])
def test_wrong_weight_names_the_bit(row, bit, units):
    with pytest.raises(ValueError, match=rf"trim bit {bit} conducts {units} units, not {2 ** (bit - 4)}"):
        parse(replaced(2, row))


@pytest.mark.parametrize("index, row, reason", [
    (0, "S0 4x4 OUT 2x4", "must alternate nets and links"),
    (0, "S0 4x4 OUT 2x4 S1 1", "must alternate nets and links"),
    (1, "S2 4x1 OUT 2x1 OUT", "stack from OUT to OUT"),
    (0, "S0 4x4 OUT 2x4 S1 4x4 S2", "stack from S1 to S2"),
    (0, "S0 x4 OUT 2x4 S1", "link 'x4'"),
    (1, "S2 4x1 OUT 0x1 S3", "link '0x1'"),
    (2, "S4 a OUT 1 S5 1 OUT 1 S6 1 OUT 1 S6 1 OUT", "link 'a'"),
    (1, "S2 4x1 OUT 2x1x1 S3", "link '2x1x1'"),
    (0, "S0 4x4 OUT 4x2 S1", "fingers of 2 lengths"),
    (2, "S4 1 OUT 1 S5 1 OUT 1 S6 1 OUT 1 S6 1 VDD", "names 'VDD'"),
    (0, "S0 4x4 OUT 2x4 S7", "names 'S7'"),
], ids=["missing_bit", "trailing_link", "out_to_out", "bit_to_bit", "no_count", "zero_count",
        "letter", "two_crosses", "mixed_lengths", "unknown_net", "bit_out_of_range"])
def test_bad_row_names_the_row(index, row, reason):
    with pytest.raises(ValueError) as error:
        parse(replaced(index, row))
    assert repr(row) in str(error.value)
    assert reason in str(error.value)


# a lone finger 2 units long and a stack of unit fingers keep their lengths beside a row of unit fingers
@pytest.mark.parametrize("row, length", [("S0 2 OUT", 2), ("S0 2x1 OUT", 1)], ids=["long_finger", "stack"])
def test_unit_length_only_on_rows_of_single_unit_fingers(row, length):
    rows = trim.parse_rows([row, "S1 1 OUT"], 2, 1, 1.045)
    assert [parsed.length for parsed in rows] == [length, 1.045]


# 3.4 and 2.7 um units on rows 1.045 units long come to 3.553 and 2.8215 um, off the 5 nm grid either way
@pytest.mark.parametrize("trim_l, length, expected", [(3.4, 1.045, 3.555), (2.7, 1.045, 2.82), (3.0, 4, 12.0)],
                         ids=["up", "down", "on_grid"])
def test_finger_length_on_the_grid(trim_l, length, expected):
    row = trim.TrimRow(("S4", "OUT"), ("TRIM",), length)
    assert trim.finger_length(trim_l, row) == expected


def test_finger_past_the_models_length_refused():
    row = parse(ROWS)[0]

    assert trim.finger_length(5.0, row) == 20.0
    with pytest.raises(ValueError, match="over the models' 20.0 um"):
        trim.finger_length(5.005, row)


@pytest.mark.parametrize("tap, first, port", [(17, 16, "REF2"), (17, 17, "REF1"), (16, 17, "REF1"), (23, 17, "REF7")])
def test_tap_port(tap, first, port):
    assert trim.tap_port(tap, first) == port
