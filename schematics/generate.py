#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

from gates import cell_devices
from trim import finger_length, nets, parse_rows, tap_port

HERE = Path(__file__).resolve().parent
VERSION = "xschem version=3.4.5 file_version=1.2"
FIRST_TAP = {"cmp_block_p": 16, "cmp_block_n": 17}
LOGIC = ("clock_gen", "tap_select")

# pin offsets of the kit's MOS symbols, unrotated
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
STEP = 160


# pin offsets of the kit's precision resistor and MIM capacitor symbols, unrotated
RESISTOR_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAPACITOR_PINS = {"c0": (0, -30), "c1": (0, 30)}


class Sheet:
    def __init__(self, cell, table="cmp_block.toml"):
        self.cell = cell
        self.lines = [
            f"v {{{VERSION} written by schematics/generate.py from schematics/{table}}}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
        ]
        self.labels = 0

    def place(self, model, x, y, attributes, pins, nets):
        """One of the kit's symbols, with a label on each pin."""
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net)

    def device(self, name, spec, x, y, nets):
        model = spec["model"]
        pins = PMOS_PINS if model.startswith("pfet") else NMOS_PINS
        self.place(model, x, y, f"name={name} W={spec['w']} L={spec['l']} nf=1 mult=1 model={model} spiceprefix=X",
                   pins, nets)

    def resistor(self, name, spec, x, y, nets):
        model = f"{spec['model']}_{spec['width']:g}".replace(".", "p")
        self.place(model, x, y, f"name={name} L={spec['length']:g} model={model} spiceprefix=X mult=1",
                   RESISTOR_PINS, nets)

    def capacitor(self, name, side, x, y, nets):
        self.place("cap_mim_m3_1", x, y, f"name={name} model=cap_mim_m3_1 W={side:g} L={side:g} MF=1 spiceprefix=X",
                   CAPACITOR_PINS, nets)

    def unit(self, name, spec, x, y, nets):
        """One unit as its fingers, each its own device as drawn, side by side."""
        fingers = spec.get("fingers", 1)
        if fingers == 1:
            self.device(name, spec, x, y, nets)
            return
        for finger in range(fingers):
            self.device(f"{name}_{finger + 1}", spec, x + STEP * finger // fingers, y, nets)

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def pin(self, kind, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")


def ports(count, bits):
    inputs = ["INA", "INB", "SELA", "SELB"] + [f"REF{k}" for k in range(1, count + 1)]
    inputs += [f"TR{k}_{j}" for k in range(1, count + 1) for j in range(bits)]
    outputs = [f"OUT{k}" for k in range(1, count + 1)]
    return inputs, outputs, ["VDD", "VSS"]


def schematic(cell, sizes):
    branches = [b for b in sizes["branch"] if b["tap"] >= FIRST_TAP[cell]]
    trim = sizes["trim"]
    inputs, outputs, supplies = ports(len(branches), trim["bits"])
    rows = parse_rows(trim["rows"], trim["bits"], trim["unit_bit"], trim["unit_length"])
    trim_gate = tap_port(trim["tap"], FIRST_TAP[cell])
    clamp_gate = tap_port(sizes["clamp"]["tap"], FIRST_TAP[cell])
    sheet = Sheet(cell)

    # ports
    for row, net in enumerate(inputs):
        sheet.pin("ipin", -400, 40 * row, net)
    for row, net in enumerate(outputs):
        sheet.pin("opin", -300, 40 * row, net)
    for row, net in enumerate(supplies):
        sheet.pin("iopin", -200, 40 * row, net)

    # input devices
    units = sizes["input"]["units"]
    for column, (name, gate, drain) in enumerate([("MINA", "INA", "DA"), ("MINB", "INB", "DB")]):
        for unit in range(units):
            sheet.device(f"{name}{unit + 1}", sizes["input"], STEP * (column * units + unit), 600,
                         {"D": drain, "G": gate, "S": "VSS", "B": "VSS"})

    # steering switches, the holding channel's drain to the diode
    steering = [("MSWA", "DA", "MIR", "A"), ("MSWAD", "DA", "DUM", "B"),
                ("MSWB", "DB", "MIR", "B"), ("MSWBD", "DB", "DUM", "A")]
    other = {"A": "B", "B": "A"}
    for column, (name, source, drain, channel) in enumerate(steering):
        sheet.unit(name + "N", sizes["switch_n"], STEP * column, 400,
                   {"D": drain, "G": "SEL" + channel, "S": source, "B": "VSS"})
        sheet.unit(name + "P", sizes["switch_p"], STEP * column, 300,
                   {"D": drain, "G": "SEL" + other[channel], "S": source, "B": "VDD"})

    # mirror diode and its matched dummy
    for unit in range(sizes["diode"]["units"]):
        for row, net in enumerate(["MIR", "DUM"]):
            sheet.unit(f"M{net}{unit + 1}", sizes["mirror"], STEP * unit, 200 * row - 200,
                       {"D": net, "G": net, "S": "VDD", "B": "VDD"})

    # branches
    x = STEP * (max(4, sizes["diode"]["units"]) + 1)
    for k, branch in enumerate(branches, start=1):
        for unit in range(branch["mirror_units"]):
            sheet.unit(f"MP{k}_{unit + 1}", sizes["mirror"], x + STEP * unit, 800,
                       {"D": f"OUT{k}", "G": "MIR", "S": "VDD", "B": "VDD"})
        reference = reference_spec(sizes, branch)
        for unit in range(branch["reference_units"]):
            sheet.device(f"MN{k}_{unit + 1}", reference, x + STEP * unit, 1000,
                         {"D": f"OUT{k}", "G": f"REF{k}", "S": "VSS", "B": "VSS"})
        x += STEP * (max(branch["mirror_units"], branch["reference_units"]) + 1)

    # trim fingers of each branch and the source switches of each bit
    y = 1200
    for k, branch in enumerate(branches, start=1):
        for number, row in enumerate(rows, start=1):
            names = nets(row, k, number)
            finger = trim_spec(sizes, branch, row)
            for index, gate in enumerate(row.gates):
                sheet.device(f"MT{k}_{number}_{index + 1}", finger, STEP * index, y,
                             {"D": names[index], "G": trim_gate if gate == "TRIM" else "VSS",
                              "S": names[index + 1], "B": "VSS"})
            y += 100
        sheet.device(f"MK{k}", sizes["clamp"], STEP * 8, y - 100,
                     {"D": "VDD", "G": clamp_gate, "S": f"OUT{k}", "B": "VSS"})
        for j, width in enumerate(sizes["trim_switch"]["w"]):
            switch = {"model": sizes["trim_switch"]["model"], "w": width, "l": sizes["trim_switch"]["l"]}
            sheet.device(f"MS{k}_{j}", switch, STEP * j, y,
                         {"D": f"T{k}_{j}", "G": f"TR{k}_{j}", "S": "VSS", "B": "VSS"})
        y += 100

    # end dummies of each matched row as drawn, gate on the body and outer
    # strip on the source; a row of odd fingers ends on its drain at the right
    matched = [("MIR", sizes["mirror"], "VDD", "VDD"), ("DUM", sizes["mirror"], "VDD", "VDD"),
               ("INA", sizes["input"], "VSS", "VSS"), ("INB", sizes["input"], "VSS", "VSS")]
    for k, branch in enumerate(branches, start=1):
        right = f"OUT{k}" if branch["reference_units"] % 2 else "VSS"
        matched.append((f"N{k}", reference_spec(sizes, branch), "VSS", right))
        for number, row in enumerate(rows, start=1):
            names = nets(row, k, number)
            matched.append((f"T{k}_{number}", trim_spec(sizes, branch, row), names[0], names[-1]))
    for row, (name, spec, left, right) in enumerate(matched):
        supply = "VDD" if spec["model"].startswith("pfet") else "VSS"
        for index, drain in enumerate((left, right)):
            sheet.device(f"MDUMMY_{name}_{index + 1}", spec, STEP * index, y + 100 * row,
                         {"D": drain, "G": supply, "S": supply, "B": supply})
    return "\n".join(sheet.lines) + "\n"


def reference_spec(sizes, branch):
    """The fixed part of a branch's reference, one unit."""
    return {**sizes["reference"], "w": branch.get("reference_w", sizes["reference"]["w"]),
            "l": branch.get("reference_l", sizes["reference"]["l"])}


def trim_spec(sizes, branch, row):
    """One finger of a branch's trim row."""
    return {"model": sizes["trim"]["model"], "w": branch["trim_w"], "l": finger_length(branch["trim_l"], row)}


def ladder_schematic(sizes):
    """The string from VSS to VDD, a unit a device, a shorted dummy at each end, and each tap's MIM units."""
    units, taps, decoupling = sizes["units"], sizes["taps"], sizes["decoupling"]
    if decoupling["model"] != "cap_mim_m3_1":
        raise ValueError(f"ladder.toml: decoupling model must be cap_mim_m3_1, not {decoupling['model']!r}")
    sheet = Sheet("ladder", "ladder.toml")
    outputs = [f"TAP{node}" for node in taps]
    for row, net in enumerate(outputs):
        sheet.pin("opin", -300, 40 * row, net)
    for row, net in enumerate(("VDD", "VSS")):
        sheet.pin("iopin", -200, 40 * row, net)

    def node(number):
        if number == 0:
            return "VSS"
        if number == units:
            return "VDD"
        return f"TAP{number}" if number in taps else f"N{number}"

    for k in range(1, units + 1):
        sheet.resistor(f"R{k}", sizes["unit"], STEP * k, 0, {"P": node(k - 1), "M": node(k), "B": "VSS"})
    for index, x in enumerate((0, STEP * (units + 1)), start=1):
        sheet.resistor(f"RDUMMY{index}", sizes["unit"], x, 0, {"P": "VSS", "M": "VSS", "B": "VSS"})
    for row, tap in enumerate(taps):
        for unit in range(decoupling["units"]):
            sheet.capacitor(f"C{tap}_{unit + 1}", decoupling["side"], STEP * unit, 200 + 100 * row,
                            {"c0": f"TAP{tap}", "c1": "VSS"})
    return "\n".join(sheet.lines) + "\n"


def track_hold_schematic(sizes):
    """One side: transmission gates from VIN and from CALREF to HOLD, and half-size dummies on HOLD.

    Each row runs its input, HOLD, HOLD, its input, so its dummy finger sits
    between the two switch fingers, and any end dummies are off devices on
    its input. A table [hold] adds one MIM unit from HOLD to VSS.
    """
    for kind in ("n", "p"):
        if sizes[f"calibration_{kind}"] != sizes[f"switch_{kind}"]:
            raise ValueError(f"calibration_{kind} differs from switch_{kind}, "
                             "so the two paths would leave unequal charge on HOLD")
    sheet = Sheet("track_hold", "track_hold.toml")
    for row, net in enumerate(("VIN", "CALREF", "PHI", "PHIB", "CPHI", "CPHIB")):
        sheet.pin("ipin", -400, 40 * row, net)
    sheet.pin("opin", -300, 0, "HOLD")
    for row, net in enumerate(("VDD", "VSS")):
        sheet.pin("iopin", -200, 40 * row, net)

    rows = [("N", sizes["switch_n"], "VIN", "PHI", "PHIB", "VSS"),
            ("P", sizes["switch_p"], "VIN", "PHIB", "PHI", "VDD"),
            ("CN", sizes["calibration_n"], "CALREF", "CPHI", "CPHIB", "VSS"),
            ("CP", sizes["calibration_p"], "CALREF", "CPHIB", "CPHI", "VDD")]
    for number, (kind, spec, source, gate, dummy_gate, body) in enumerate(rows):
        y = 200 * number
        finger = {**spec, "fingers": 1}
        for index in range(spec["fingers"]):
            sheet.device(f"M{kind}{index + 1}", finger, STEP * index, y,
                         {"D": "HOLD", "G": gate, "S": source, "B": body})
        x = STEP * spec["fingers"]
        sheet.device(f"MD{kind}", finger, x, y, {"D": "HOLD", "G": dummy_gate, "S": "HOLD", "B": body})
        if spec["end_dummies"]:
            for index in range(2):
                sheet.device(f"MDUMMY_{kind}_{index + 1}", finger, x + STEP * (index + 1), y,
                             {"D": source, "G": body, "S": body, "B": body})
    if "hold" in sizes:
        sheet.capacitor("C1", sizes["hold"]["side"], 0, 800, {"c0": "HOLD", "c1": "VSS"})
    return "\n".join(sheet.lines) + "\n"


def logic_schematic(cell, table):
    """A logic cell's transistors from its gate table, ten to a row."""
    sheet = Sheet(cell, f"{cell}.toml")
    ports = table["ports"]
    for row, net in enumerate(ports["inputs"]):
        sheet.pin("ipin", -400, 40 * row, net)
    for row, net in enumerate(ports["outputs"]):
        sheet.pin("opin", -300, 40 * row, net)
    for row, net in enumerate(("VDD", "VSS")):
        sheet.pin("iopin", -200, 40 * row, net)
    for index, transistor in enumerate(cell_devices(table)):
        spec = {"model": transistor.model, "w": transistor.w, "l": transistor.l}
        sheet.device(transistor.name, spec, STEP * (index % 10), 200 * (index // 10),
                     {"D": transistor.drain, "G": transistor.gate, "S": transistor.source, "B": transistor.body})
    return "\n".join(sheet.lines) + "\n"


def symbol(inputs, outputs):
    height = 20 * (max(len(inputs), len(outputs)) + 1)
    lines = [
        f"v {{{VERSION} written by schematics/generate.py}}",
        "G {}",
        f"K {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}}",
        "V {}", "S {}", "E {}",
        f"B 4 -80 -20 80 {height}" + " {}",
        f"T {{@symname}} -60 {height + 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} -60 -60 0 0 0.3 0.3 {{}}",
    ]
    for row, net in enumerate(inputs):
        y = 20 * row
        lines.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={net} dir=in}}")
        lines.append(f"L 4 -120 {y} -80 {y} {{}}")
        lines.append(f"T {{{net}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
    for row, net in enumerate(outputs):
        y = 20 * row
        lines.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={net} dir=out}}")
        lines.append(f"L 4 80 {y} 120 {y} {{}}")
        lines.append(f"T {{{net}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append("B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}")
    lines.append("L 4 0 -60 0 -20 {}")
    lines.append(f"B 5 -2.5 {height + 37.5} 2.5 {height + 42.5} {{name=VSS dir=inout}}")
    lines.append(f"L 4 0 {height} 0 {height + 40} {{}}")
    return "\n".join(lines) + "\n"


def main(folder=HERE):
    sizes = tomllib.loads((HERE / "cmp_block.toml").read_text())
    for cell in FIRST_TAP:
        count = sum(1 for b in sizes["branch"] if b["tap"] >= FIRST_TAP[cell])
        (Path(folder) / f"{cell}.sch").write_text(schematic(cell, sizes))
        (Path(folder) / f"{cell}.sym").write_text(symbol(*ports(count, sizes["trim"]["bits"])[:2]))
    ladder = tomllib.loads((HERE / "ladder.toml").read_text())
    (Path(folder) / "ladder.sch").write_text(ladder_schematic(ladder))
    (Path(folder) / "ladder.sym").write_text(symbol([], [f"TAP{node}" for node in ladder["taps"]]))
    track_hold = tomllib.loads((HERE / "track_hold.toml").read_text())
    (Path(folder) / "track_hold.sch").write_text(track_hold_schematic(track_hold))
    (Path(folder) / "track_hold.sym").write_text(symbol(["VIN", "CALREF", "PHI", "PHIB", "CPHI", "CPHIB"], ["HOLD"]))
    for cell in LOGIC:
        table = tomllib.loads((HERE / f"{cell}.toml").read_text())
        (Path(folder) / f"{cell}.sch").write_text(logic_schematic(cell, table))
        (Path(folder) / f"{cell}.sym").write_text(symbol(table["ports"]["inputs"], table["ports"]["outputs"]))


if __name__ == "__main__":
    main(*sys.argv[1:])
