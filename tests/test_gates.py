import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "schematics"))
import gates

DEFAULTS = {"nmos": "nfet_01v8", "pmos": "pfet_01v8", "l": 0.15, "wn": 0.42, "wp": 0.84}


def table(*entries, inputs=("A", "B", "C"), outputs=("Y",)):
    return {"ports": {"inputs": list(inputs), "outputs": list(outputs)}, "defaults": dict(DEFAULTS),
            "gate": [dict(entry) for entry in entries]}


def gate(name, kind, inputs, output, **extra):
    return {"name": name, "kind": kind, "inputs": list(inputs), "output": output, **extra}


def terminals(devices):
    return [(t.name, t.drain, t.gate, t.source, t.body) for t in devices]


def test_inverter():
    devices = gates.expand(gate("i", "inv", ["A"], "Y"), DEFAULTS)
    assert terminals(devices) == [("MI_N1", "Y", "A", "VSS", "VSS"), ("MI_P1", "Y", "A", "VDD", "VDD")]
    assert [(t.model, t.w, t.l) for t in devices] == [("nfet_01v8", 0.42, 0.15), ("pfet_01v8", 0.84, 0.15)]
    assert [t.pmos for t in devices] == [False, True]


def test_nand2_stacks_its_nmos_from_the_output_down():
    devices = gates.expand(gate("g", "nand2", ["A", "B"], "Y"), DEFAULTS)
    assert terminals(devices) == [
        ("MG_N1", "Y", "A", "G_N1", "VSS"), ("MG_N2", "G_N1", "B", "VSS", "VSS"),
        ("MG_P1", "Y", "A", "VDD", "VDD"), ("MG_P2", "Y", "B", "VDD", "VDD")]


def test_nand3():
    devices = gates.expand(gate("g", "nand3", ["A", "B", "C"], "Y"), DEFAULTS)
    assert terminals(devices) == [
        ("MG_N1", "Y", "A", "G_N1", "VSS"), ("MG_N2", "G_N1", "B", "G_N2", "VSS"),
        ("MG_N3", "G_N2", "C", "VSS", "VSS"), ("MG_P1", "Y", "A", "VDD", "VDD"),
        ("MG_P2", "Y", "B", "VDD", "VDD"), ("MG_P3", "Y", "C", "VDD", "VDD")]


def test_nor2_stacks_its_pmos():
    devices = gates.expand(gate("g", "nor2", ["A", "B"], "Y"), DEFAULTS)
    assert terminals(devices) == [
        ("MG_N1", "Y", "A", "VSS", "VSS"), ("MG_N2", "Y", "B", "VSS", "VSS"),
        ("MG_P1", "Y", "A", "G_P1", "VDD"), ("MG_P2", "G_P1", "B", "VDD", "VDD")]


def test_transmission_gate_takes_its_own_sizes_and_flavours():
    devices = gates.expand(gate("t", "tg", ["A"], "Y", control=["E", "EB"], wn=1.0, wp=1.5,
                                nmos="nfet_01v8_lvt"), DEFAULTS)
    assert terminals(devices) == [("MT_N1", "Y", "E", "A", "VSS"), ("MT_P1", "Y", "EB", "A", "VDD")]
    assert [(t.model, t.w) for t in devices] == [("nfet_01v8_lvt", 1.0), ("pfet_01v8", 1.5)]


def test_fingers_repeat_the_network_with_internal_nodes_of_their_own():
    devices = gates.expand(gate("g", "nand2", ["A", "B"], "Y", fingers=2), DEFAULTS)
    assert terminals(devices) == [
        ("MG_1_N1", "Y", "A", "G_1_N1", "VSS"), ("MG_1_N2", "G_1_N1", "B", "VSS", "VSS"),
        ("MG_1_P1", "Y", "A", "VDD", "VDD"), ("MG_1_P2", "Y", "B", "VDD", "VDD"),
        ("MG_2_N1", "Y", "A", "G_2_N1", "VSS"), ("MG_2_N2", "G_2_N1", "B", "VSS", "VSS"),
        ("MG_2_P1", "Y", "A", "VDD", "VDD"), ("MG_2_P2", "Y", "B", "VDD", "VDD")]


def test_a_whole_table():
    devices = gates.cell_devices(table(gate("n", "nand2", ["A", "B"], "X"),
                                       gate("pass", "tg", ["X"], "Y", control=["C", "CB"]),
                                       gate("c", "inv", ["C"], "CB")))
    assert len(devices) == 8
    assert len({t.name for t in devices}) == 8


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2", True])
def test_fingers_must_be_a_whole_number_from_one(fingers):
    with pytest.raises(ValueError, match="fingers must be a whole number"):
        gates.expand(gate("g", "inv", ["A"], "Y", fingers=fingers), DEFAULTS)


def test_unknown_kind():
    with pytest.raises(ValueError, match="kind 'xor2' is not one of"):
        gates.cell_devices(table(gate("g", "xor2", ["A", "B"], "Y"), gate("c", "inv", ["C"], "Z")))


@pytest.mark.parametrize("kind, inputs", [("inv", ["A", "B"]), ("nand2", ["A"]), ("nand3", ["A", "B"]),
                                          ("nor2", ["A", "B", "C"])])
def test_wrong_count_of_inputs(kind, inputs):
    with pytest.raises(ValueError, match=f"a {kind} takes"):
        gates.cell_devices(table(gate("g", kind, inputs, "Y"), gate("c", "inv", ["C"], "Z"),
                                 gate("b", "inv", ["B"], "W")))


@pytest.mark.parametrize("entry, message", [
    (gate("g", "inv", ["A"], "Y", control=["B", "C"]), "only a transmission gate"),
    (gate("g", "tg", ["A"], "Y"), "only a transmission gate"),
    (gate("g", "tg", ["A"], "Y", control=["B"]), "a net and its complement"),
])
def test_control_pair(entry, message):
    with pytest.raises(ValueError, match=message):
        gates.expand(entry, DEFAULTS)


def test_a_net_that_nothing_drives():
    with pytest.raises(ValueError, match="reads NOWHERE, which no port or gate drives"):
        gates.cell_devices(table(gate("g", "nand3", ["A", "B", "NOWHERE"], "Y"), gate("c", "inv", ["C"], "Z")))


def test_a_transmission_gate_passing_a_net_that_nothing_drives():
    with pytest.raises(ValueError, match="reads NOWHERE, which no port or gate drives"):
        gates.cell_devices(table(gate("t", "tg", ["NOWHERE"], "Y", control=["A", "B"]),
                                 gate("c", "inv", ["C"], "Z")))


def test_a_gate_may_not_read_an_internal_node_of_a_stack():
    with pytest.raises(ValueError, match="reads N_N1, which no port or gate drives"):
        gates.cell_devices(table(gate("n", "nand2", ["A", "B"], "Y"), gate("c", "inv", ["N_N1"], "Z"),
                                 gate("d", "inv", ["C"], "W")))


def test_an_output_that_nothing_drives():
    with pytest.raises(ValueError, match="output Y is driven by no gate"):
        gates.cell_devices(table(gate("g", "nand3", ["A", "B", "C"], "X")))


def test_an_input_that_nothing_reads():
    with pytest.raises(ValueError, match="input C is read by no gate"):
        gates.cell_devices(table(gate("g", "nand2", ["A", "B"], "Y")))


def test_two_gates_driving_one_net():
    with pytest.raises(ValueError, match="gates g and h both drive Y"):
        gates.cell_devices(table(gate("g", "nand2", ["A", "B"], "Y"), gate("h", "inv", ["C"], "Y")))


@pytest.mark.parametrize("order", [1, -1])
def test_a_gate_and_a_transmission_gate_driving_one_net_in_either_order(order):
    entries = [gate("g", "nand2", ["A", "B"], "Y"), gate("t", "tg", ["C"], "Y", control=["A", "B"])][::order]
    with pytest.raises(ValueError, match="both drive Y"):
        gates.cell_devices(table(*entries))


def test_transmission_gates_may_share_their_output():
    devices = gates.cell_devices(table(gate("s", "tg", ["A"], "Y", control=["C", "CB"]),
                                       gate("t", "tg", ["B"], "Y", control=["CB", "C"]),
                                       gate("c", "inv", ["C"], "CB")))
    assert len(devices) == 6


def test_a_gate_driving_an_input_or_a_supply():
    for output in ("A", "VDD"):
        with pytest.raises(ValueError, match=f"drives {output}, a port input or supply"):
            gates.cell_devices(table(gate("g", "nand3", ["A", "B", "C"], output), gate("h", "inv", ["A"], "Y")))


def test_repeated_gate_names():
    with pytest.raises(ValueError, match="gate names g are used more than once"):
        gates.cell_devices(table(gate("g", "nand3", ["A", "B", "C"], "Y"), gate("g", "inv", ["A"], "Z")))
