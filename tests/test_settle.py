import math
import subprocess
import sys
from array import array

import pytest

from spice import ROOT, printed, run_bench, run_post

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
DECK = BENCHES / "cmp_settle.sp"
PERIOD = 20e-9
STOP = 5.2e-6
OUTPUTS = [f"outp{k}" for k in range(1, 9)] + [f"outn{k}" for k in range(1, 8)]
SHAPED = [output.replace("out", "bit") for output in OUTPUTS]


def simulate(folder, stand_in, params):
    run_bench(DECK, CASES / stand_in, folder, params={"vdd": 1.8, **params}, models=True, prints=False)


def post(folder):
    return run_post("benches/settle.py", folder)


def figures(folder):
    result = post(folder)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


def tau(settling_ns):
    """The RC time constant whose full-swing step enters the 10% band after settling_ns."""
    return f"{settling_ns / math.log(10):.6f}n"


def write_raw(path, columns):
    """An ngspice binary raw file of the columns, the first of them time."""
    names = list(columns)
    count = len(columns[names[0]])
    lines = ["Title: settle", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\ttime" if index == 0 else f"\t{index}\tv({name})\tvoltage"
              for index, name in enumerate(names)]
    data = array("d", [columns[name][row] for row in range(count) for name in names])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def swinging(ramps, vdd=1.8):
    """Columns that swing between the rails in every period, each reaching its new rail linearly over its ramp.

    A column settles 0.9 of its ramp after each hold edge, since its reference is the rail it reached.
    """
    offsets = sorted({0.0, *ramps.values()})
    edges = round(STOP / PERIOD)
    times = [0.0] + [n * PERIOD + offset for n in range(1, edges) for offset in offsets] + [STOP]

    def level(time, ramp):
        n = math.floor(time / PERIOD)
        before, after = (n - 1) % 2, n % 2
        return vdd * (before + (after - before) * min(1.0, (time - n * PERIOD) / ramp))

    return {"time": times, **{name: [level(time, ramps[name]) for time in times] for name in OUTPUTS + SHAPED}}


def ramps(**longer):
    """Ramps of 2 ns, and of the given lengths in ns for the named columns."""
    return {name: longer.get(name, 2.0) * 1e-9 for name in OUTPUTS + SHAPED}


def test_deck_is_current(tmp_path):
    subprocess.run([sys.executable, BENCHES / "settle_deck.py", tmp_path / "deck.sp"], check=True)
    assert (tmp_path / "deck.sp").read_text() == DECK.read_text()


# The decision flips within the 100 ps select edge, so a reading may be up to 0.05 ns later than tau*ln(10).
# The shaped output settles once the branch output has passed the inverters' switching point, between a third and
# two thirds of VDD, and the second inverter has swung its load, within 0.35 ns.
@pytest.mark.parametrize("block_p, block_n, expected, worst_in_p", [(4.1, 3.0, 4.1, True), (3.0, 3.9, 3.9, False)])
def test_slowest_block_against_hand_value(tmp_path, block_p, block_n, expected, worst_in_p):
    simulate(tmp_path, "settle_rc.spice",
             {"rise_p": tau(block_p), "fall_p": tau(block_p), "rise_n": tau(block_n), "fall_n": tau(block_n)})
    found = figures(tmp_path)
    assert expected <= found["settle_ns"] <= expected + 0.06
    assert (found["settle_ns"] > 4.0) == (expected > 4.0)
    assert (found["settle_worst_output"] >= 8) == worst_in_p

    slowest = expected / math.log(10)
    assert slowest * math.log(1.5) <= found["shaped_settle_ns"] <= slowest * math.log(3) + 0.35
    assert (found["shaped_settle_worst_output"] >= 8) == worst_in_p


def test_shaped_output_against_hand_value(tmp_path):
    simulate(tmp_path, "settle_delay.spice", {"delay_p": "3.8n", "delay_n": "2n"})
    found = figures(tmp_path)
    # the select edge and the 20 ps grid make a reading up to 0.07 ns later than the delay
    assert 3.8 <= found["settle_ns"] <= 3.87
    assert found["settle_worst_output"] >= 8

    # The slowest shaped edge is a rise. The second inverter's PMOS gives 157 uA at full drive at tt and about 110 uA
    # below saturation, so it lifts the 14.5 fF load and about 1.5 fF of drains to 90% of VDD in about 0.22 ns, and
    # the first inverter adds about 0.03 ns.
    assert found["shaped_settle_ns"] - found["settle_ns"] == pytest.approx(0.25, abs=0.05)
    assert found["shaped_settle_ns"] > 4.0 > found["settle_ns"]
    assert found["shaped_settle_worst_output"] >= 8


def test_branch_that_stays_on_its_first_side_reads_a_period(tmp_path):
    # block P rises with a 40 ns time constant, so it crosses VDD/2 after its stepped hold and before the reference is read
    simulate(tmp_path, "settle_rc.spice", {"rise_p": "40n", "fall_p": "0.5n", "rise_n": "0.5n", "fall_n": "0.5n"})
    found = figures(tmp_path)
    assert found["settle_ns"] == pytest.approx(20.0, abs=1e-6)
    assert found["settle_worst_output"] >= 8
    assert found["shaped_settle_ns"] == pytest.approx(20.0, abs=1e-6)
    assert found["shaped_settle_worst_output"] >= 8


# 0.9 of a 4.5 ns ramp is just past the 4 ns row, with the longer ramp in either block, and 0.9 of 4.4 ns just inside
@pytest.mark.parametrize("longer, expected, transition", [
    ({"bitp3": 4.5, "bitn5": 4.3}, 4.05, 10),
    ({"bitp3": 4.3, "bitn5": 4.5}, 4.05, 3),
    ({"bitp3": 4.4, "bitn5": 1.0}, 3.96, 10),
])
def test_shaped_reading_against_hand_value(tmp_path, longer, expected, transition):
    write_raw(tmp_path / "settle.raw", swinging(ramps(**longer)))
    found = figures(tmp_path)
    assert found["settle_ns"] == pytest.approx(1.8, abs=1e-3)
    assert found["shaped_settle_ns"] == pytest.approx(expected, abs=1e-3)
    assert found["shaped_settle_worst_output"] == transition


def test_missing_data_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1
    assert "settle.raw" in result.stderr and "missing" in result.stderr
    assert "settle_ns" not in result.stdout


def test_missing_shaped_column_fails(tmp_path):
    columns = swinging(ramps())
    del columns["bitn7"]
    write_raw(tmp_path / "settle.raw", columns)
    result = post(tmp_path)
    assert result.returncode == 1
    assert "no column bitn7" in result.stderr
    assert "settle_ns" not in result.stdout


def test_shaped_outputs_that_never_switch_fail(tmp_path):
    columns = swinging(ramps())
    for name in SHAPED:
        columns[name] = [1.8] * len(columns["time"])
    write_raw(tmp_path / "settle.raw", columns)
    result = post(tmp_path)
    assert result.returncode == 1
    assert "no shaped output left its settling band" in result.stderr
    assert "settle_ns" not in result.stdout


def garbled(path, how):
    """The raw file at path, broken in one way."""
    head, body = path.read_bytes().split(b"Binary:\n")
    data = array("d")
    data.frombytes(body)
    names = ["time", *OUTPUTS, *SHAPED]
    if how == "nan":
        data[7 * len(names) + names.index("bitp2")] = math.nan
    elif how == "time":
        data[5 * len(names)] = data[4 * len(names)]
    elif how == "truncated":
        data.pop()
    elif how == "listing":
        head = head.replace(b"v(bitp2)\tvoltage", b"v(bitp2)")
    elif how == "text":
        return (CASES / "settle_garbled.data").read_bytes()
    return head + b"Binary:\n" + data.tobytes()


@pytest.mark.parametrize("how, reason", [
    ("nan", "column bitp2 is garbled"),
    ("time", "column time is garbled"),
    ("truncated", "bytes of data"),
    ("listing", "variables garbled"),
    ("text", "no binary data"),
])
def test_garbled_data_fails(tmp_path, how, reason):
    write_raw(tmp_path / "settle.raw", swinging(ramps()))
    (tmp_path / "settle.raw").write_bytes(garbled(tmp_path / "settle.raw", how))
    result = post(tmp_path)
    assert result.returncode == 1
    assert reason in result.stderr
    assert "settle_ns" not in result.stdout


def test_short_data_fails(tmp_path):
    columns = {"time": [0.0, 1e-6], **{name: [0.0, 0.0] for name in OUTPUTS + SHAPED}}
    write_raw(tmp_path / "settle.raw", columns)
    result = post(tmp_path)
    assert result.returncode == 1
    assert "does not cover" in result.stderr


@pytest.mark.parametrize("content, reason", [(b"", "empty"), (b"Title: settle\n", "no binary data")])
def test_empty_data_fails(tmp_path, content, reason):
    (tmp_path / "settle.raw").write_bytes(content)
    result = post(tmp_path)
    assert result.returncode == 1
    assert reason in result.stderr
