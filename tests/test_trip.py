import pytest

from spice import ROOT, printed, run_bench, run_post

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
VDD = 1.8
LSB = VDD / 16
NO_SHIFT = {"shift_pa": 0, "shift_pb": 0, "shift_na": 0, "shift_nb": 0}
OUTPUTS = [f"p{k}" for k in range(1, 9)] + [f"n{k}" for k in range(1, 8)]


def shift_for(lsb):
    # a single-ended shift moves the differential transition twice as far
    return lsb * LSB / 2


def run_trip(folder, **shifts):
    params = {"vdd": VDD, "gain": 200, **NO_SHIFT, **shifts}
    run_bench(BENCHES / "cmp_trip.sp", CASES / "trip_shifted.spice", folder, params=params, prints=False)
    return post(folder)


def post(folder):
    result = run_post("benches/trip.py", folder, VDD)
    if result.returncode:
        return result.returncode, result.stderr
    return printed(result.stdout)


def write_sweep(path, shifts, columns=None):
    columns = columns or ["v-sweep"] + [f"v({name})" for name in OUTPUTS]
    lines = [" ".join(columns)]
    for step in range(1201):
        sweep = 0.8 + step * 0.5e-3
        values = [sweep]
        for name in OUTPUTS:
            tap = VDD * ((15 if name[0] == "p" else 16) + int(name[1:])) / 32
            values.append(VDD if sweep >= tap + shifts.get(name, 0) else 0.0)
        lines.append(" ".join(f"{value:.7e}" for value in values[:len(columns)]))
    path.write_text("\n".join(lines) + "\n")


def test_shift_against_hand_value(tmp_path):
    # 5 mV on one input is 10 mV of the 112.5 mV step
    figures = run_trip(tmp_path, shift_pa=5e-3)
    assert figures["trip_err_lsb"] == pytest.approx(10e-3 / LSB, abs=2e-4)
    assert figures["trip_err_signed_lsb"] > 0


def test_shift_sense(tmp_path):
    figures = run_trip(tmp_path, shift_nb=-5e-3)
    assert figures["trip_err_signed_lsb"] == pytest.approx(-10e-3 / LSB, abs=2e-4)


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


def test_stepped_outputs_read_by_interpolation(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {"p8": 3e-3})
    write_sweep(tmp_path / "trip_b.txt", {"n1": -2e-3})
    figures = post(tmp_path)
    # both steps fall halfway between two samples, where interpolation puts them
    assert figures["trip_err_signed_lsb"] == pytest.approx(2 * 3e-3 / LSB, abs=1e-4)


def test_missing_channel_fails(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {})
    code, message = post(tmp_path)
    assert code and "trip_b.txt" in message


def test_missing_column_fails(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {})
    write_sweep(tmp_path / "trip_b.txt", {}, ["v-sweep"] + [f"v({name})" for name in OUTPUTS[:-1]])
    code, message = post(tmp_path)
    assert code and "v(n7)" in message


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


def test_falling_output_fails(tmp_path):
    write_sweep(tmp_path / "trip_a.txt", {})
    write_sweep(tmp_path / "trip_b.txt", {})
    lines = (tmp_path / "trip_a.txt").read_text().splitlines()
    column = ["v-sweep", *[f"v({name})" for name in OUTPUTS]].index("v(p5)")
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{VDD - float(fields[column]):.7e}"
        flipped.append(" ".join(fields))
    (tmp_path / "trip_a.txt").write_text("\n".join(flipped) + "\n")
    code, message = post(tmp_path)
    assert code and "falls" in message
