import os
import shutil
import subprocess
import sys

import pytest

from spice import ROOT, printed

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "codes"
CLEAN = CASES / "clean.txt"
MIDDLE = 64
TOP = 127

sys.path.insert(0, str(BENCHES))
import codes


def edited(folder, changes):
    """The clean set in folder/codes.txt with the codes found on some branches changed, and loaded to match."""
    lines = []
    for line in CLEAN.read_text().splitlines():
        branch = line.split()[1]
        if branch in changes:
            a, b = changes[branch]
            line = f"trim {branch} a {a} b {b} loaded {(a + b + 1) // 2}"
        lines.append(line)
    path = folder / "codes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(folder, old, new):
    path = folder / "codes.txt"
    text = CLEAN.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def figures(path, capsys):
    codes.report(codes.read(path))
    output = capsys.readouterr()
    return printed(output.out), output.err


def post(folder, **changes):
    """Run the post script on folder, with some variables of its environment changed, or removed where None."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    for name, value in changes.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, str(BENCHES / "codes.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_constants():
    assert (codes.BITS, codes.MIDDLE, codes.TOP) == (7, MIDDLE, TOP)


def test_clean_set_against_hand_value(capsys):
    found = codes.read(CLEAN)
    assert list(found) == [f"p{k}" for k in range(1, 9)] + [f"n{k}" for k in range(1, 8)]
    assert found["p1"] == {"a": 61, "b": 63, "loaded": 62}
    # code 55 on channel b of n4 is the farthest from the middle and the nearest to an end
    printed_figures, message = figures(CLEAN, capsys)
    assert printed_figures == {"trim_margin_steps": 55, "trim_span_steps": 9}
    assert "trim_margin_steps set by channel b of n4, code 55" in message
    assert "trim_span_steps set by channel b of n4, code 55" in message


def test_post_script_on_clean_set(tmp_path):
    shutil.copy(CLEAN, tmp_path / "codes.txt")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"trim_margin_steps": 55, "trim_span_steps": 9}


def test_other_lines_ignored(tmp_path, capsys):
    lines = CLEAN.read_text().splitlines()
    lines[4:4] = ["", "Note: no compatibility mode selected!", "  code = 6.400000e+01", "strim p1 a 0 b 0 loaded 0"]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    assert figures(tmp_path / "codes.txt", capsys)[0] == {"trim_margin_steps": 55, "trim_span_steps": 9}


def test_spacing_of_a_line_ignored(tmp_path, capsys):
    path = replaced(tmp_path, "trim n4 a 60 b 55", "  trim n4\ta 60  b 55")
    assert figures(path, capsys)[0] == {"trim_margin_steps": 55, "trim_span_steps": 9}


# The other channel sits two codes nearer the middle, so the loaded code falls between them.
@pytest.mark.parametrize("code, other, steps", [(1, 3, 1), (126, 124, 1), (0, 2, 0), (127, 125, 0)],
                         ids=["inside_low", "inside_high", "low_end", "high_end"])
@pytest.mark.parametrize("channel", ["a", "b"])
def test_codes_at_and_inside_each_end(tmp_path, capsys, code, other, steps, channel):
    path = edited(tmp_path, {"p5": (code, other) if channel == "a" else (other, code)})
    printed_figures, message = figures(path, capsys)
    assert printed_figures["trim_margin_steps"] == steps
    assert printed_figures["trim_span_steps"] == abs(code - MIDDLE)
    assert f"trim_margin_steps set by channel {channel} of p5, code {code}" in message


@pytest.mark.parametrize("limit", [18])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_span_just_inside_and_past_limit(tmp_path, capsys, limit, side):
    inside = figures(edited(tmp_path, {"n2": (MIDDLE + side * limit, MIDDLE)}), capsys)[0]["trim_span_steps"]
    past = figures(edited(tmp_path, {"n2": (MIDDLE + side * (limit + 1), MIDDLE)}), capsys)[0]["trim_span_steps"]
    assert inside == limit
    assert past == limit + 1


@pytest.mark.parametrize("limit", [8])
@pytest.mark.parametrize("end", [0, TOP], ids=["low", "high"])
def test_margin_just_inside_and_past_limit(tmp_path, capsys, limit, end):
    def margin(steps):
        code = steps if end == 0 else TOP - steps
        return figures(edited(tmp_path, {"n6": (MIDDLE, code)}), capsys)[0]["trim_margin_steps"]

    assert margin(limit) == limit
    assert margin(limit - 1) == limit - 1


# The wider code sits on each branch and channel in turn.
@pytest.mark.parametrize("changes, span, margin, where", [
    ({"p2": (84, 64), "n5": (64, 52)}, 20, 43, "channel a of p2, code 84"),
    ({"p2": (52, 64), "n5": (64, 84)}, 20, 43, "channel b of n5, code 84"),
    ({"p2": (64, 120), "n5": (5, 64)}, 59, 5, "channel a of n5, code 5"),
    ({"p2": (64, 5), "n5": (120, 64)}, 59, 5, "channel b of p2, code 5"),
], ids=["high_p2", "high_n5", "low_n5", "low_p2"])
def test_worst_in_either_order(tmp_path, capsys, changes, span, margin, where):
    printed_figures, message = figures(edited(tmp_path, changes), capsys)
    assert printed_figures == {"trim_margin_steps": margin, "trim_span_steps": span}
    assert f"trim_margin_steps set by {where}" in message
    assert f"trim_span_steps set by {where}" in message


@pytest.mark.parametrize("case, reason", [
    ("garbled", "line 4 does not read trim"),
    ("missing_branch", "lacks the branches n7"),
    ("duplicate_branch", "line 13 gives p3 again, first given on line 3"),
    ("bad_loaded", "loads 60 on p3, not 61"),
    ("code_128", "code a as 128, outside 0 to 127"),
])
def test_bad_file_fails(tmp_path, case, reason):
    shutil.copy(CASES / f"{case}.txt", tmp_path / "codes.txt")
    result = post(tmp_path)
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("old, new, reason", [
    ("n3 a 58", "n3 a -1", "code a as -1, outside"),
    ("b 60 loaded 59", "b 60.0 loaded 59", "code b as '60.0', not an integer"),
    ("n6 a 57 b 59 loaded 58", "n6 a 57 b 59 loaded 0x3a", "code loaded as '0x3a', not an integer"),
    ("trim p8", "trim p9", "names 'p9', not a branch"),
    ("trim p6 a 71 b 69 loaded 70", "trim p6 a 71 b 69 loaded 70 done", "line 6 does not read"),
    ("trim n1", "trimmed n1", "line 9 does not read"),
], ids=["negative", "fraction", "hexadecimal", "unknown_branch", "extra_field", "trimmed"])
def test_bad_line_fails(tmp_path, old, new, reason):
    result = post(replaced(tmp_path, old, new).parent)
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


def test_empty_file_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("")
    with pytest.raises(codes.BenchError, match="lacks the branches p1 p2"):
        codes.read(tmp_path / "codes.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(codes.BenchError, match="cannot read"):
        codes.read(tmp_path / "codes.txt")
    result = post(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "codes.txt" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_missing_folder_fails(tmp_path, value):
    shutil.copy(CLEAN, tmp_path / "codes.txt")
    result = post(tmp_path, SIGNOFF_DIR=value)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""
