import math
import os
import subprocess
import sys

import pytest

from spice import ROOT, printed, run_bench, run_post

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
DECK = BENCHES / "cmp_trip.sp"
VDD = 1.8
LSB = VDD / 16
NO_SHIFT = {"shift_pa": 0, "shift_pb": 0, "shift_na": 0, "shift_nb": 0, "inverter_offset": 0}
OUTPUTS = [f"p{k}" for k in range(1, 9)] + [f"n{k}" for k in range(1, 8)]
COLUMNS = ["v-sweep"] + [f"v({name})" for name in OUTPUTS] + [f"v(i{name})" for name in OUTPUTS]


def shift_for(lsb):
    # a single-ended shift moves the differential transition twice as far
    return lsb * LSB / 2


def inverter_lsb(shift, offset, gain):
    """Error of an inverter that trips at VDD/2 + offset, on a tanh branch of the given gain shifted by shift."""
    return 2 * (shift + math.atanh(2 * offset / VDD) / gain) / LSB


def run_trip(folder, gain=200, **shifts):
    params = {"vdd": VDD, "gain": gain, **NO_SHIFT, **shifts}
    run_bench(DECK, CASES / "trip_shifted.spice", folder, params=params, prints=False)
    return post(folder)


def post(folder):
    result = run_post("benches/trip.py", folder, VDD)
    if result.returncode:
        return result.returncode, result.stderr
    return printed(result.stdout)


def post_in(folder, **changes):
    """Run the post script with some of its variables changed, or removed where the value is None."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    for name, value in changes.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, str(BENCHES / "trip.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def write_sweep(path, shifts, columns=COLUMNS, inverter_shift=0.0):
    lines = [" ".join(columns)]
    for step in range(1201):
        sweep = 0.8 + step * 0.5e-3
        values = {"v-sweep": sweep}
        for name in OUTPUTS:
            trip = VDD * ((15 if name[0] == "p" else 16) + int(name[1:])) / 32 + shifts.get(name, 0)
            values[f"v({name})"] = VDD if sweep >= trip else 0.0
            values[f"v(i{name})"] = 0.0 if sweep >= trip + inverter_shift else VDD
        lines.append(" ".join(f"{values[column]:.7e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def flip(path, column):
    lines = path.read_text().splitlines()
    place = lines[0].split().index(column)
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[place] = f"{VDD - float(fields[place]):.7e}"
        flipped.append(" ".join(fields))
    path.write_text("\n".join(flipped) + "\n")


def test_shift_against_hand_value(tmp_path):
    # 5 mV on one input is 10 mV of the 112.5 mV step
    figures = run_trip(tmp_path, shift_pa=5e-3)
    assert figures["trip_err_lsb"] == pytest.approx(10e-3 / LSB, abs=2e-4)
    assert figures["trip_err_signed_lsb"] > 0


def test_shift_sense(tmp_path):
    figures = run_trip(tmp_path, shift_nb=-5e-3)
    assert figures["trip_err_signed_lsb"] == pytest.approx(-10e-3 / LSB, abs=2e-4)


# A source that raises the held gate makes every branch on it trip early.
@pytest.mark.parametrize("series, expected", [(28.125e-3, -0.5), (-28.125e-3, 0.5)], ids=["positive", "negative"])
def test_series_source_against_hand_value(tmp_path, series, expected):
    run_bench(DECK, CASES / "trip_series.spice", tmp_path, params={"vdd": VDD, "gain": 10, "series": series},
              models=True, prints=False)
    figures = post(tmp_path)
    assert figures["trip_err_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert figures["trip_err_signed_lsb"] == pytest.approx(expected, abs=1e-3)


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

    run_bench(DECK, CASES / "trip_series.spice", tmp_path / "trip", params={"vdd": VDD, "gain": 10, "series": 0},
              models=True, prints=False)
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
    lines = (tmp_path / "trip_b.txt").read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    (tmp_path / "trip_b.txt").write_text("\n".join(lines) + "\n")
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
