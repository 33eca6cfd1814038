import subprocess
import sys

import pytest

from spice import ROOT, run_bench

BENCHES = ROOT / "benches"
TABLE = ROOT / "tests" / "cases" / "trim" / "sweep_tt.txt"
DECK = BENCHES / "cmp_trip.sp"
BLOCKS = [ROOT / "build" / "schematics" / f"cmp_block_{block}.spice" for block in ("p", "n")]
VDD = 1.8
LSB = VDD / 16
SWEPT = ("p1", "p8", "n1", "n7")
COLUMNS = ["v-sweep"] + [f"v({branch})" for branch in SWEPT]
TAPS = {"p1": VDD * 16 / 32, "p8": VDD * 23 / 32, "n1": VDD * 17 / 32, "n7": VDD * 23 / 32}

sys.path.insert(0, str(BENCHES))
import codes

# Each branch trips 0.025 LSB later a code, from its offset at the middle code. A ramp of 10 V/V stays straight
# across the 5 mV step, so interpolation reads every trip point exactly.
OFFSETS = {"p1": 0.0, "p8": 0.3, "n1": -0.15, "n7": 0.05}
GAIN = 10


def error(branch, code):
    return (code - 64) / 40 + OFFSETS[branch]


def write_code(folder, code, columns=COLUMNS, trips=None):
    trips = trips or {branch: TAPS[branch] + error(branch, code) * LSB / 2 for branch in SWEPT}
    lines = [" ".join(columns)]
    for step in range(181):
        sweep = 0.7 + step * 5e-3
        values = {"v-sweep": sweep}
        for branch, trip in trips.items():
            values[f"v({branch})"] = min(VDD, max(0.0, VDD / 2 + GAIN * (sweep - trip)))
        lines.append(" ".join(f"{values[column]:.7e}" for column in columns))
    (folder / f"code{code}.txt").write_text("\n".join(lines) + "\n")


def write_sweep(folder):
    for code in range(128):
        write_code(folder, code)


def table(folder):
    return subprocess.run([sys.executable, str(BENCHES / "trim_sweep.py"), "--table", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def parse(text):
    """The error of each swept branch at each code, from a table's lines after its first."""
    lines = text.splitlines()
    assert lines[1].split() == ["code", *SWEPT]
    rows = {}
    for line in lines[2:]:
        code, *errors = line.split()
        rows[int(code)] = dict(zip(SWEPT, map(float, errors)))
    assert list(rows) == list(range(128))
    return rows


def test_table_against_hand_values(tmp_path):
    write_sweep(tmp_path)
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    first = result.stdout.splitlines()[0]
    assert "written by python3 benches/trim_sweep.py --table" in first and "trim_sweep run" in first
    rows = parse(result.stdout)
    assert rows[0] == pytest.approx({"p1": -1.6, "p8": -1.3, "n1": -1.75, "n7": -1.55}, abs=1e-4)
    assert rows[64] == pytest.approx({"p1": 0.0, "p8": 0.3, "n1": -0.15, "n7": 0.05}, abs=1e-4)
    assert rows[127] == pytest.approx({"p1": 1.575, "p8": 1.875, "n1": 1.425, "n7": 1.625}, abs=1e-4)
    for code, errors in rows.items():
        assert errors == pytest.approx({branch: error(branch, code) for branch in SWEPT}, abs=1e-4), code


def test_missing_code_file_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "code77.txt").unlink()
    result = table(tmp_path)
    assert result.returncode == 1
    assert "code77.txt" in result.stderr and result.stdout == ""


def test_missing_column_fails(tmp_path):
    write_sweep(tmp_path)
    write_code(tmp_path, 5, [column for column in COLUMNS if column != "v(n1)"])
    result = table(tmp_path)
    assert result.returncode == 1
    assert "code5.txt" in result.stderr and "v(n1)" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("field", ["7.2x000000e-01", "nan"], ids=["letter", "nan"])
def test_garbled_line_fails(tmp_path, field):
    write_sweep(tmp_path)
    path = tmp_path / "code9.txt"
    lines = path.read_text().splitlines()
    fields = lines[39].split()
    fields[2] = field
    lines[39] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = table(tmp_path)
    assert result.returncode == 1
    assert "code9.txt line 40" in result.stderr and result.stdout == ""


def test_output_that_never_trips_fails(tmp_path):
    write_sweep(tmp_path)
    write_code(tmp_path, 100, trips={branch: TAPS[branch] for branch in SWEPT} | {"n7": 2.0})
    result = table(tmp_path)
    assert result.returncode == 1
    assert "code100.txt output n7" in result.stderr and "0 crossings" in result.stderr and result.stdout == ""


# The search sets each bit from the most significant on, keeping it while the branch trips at or below its tap.
# Its code on channel A lies next to the sweep's best code and is the largest that trips below the tap. The
# deck takes 10 to 15 s of CPU time on the schematic blocks at tt.
def test_search_agrees_with_the_sweep_table(tmp_path):
    stand_in = tmp_path / "blocks.spice"
    stand_in.write_text("".join(path.read_text() for path in BLOCKS))
    run_bench(DECK, stand_in, tmp_path / "trip", params={"vdd": VDD}, models=True, prints=False)
    found = codes.read(tmp_path / "trip" / "codes.txt")
    rows = parse(TABLE.read_text())
    for branch in ("p1", "p8"):
        nearest = min(rows, key=lambda code: abs(rows[code][branch]))
        below = max(code for code in rows if rows[code][branch] < 0)
        assert abs(found[branch]["a"] - nearest) <= 1, (branch, found[branch], nearest)
        assert found[branch]["a"] == below, (branch, found[branch], below)
