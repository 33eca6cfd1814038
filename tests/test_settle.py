import math
import subprocess
import sys

import pytest

from spice import ROOT, printed, run_bench, run_post

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
DECK = BENCHES / "cmp_settle.sp"


def simulate(folder, params):
    run_bench(DECK, CASES / "settle_rc.spice", folder, params={"vdd": 1.8, **params}, models=True,
              prints=False)


def post(folder):
    return run_post("benches/settle.py", folder)


def figures(folder):
    result = post(folder)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


def tau(settling_ns):
    """The RC time constant whose full-swing step enters the 10% band after settling_ns."""
    return f"{settling_ns / math.log(10):.6f}n"


def test_deck_is_current(tmp_path):
    subprocess.run([sys.executable, BENCHES / "settle_deck.py", tmp_path / "deck.sp"], check=True)
    assert (tmp_path / "deck.sp").read_text() == DECK.read_text()


# The decision flips within the 100 ps select edge, so a reading may be up to 0.05 ns later than tau*ln(10).
@pytest.mark.parametrize("block_p, block_n, expected, worst_in_p", [(4.1, 3.0, 4.1, True), (3.0, 3.9, 3.9, False)])
def test_slowest_block_against_hand_value(tmp_path, block_p, block_n, expected, worst_in_p):
    simulate(tmp_path, {"rise_p": tau(block_p), "fall_p": tau(block_p), "rise_n": tau(block_n), "fall_n": tau(block_n)})
    found = figures(tmp_path)
    assert expected <= found["settle_ns"] <= expected + 0.06
    assert (found["settle_ns"] > 4.0) == (expected > 4.0)
    assert (found["settle_worst_output"] >= 8) == worst_in_p


def test_branch_that_stays_on_its_first_side_reads_a_period(tmp_path):
    # block P rises with a 40 ns time constant, so it crosses VDD/2 after its stepped hold and before the reference is read
    simulate(tmp_path, {"rise_p": "40n", "fall_p": "0.5n", "rise_n": "0.5n", "fall_n": "0.5n"})
    found = figures(tmp_path)
    assert found["settle_ns"] == pytest.approx(20.0, abs=1e-6)
    assert found["settle_worst_output"] >= 8


def test_missing_data_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1
    assert "settle.data" in result.stderr and "missing" in result.stderr
    assert "settle_ns" not in result.stdout


def test_garbled_data_fails(tmp_path):
    (tmp_path / "settle.data").write_text((CASES / "settle_garbled.data").read_text())
    result = post(tmp_path)
    assert result.returncode == 1
    assert "line 4 is garbled" in result.stderr
    assert "settle_ns" not in result.stdout


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("time outp1\n0 0\n", "no column outp2"),
    ("time " + " ".join(f"outp{k}" for k in range(1, 9)) + " " + " ".join(f"outn{k}" for k in range(1, 8)) + "\n"
     + "0" + " 0" * 15 + "\n" + "1e-6" + " 0" * 15 + "\n", "does not cover"),
])
def test_short_data_fails(tmp_path, text, reason):
    (tmp_path / "settle.data").write_text(text)
    result = post(tmp_path)
    assert result.returncode == 1
    assert reason in result.stderr
