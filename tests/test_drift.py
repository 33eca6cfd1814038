import re
import tomllib
from itertools import permutations

import pytest

from spice import ROOT, printed, run_post
from sweeps import LSB, OUTPUTS, RAMP, VDD, garble, shift_for, write_sweep

RUNS = [(temperature, channel) for temperature in ("cold", "hot") for channel in ("a", "b")]
ERROR = re.compile(r"^(cold|hot) channel ([ab]) output (\w+): ([-+0-9.]+) LSB$", re.M)
SPECS = tomllib.loads((ROOT / "signoff" / "flash4.toml").read_text())["spec"]
LIMIT = next(spec["max"] for spec in SPECS if spec["name"] == "trip_drift")

CLEAN = {
    ("cold", "a"): {"p2": 2e-3, "n6": -1e-3},
    ("cold", "b"): {"n5": -1.5e-3},
    ("hot", "a"): {"p8": 3e-3},
    ("hot", "b"): {"n1": -2.5e-3, "p3": 0.5e-3},
}


def sweep_name(run):
    return "trip_{}_{}.txt".format(*run)


def write_runs(folder, shifts=None):
    """Write the sweep of each run with the branch shifts given for it."""
    folder.mkdir(parents=True, exist_ok=True)
    for run in RUNS:
        write_sweep(folder / sweep_name(run), (shifts or {}).get(run, {}), ramp=RAMP)


def post(folder, **changes):
    return run_post("benches/drift.py", folder, VDD, changes=changes)


def figures_of(folder):
    result = post(folder)
    assert result.returncode == 0, result.stderr
    assert [line.split()[0] for line in result.stdout.splitlines()] == ["drift_err_lsb", "drift_err_signed_lsb"]
    return printed(result.stdout), result.stderr


def test_clean_against_hand_value(tmp_path):
    write_runs(tmp_path, CLEAN)
    figures, report = figures_of(tmp_path)

    # 3 mV on one input of p8 is 6 mV of the 112.5 mV step
    assert figures["drift_err_lsb"] == pytest.approx(0.0533, abs=1e-4)
    assert figures["drift_err_signed_lsb"] == pytest.approx(0.0533, abs=1e-4)
    assert "largest error at p8 on channel a hot" in report

    errors = {(temperature, channel, name): float(error) for temperature, channel, name, error in ERROR.findall(report)}
    expected = {(*run, name): 2 * CLEAN[run].get(name, 0.0) / LSB for run in RUNS for name in OUTPUTS}
    assert errors == pytest.approx(expected, abs=1e-4)


# The larger error sits on each run against each other run, with either sign, and the smaller one takes the other
# sign so that a worst picked by signed value goes wrong.
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("larger, smaller", list(permutations(RUNS, 2)), ids="_".join)
def test_worst_in_either_order(tmp_path, larger, smaller, sign):
    write_runs(tmp_path, {larger: {"n2": sign * 4e-3}, smaller: {"p7": -sign * 3e-3}})
    figures, report = figures_of(tmp_path)
    assert figures["drift_err_lsb"] == pytest.approx(8e-3 / LSB, abs=1e-4)
    assert figures["drift_err_signed_lsb"] == pytest.approx(sign * 8e-3 / LSB, abs=1e-4)
    temperature, channel = larger
    assert f"largest error at n2 on channel {channel} {temperature}" in report


def test_just_inside_and_just_past_the_limit(tmp_path):
    write_runs(tmp_path / "inside", {("cold", "b"): {"n7": shift_for(LIMIT - 0.001)}})
    write_runs(tmp_path / "past", {("hot", "a"): {"p1": shift_for(-LIMIT - 0.001)}})
    inside, _ = figures_of(tmp_path / "inside")
    past, _ = figures_of(tmp_path / "past")
    assert inside["drift_err_lsb"] == pytest.approx(LIMIT - 0.001, abs=1e-4)
    assert past["drift_err_signed_lsb"] == pytest.approx(-LIMIT - 0.001, abs=1e-4)
    assert inside["drift_err_lsb"] < LIMIT < past["drift_err_lsb"]


@pytest.mark.parametrize("run", RUNS, ids="_".join)
def test_missing_sweep_fails(tmp_path, run):
    write_runs(tmp_path)
    (tmp_path / sweep_name(run)).unlink()
    result = post(tmp_path)
    assert result.returncode == 1
    assert re.search(rf"^drift: cannot read \S*{sweep_name(run)}", result.stderr, re.M)
    assert result.stdout == ""


# the garbled sweep is read last, after the others have reported their branches
def test_garbled_line_fails(tmp_path):
    write_runs(tmp_path)
    garble(tmp_path / "trip_hot_b.txt", 401)
    result = post(tmp_path)
    assert result.returncode == 1
    assert "trip_hot_b.txt line 401 is not numeric" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_variable_fails(tmp_path, variable):
    write_runs(tmp_path)
    result = post(tmp_path, **{variable: None})
    assert result.returncode == 1
    assert f"drift: {variable} is not set" in result.stderr
    assert result.stdout == ""
