import bisect
import math
import re
import subprocess
import sys
from array import array

import pytest

import trim_cases
from spice import ROOT, printed, run_bench, run_post

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
DECK = BENCHES / "cmp_settle.sp"
LADDER_DECK = BENCHES / "ladder_settle.sp"
PERIOD = 20e-9
STOP = 5.2e-6
OUTPUTS = [f"outp{k}" for k in range(1, 9)] + [f"outn{k}" for k in range(1, 8)]
SHAPED = [output.replace("out", "bit") for output in OUTPUTS]

# the second pass makes the steps of the first 129 samples later, so that each lands on the other channel
PASS = 129 * PERIOD

# block P's REFk is on the tap at (15 + k)/32 of VDD and block N's on the tap at (16 + k)/32
REFERENCE_TAPS = {"p": {f"REF{k}": 15 + k for k in range(1, 9)}, "n": {f"REF{k}": 16 + k for k in range(1, 8)}}
LADDER_PORTS = [f"TAP{k}" for k in range(16, 24)] + ["VDD", "VSS"]

# time constants in ns of blocks P and N in each pass of the two-pass run
PASSES = {"first": (4.1, 3.0), "second": (3.0, 3.9)}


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


def one_pass(source, target, second):
    """The raw file of a two-pass run with the steps of one pass in the places of both.

    The copy joins the run where the outputs rest at the same level in both: at the centre of code 15 just after the
    first pass's last reference read, 0.2 ns before its end at 2.62 us, and at the far end of full scale 10 ns before
    the second pass's first step at 2.66 us.
    """
    head, body = source.read_bytes().split(b"Binary:\n")
    width = int(re.search(rb"^No\. Variables: (\d+)$", head, re.M)[1])
    data = array("d")
    data.frombytes(body)
    times = data[0::width]
    shift = bisect.bisect_left(times, PASS - 1e-13)
    if second:
        join = bisect.bisect_left(times, 2.6199e-6 - 1e-13)
        data = data[shift * width:(join + shift) * width] + data[join * width:]
    else:
        join = bisect.bisect_left(times, 2.65e-6 - 1e-13)
        data = data[:join * width] + data[(join - shift) * width:(len(times) - shift) * width]
    gap = times[join + shift] - times[join] if second else times[join] - times[join - shift]
    assert abs(gap - PASS) < 1e-12, f"{source} is not on an even time grid"
    data[0::width] = times
    target.write_bytes(head + b"Binary:\n" + data.tobytes())


def instances(text):
    """Nets of each subcircuit instance in a deck, by cell."""
    found = {}
    for line in text.splitlines():
        if line[:1].upper() == "X":
            *nets, cell = [word for word in line.split()[1:] if "=" not in word]
            found.setdefault(cell, []).append(nets)
    return found


def subcircuit_ports(cell):
    text = (ROOT / "build" / "schematics" / f"{cell}.spice").read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
    assert match, f"no subcircuit {cell} in its netlist"
    return match[1].split()


@pytest.mark.parametrize("option, deck", [([], DECK), (["--ladder"], LADDER_DECK)], ids=["stand_in", "ladder"])
def test_deck_is_current(tmp_path, option, deck):
    subprocess.run([sys.executable, BENCHES / "settle_deck.py", *option, tmp_path / "deck.sp"], check=True)
    assert (tmp_path / "deck.sp").read_text() == deck.read_text()


def copy_script(folder):
    """The deck script in folder, with the search module that it imports from beside it."""
    for name in ("settle_deck.py", "search.py"):
        (folder / name).write_text((BENCHES / name).read_text())
    return folder / "settle_deck.py"


def test_script_alone_writes_both_decks_beside_itself(tmp_path):
    script = copy_script(tmp_path)
    subprocess.run([sys.executable, script], check=True)
    assert (tmp_path / "cmp_settle.sp").read_text() == DECK.read_text()
    assert (tmp_path / "ladder_settle.sp").read_text() == LADDER_DECK.read_text()


def test_ladder_option_without_target_fails(tmp_path):
    script = copy_script(tmp_path)
    # -B keeps the import of the search module from leaving a cache beside the script
    result = subprocess.run([sys.executable, "-B", script, "--ladder"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "--ladder needs a target" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["search.py", "settle_deck.py"]


def test_ladder_deck_takes_each_reference_from_its_tap():
    text = LADDER_DECK.read_text()
    assert not re.search(r"^RL", text, re.I | re.M)
    assert ".include ../build/schematics/ladder.spice" in text.splitlines()

    cells = instances(text)
    (ladder,) = cells["ladder"]
    assert len(ladder) == len(LADDER_PORTS) == len(set(ladder))
    taps = dict(zip(LADDER_PORTS, ladder))
    assert (taps["VDD"], taps["VSS"]) == ("vdd", "0")

    for block, references in REFERENCE_TAPS.items():
        ports = subcircuit_ports(f"cmp_block_{block}")
        (nets,) = cells[f"cmp_block_{block}"]
        assert len(nets) == len(ports)
        assert [port for port in ports if port.startswith("REF")] == list(references)
        connected = dict(zip(ports, nets))
        assert {port: connected[port] for port in references} == \
            {port: taps[f"TAP{tap}"] for port, tap in references.items()}


# The stand-in takes the first pass's time constants until 2.64 us, while every output rests at the far end between
# the passes, and the second pass's from then on. It treats both channels alike, so each pass holds every step of
# one case.
@pytest.fixture(scope="module")
def two_passes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_passes")
    params = {"second_pass": "2.64u"}
    for which, (block_p, block_n) in PASSES.items():
        params |= {f"{which}_p": tau(block_p), f"{which}_n": tau(block_n)}
    simulate(folder, "settle_rc_passes.spice", params)
    return folder / "settle.raw"


# The decision flips within the 100 ps select edge, so a reading may be up to 0.05 ns later than tau*ln(10).
# The shaped output settles once the branch output has passed the inverters' switching point, between a third and
# two thirds of VDD, and the second inverter has swung its load, within 0.35 ns.
@pytest.mark.parametrize("which, expected, worst_in_p", [("first", 4.1, True), ("second", 3.9, False)],
                         ids=["p_slower", "n_slower"])
def test_slowest_block_against_hand_value(tmp_path, two_passes, which, expected, worst_in_p):
    one_pass(two_passes, tmp_path / "settle.raw", second=which == "second")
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


def test_search_finds_the_codes_of_the_trip_bench(tmp_path):
    simulate(tmp_path, "settle_trimmed.spice", trim_cases.params())
    assert trim_cases.read(tmp_path / "codes.txt") == trim_cases.expected()


def test_branch_that_stays_on_its_first_side_reads_a_period(tmp_path):
    # From the first step's hold edge at 80 ns a branch of block P and its shaped output rise over 60 ns, so they cross
    # VDD/2 after the stepped hold and before the reference is read.
    columns = swinging(ramps())
    for name in ("outp1", "bitp1"):
        columns[name] = [1.8 * min(1.0, max(0.0, (time - 80e-9) / 60e-9)) for time in columns["time"]]
    write_raw(tmp_path / "settle.raw", columns)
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
