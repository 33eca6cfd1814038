import math
import re
import shutil
import subprocess
import sys

import pytest

import trim_cases
from spice import ROOT, printed, run_bench, run_post
from sweeps import COLUMNS, LSB, OUTPUTS, RAMP, VDD, garble, shift_for, write_sweep

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
CODES = ROOT / "tests" / "cases" / "codes"
DECK = BENCHES / "cmp_trip.sp"
ERROR = re.compile(r"^channel ([ab]) output (\w+): ([-+0-9.]+) LSB$", re.M)
NO_SHIFT = {"shift_pa": 0, "shift_pb": 0, "shift_na": 0, "shift_nb": 0, "inverter_offset": 0}

# A trim step above the 28.125 mV that the tests shift any branch by on one channel leaves every loaded code at the
# middle: the shifted channel finds 63 or 64, the other 64, and their mean rounds up to 64.
STEP = 40e-3


def inverter_lsb(shift, offset, gain):
    """Error of an inverter that trips at VDD/2 + offset, on a tanh branch of the given gain shifted by shift."""
    return 2 * (shift + math.atanh(2 * offset / VDD) / gain) / LSB


# The deck sweeps in 5 mV steps, over which a gain of 20 keeps the branch's tanh straight enough for the post
# script's interpolation to read its trip point within 1e-4 LSB.
def run_trip(folder, gain=20, **shifts):
    params = {"vdd": VDD, "gain": gain, "trim_step": STEP, **NO_SHIFT, **shifts}
    run_bench(DECK, CASES / "trip_shifted.spice", folder, params=params, prints=False)
    return post(folder)


def post(folder):
    # a sweep written here comes without trim codes, so it gets the clean set
    if not (folder / "codes.txt").exists():
        shutil.copy(CODES / "clean.txt", folder / "codes.txt")
    result = run_post("benches/trip.py", folder, VDD)
    if result.returncode:
        return result.returncode, result.stderr
    return printed(result.stdout)


def post_in(folder, **changes):
    """Run the post script with some of its variables changed, or removed where the value is None."""
    return run_post("benches/trip.py", folder, VDD, changes=changes)


def flip(path, column):
    lines = path.read_text().splitlines()
    place = lines[0].split().index(column)
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[place] = f"{VDD - float(fields[place]):.7e}"
        flipped.append(" ".join(fields))
    path.write_text("\n".join(flipped) + "\n")


def test_deck_is_current(tmp_path):
    for name in ("trip_deck.py", "search.py"):
        shutil.copy(BENCHES / name, tmp_path / name)
    subprocess.run([sys.executable, "-B", tmp_path / "trip_deck.py"], check=True)
    decks = sorted(path.name for path in tmp_path.glob("*.sp"))
    assert DECK.name in decks
    for name in decks:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name


def test_search_finds_the_hand_codes_and_loads_their_mean(tmp_path):
    run_bench(DECK, CASES / "trip_trimmed.spice", tmp_path, params={"vdd": VDD, "gain": 20, **trim_cases.params()},
              prints=False)
    found = trim_cases.read(tmp_path / "codes.txt")
    assert list(found) == OUTPUTS
    assert found == trim_cases.expected()
    for branch, ((offset_a, offset_b), _) in trim_cases.CASES.items():
        if abs(offset_a - offset_b) >= 1:
            codes = found[branch]
            assert codes["a"] != codes["b"]
            assert codes["loaded"] == (codes["a"] + codes["b"] + 1) // 2, branch

    # every sweep runs on the loaded codes
    result = run_post("benches/trip.py", tmp_path, VDD)
    assert result.returncode == 0, result.stderr
    errors = {(branch, channel): float(error) for channel, branch, error in ERROR.findall(result.stderr)}
    assert len(errors) == 2 * len(OUTPUTS)
    for (branch, channel), error in errors.items():
        expected = 2 * trim_cases.residual(branch, channel) * trim_cases.STEP / LSB
        assert error == pytest.approx(expected, abs=2e-4), (branch, channel)
    figures = printed(result.stdout)
    # channel a of p6 trips farthest from its tap, 70.5 steps low on code 126
    assert figures["trip_err_signed_lsb"] == pytest.approx(2 * -8.5 * trim_cases.STEP / LSB, abs=2e-4)
    # code 127 on channel a of p6 comes before code 0 on channel a of n1
    assert figures["trim_margin_steps"] == 0
    assert figures["trim_span_steps"] == 64
    assert "trim_margin_steps set by channel a of p6, code 127" in result.stderr
    assert "trim_span_steps set by channel a of n1, code 0" in result.stderr


def test_shift_against_hand_value(tmp_path):
    # 5 mV on one input is 10 mV of the 112.5 mV step
    figures = run_trip(tmp_path, shift_pa=5e-3)
    assert figures["trip_err_lsb"] == pytest.approx(10e-3 / LSB, abs=2e-4)
    assert figures["trip_err_signed_lsb"] > 0
    middle = {"a": 64, "b": 64, "loaded": 64}
    assert trim_cases.read(tmp_path / "codes.txt") == {name: middle for name in OUTPUTS} | {"p4": middle | {"a": 63}}


def test_shift_sense(tmp_path):
    figures = run_trip(tmp_path, shift_nb=-5e-3)
    assert figures["trip_err_signed_lsb"] == pytest.approx(-10e-3 / LSB, abs=2e-4)


# A source that raises the held gate makes every branch on it trip early.
@pytest.mark.parametrize("series, expected", [(28.125e-3, -0.5), (-28.125e-3, 0.5)], ids=["positive", "negative"])
def test_series_source_against_hand_value(tmp_path, series, expected):
    run_bench(DECK, CASES / "trip_series.spice", tmp_path,
              params={"vdd": VDD, "gain": 10, "series": series, "trim_step": STEP}, models=True, prints=False)
    figures = post(tmp_path)
    assert figures["trip_err_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert figures["trip_err_signed_lsb"] == pytest.approx(expected, abs=1e-3)
    # a late channel a finds one code below the middle on every branch of block P
    found = trim_cases.read(tmp_path / "codes.txt")
    assert {name: codes["a"] for name, codes in found.items()} == {
        name: 63 if series < 0 and name[0] == "p" else 64 for name in OUTPUTS}
    assert all(codes["b"] == codes["loaded"] == 64 for codes in found.values())


@pytest.mark.parametrize("limit", [0.1, 0.25])
def test_just_past_each_limit(tmp_path, limit):
    below = run_trip(tmp_path / "below", shift_pb=shift_for(limit - 0.002))
    above = run_trip(tmp_path / "above", shift_pb=shift_for(limit + 0.002))
    assert below["trip_err_lsb"] < limit < above["trip_err_lsb"]


# The larger shift sits in each block and channel in turn.
@pytest.mark.parametrize("shifts, worst", [
    ({"shift_pa": 8e-3, "shift_nb": -4e-3}, 16e-3),
    ({"shift_pa": 4e-3, "shift_nb": -8e-3}, -16e-3),
    ({"shift_pb": 8e-3, "shift_na": 4e-3}, 16e-3),
    ({"shift_pb": -4e-3, "shift_na": -8e-3}, -16e-3),
], ids=["p_a", "n_b", "p_b", "n_a"])
def test_worst_in_either_order(tmp_path, shifts, worst):
    figures = run_trip(tmp_path, **shifts)
    assert figures["trip_err_signed_lsb"] == pytest.approx(worst / LSB, abs=2e-4)


# The stand-in shifts output p4 of block P and output n3 of block N.
@pytest.mark.parametrize("offset", [0.09, -0.09], ids=["high", "low"])
def test_inverters_against_hand_value(tmp_path, offset):
    figures = run_trip(tmp_path, gain=20, inverter_offset=offset, shift_pa=5e-3, shift_nb=-3e-3)
    shifts = {("a", "p4"): 5e-3, ("b", "n3"): -3e-3}
    for channel in ("a", "b"):
        for name in OUTPUTS:
            expected = inverter_lsb(shifts.get((channel, name), 0.0), offset, 20)
            assert figures[f"inverter_{channel}_{name}_lsb"] == pytest.approx(expected, abs=1e-3), (channel, name)


# Inverter errors beyond every branch's and within them leave the branch worst alone.
@pytest.mark.parametrize("offset", [0.3, -0.05], ids=["beyond", "within"])
def test_inverters_stay_out_of_the_worst(tmp_path, offset):
    figures = run_trip(tmp_path, gain=20, inverter_offset=offset, shift_na=4e-3)
    assert figures["trip_err_signed_lsb"] == pytest.approx(2 * 4e-3 / LSB, abs=1e-3)
    assert figures["inverter_b_p1_lsb"] == pytest.approx(inverter_lsb(0.0, offset, 20), abs=1e-3)
    assert (abs(figures["inverter_b_p1_lsb"]) > figures["trip_err_lsb"]) == (offset > 0)


def test_kit_inverters_against_their_threshold(tmp_path):
    text = DECK.read_text()
    start = text.index(".subckt shaping_inverter")
    (tmp_path / "inverter.spice").write_text(text[start:text.index(".ends", start) + len(".ends")] + "\n")
    (tmp_path / "threshold.sp").write_text("\n".join([
        "shaping inverter threshold",
        f"VDD vdd 0 {VDD}",
        "VIN input 0 0",
        "XI input output vdd shaping_inverter",
        ".control",
        "dc VIN 0.6 1.2 0.1m",
        f"meas dc threshold when v(output)={VDD / 2}",
        ".endc",
        ".end",
    ]) + "\n")
    threshold = run_bench(tmp_path / "threshold.sp", tmp_path / "inverter.spice", tmp_path / "threshold",
                          models=True)["threshold"]

    run_bench(DECK, CASES / "trip_series.spice", tmp_path / "trip",
              params={"vdd": VDD, "gain": 10, "series": 0, "trim_step": STEP}, models=True, prints=False)
    figures = post(tmp_path / "trip")
    expected = inverter_lsb(0.0, threshold - VDD / 2, 10)
    # at tt the kit inverter trips some 20 mV below VDD/2, which a gain of 10 makes a few hundredths of an LSB
    assert expected < -0.01
    for channel in ("a", "b"):
        for name in OUTPUTS:
            assert figures[f"inverter_{channel}_{name}_lsb"] == pytest.approx(expected, abs=1e-3), (channel, name)


def test_stepped_outputs_read_by_interpolation(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {"p8": 3e-3}, inverter_shift=1e-3)
    write_sweep(tmp_path / "trip_b.txt", {"n1": -2e-3}, inverter_shift=1e-3)
    figures = post(tmp_path)
    # every step falls halfway between two samples, where interpolation puts it
    assert figures["trip_err_signed_lsb"] == pytest.approx(2 * 3e-3 / LSB, abs=1e-4)
    assert figures["inverter_a_p8_lsb"] == pytest.approx(2 * 4e-3 / LSB, abs=1e-4)
    assert figures["inverter_b_n1_lsb"] == pytest.approx(2 * -1e-3 / LSB, abs=1e-4)


@pytest.mark.parametrize("environment, reason", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "1,8"}, "not a voltage"),
    ({"SIGNOFF_VDD": ""}, "not a voltage"),
    ({"SIGNOFF_VDD": "nan"}, "not a voltage"),
    ({"SIGNOFF_VDD": "0"}, "not a voltage"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
], ids=["no_vdd", "comma", "empty", "nan", "zero", "no_folder"])
def test_missing_or_garbled_environment_fails(tmp_path, environment, reason):
    write_sweep(tmp_path / "trip_a.txt", {})
    write_sweep(tmp_path / "trip_b.txt", {})
    result = post_in(tmp_path, **environment)
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


def test_missing_channel_fails(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {})
    code, message = post(tmp_path)
    assert code and "trip_b.txt" in message


def test_missing_column_fails(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {})
    write_sweep(tmp_path / "trip_b.txt", {}, [column for column in COLUMNS if column != "v(n7)"])
    code, message = post(tmp_path)
    assert code and "v(n7)" in message


def test_missing_inverter_column_fails(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {}, [column for column in COLUMNS if column != "v(in7)"])
    write_sweep(tmp_path / "trip_b.txt", {})
    code, message = post(tmp_path)
    assert code and "trip_a.txt" in message and "v(in7)" in message


def test_garbled_line_fails(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {})
    write_sweep(tmp_path / "trip_b.txt", {})
    garble(tmp_path / "trip_b.txt", 401)
    code, message = post(tmp_path)
    assert code and "line 401" in message


def test_output_that_never_trips_fails(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {"p2": 1.0})
    write_sweep(tmp_path / "trip_b.txt", {})
    code, message = post(tmp_path)
    assert code and "p2" in message and "0 crossings" in message


# a branch output must rise and an inverter output fall as the input rises
@pytest.mark.parametrize("channel, column, name, sense", [("a", "v(p5)", "p5", "falls"), ("b", "v(ip5)", "ip5", "rises")],
                         ids=["branch_falls", "inverter_rises"])
def test_output_of_wrong_sense_fails(tmp_path, channel, column, name, sense):
    write_sweep(tmp_path / "trip_a.txt", {})
    write_sweep(tmp_path / "trip_b.txt", {})
    flip(tmp_path / f"trip_{channel}.txt", column)
    code, message = post(tmp_path)
    assert code and name in message and sense in message


def test_trim_figures_follow_the_trip_figures(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {"p8": 3e-3})
    write_sweep(tmp_path / "trip_b.txt", {})
    text = (CODES / "clean.txt").read_text()
    (tmp_path / "codes.txt").write_text(text.replace("trim n5 a 66 b 63 loaded 65", "trim n5 a 66 b 123 loaded 95"))
    result = run_post("benches/trip.py", tmp_path, VDD)
    assert result.returncode == 0, result.stderr
    names = [line.split()[0] for line in result.stdout.splitlines()]
    assert names[:2] == ["trip_err_lsb", "trip_err_signed_lsb"]
    assert names[-2:] == ["trim_margin_steps", "trim_span_steps"]
    figures = printed(result.stdout)
    assert figures["trip_err_signed_lsb"] == pytest.approx(2 * 3e-3 / LSB, abs=1e-4)
    assert figures["trim_margin_steps"] == 4
    assert figures["trim_span_steps"] == 59
    assert "trim_margin_steps set by channel b of n5, code 123" in result.stderr


@pytest.mark.parametrize("case, reason", [(None, "cannot read"), ("garbled", "line 4"), ("missing_branch", "n7")],
                         ids=["missing", "garbled", "missing_branch"])
def test_bad_codes_fail_with_no_figure(tmp_path, case, reason):
    write_sweep(tmp_path / "trip_a.txt", {})
    write_sweep(tmp_path / "trip_b.txt", {})
    if case:
        shutil.copy(CODES / f"{case}.txt", tmp_path / "codes.txt")
    result = post_in(tmp_path)
    assert result.returncode == 1
    assert "codes.txt" in result.stderr and reason in result.stderr
    assert result.stdout == ""


def test_untrimmed_run_needs_no_codes(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {"n4": -2e-3}, ramp=RAMP)
    write_sweep(tmp_path / "trip_b.txt", {}, ramp=RAMP)
    result = run_post("benches/trip.py", tmp_path, VDD)
    assert result.returncode == 1
    assert "codes.txt" in result.stderr and "cannot read" in result.stderr
    assert result.stdout == ""

    result = run_post("benches/trip.py", tmp_path, VDD, arguments=["--no-codes"])
    assert result.returncode == 0, result.stderr
    names = [line.split()[0] for line in result.stdout.splitlines()]
    assert names == ["trip_err_lsb", "trip_err_signed_lsb"] + [
        f"inverter_{channel}_{name}_lsb" for channel in ("a", "b") for name in OUTPUTS]
    assert printed(result.stdout)["trip_err_signed_lsb"] == pytest.approx(2 * -2e-3 / LSB, abs=1e-4)
    assert "trim_" not in result.stderr
