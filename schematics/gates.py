from dataclasses import dataclass

# inputs of each kind of gate; a transmission gate passes its one input
# while its control is high and its complement low
INPUTS = {"inv": 1, "nand2": 2, "nand3": 3, "nor2": 2, "tg": 1}

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Transistor:
    """One finger of one of the kit's MOS devices, as drawn and as netlisted."""

    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    body: str

    @property
    def pmos(self):
        return self.model.startswith("pfet")


def expand(gate, defaults):
    """The transistors of one gate of a sizing table, each finger a device of its own.

    A gate of several fingers repeats its whole network, series stacks
    included, with internal nodes of its own in each copy.
    """
    name, kind = gate["name"], gate["kind"]
    if kind not in INPUTS:
        raise ValueError(f"gate {name}: kind {kind!r} is not one of {', '.join(INPUTS)}")
    inputs, output = list(gate["inputs"]), gate["output"]
    if len(inputs) != INPUTS[kind]:
        raise ValueError(f"gate {name}: a {kind} takes {INPUTS[kind]} inputs, not {len(inputs)}")
    control = list(gate.get("control", []))
    if (kind == "tg") != bool(control):
        raise ValueError(f"gate {name}: only a transmission gate has a control pair")
    if kind == "tg" and len(control) != 2:
        raise ValueError(f"gate {name}: a transmission gate's control is a net and its complement")
    fingers = gate.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"gate {name}: fingers must be a whole number from 1, not {fingers!r}")

    nmos = {"model": gate.get("nmos", defaults["nmos"]), "w": gate.get("wn", defaults["wn"]),
            "l": gate.get("l", defaults["l"]), "body": "VSS"}
    pmos = {"model": gate.get("pmos", defaults["pmos"]), "w": gate.get("wp", defaults["wp"]),
            "l": gate.get("l", defaults["l"]), "body": "VDD"}
    devices = []
    for finger in range(1, fingers + 1):
        tag = f"{name}_{finger}" if fingers > 1 else name
        if kind == "tg":
            chains = [(nmos, "N", [control[0]], inputs[0], False), (pmos, "P", [control[1]], inputs[0], False)]
        else:
            series_n = kind != "nor2"
            chains = [(nmos, "N", inputs, "VSS", not series_n), (pmos, "P", inputs, "VDD", series_n)]
        for spec, letter, gates, rail, parallel in chains:
            devices += network(tag, letter, spec, gates, output, rail, parallel)
    return devices


def network(tag, letter, spec, gates, output, rail, parallel):
    """Devices between output and rail, in parallel or in series from the output down."""
    devices = []
    if parallel:
        for index, gate in enumerate(gates, start=1):
            devices.append(device(tag, letter, index, spec, output, gate, rail))
        return devices
    top = output
    for index, gate in enumerate(gates, start=1):
        bottom = rail if index == len(gates) else f"{tag}_{letter}{index}".upper()
        devices.append(device(tag, letter, index, spec, top, gate, bottom))
        top = bottom
    return devices


def device(tag, letter, index, spec, drain, gate, source):
    name = f"M{tag}_{letter}{index}".upper()
    return Transistor(name, spec["model"], spec["w"], spec["l"], drain, gate, source, spec["body"])


def cell_devices(table):
    """Every transistor of a logic cell's sizing table, checked for its nets."""
    defaults = table["defaults"]
    gates = table["gate"]
    names = [gate["name"] for gate in gates]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"gate names {', '.join(repeated)} are used more than once")

    inputs, outputs = table["ports"]["inputs"], table["ports"]["outputs"]
    drivers = {}
    for gate in gates:
        if gate["output"] in inputs or gate["output"] in SUPPLIES:
            raise ValueError(f"gate {gate['name']} drives {gate['output']}, a port input or supply")
        drivers.setdefault(gate["output"], []).append(gate)

    # only transmission gates may share an output, whatever the order of the table
    for net, sharing in drivers.items():
        if len(sharing) > 1 and any(gate["kind"] != "tg" for gate in sharing):
            raise ValueError(f"gates {sharing[0]['name']} and {sharing[1]['name']} both drive {net}")
    driven = {net: sharing[0]["name"] for net, sharing in drivers.items()}

    devices = [transistor for gate in gates for transistor in expand(gate, defaults)]
    known = set(inputs) | set(driven) | set(SUPPLIES)
    for gate in gates:
        for net in list(gate["inputs"]) + list(gate.get("control", [])):
            if net not in known:
                raise ValueError(f"gate {gate['name']} reads {net}, which no port or gate drives")
    for net in outputs:
        if net not in driven:
            raise ValueError(f"output {net} is driven by no gate")
    read = {d.gate for d in devices} | {d.source for d in devices} | {d.drain for d in devices}
    for net in inputs:
        if net not in read:
            raise ValueError(f"input {net} is read by no gate")
    return devices
