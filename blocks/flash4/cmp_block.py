from dataclasses import dataclass, replace
from pathlib import Path

from blocks.flash4.cell import Cell, load_sizes, renamed
from riolay.drawing import Drawing
from riolay.primitives import Mirror, Mos
from riolay.primitives.mos import enclose
from riolay.primitives.row import RowPlan, draw_row, draw_trunk
from riolay.tech import RULES as R, device, nm, snap_down

SIZES = Path(__file__).resolve().parents[2] / "schematics" / "cmp_block.toml"
FIRST_TAP = {"cmp_block_p": 16, "cmp_block_n": 17}

ROW_GAP = nm(0.5)
RING_GAP = nm(1.5)
RING_WIDTH = nm(0.34)

# Steering switches as one row a type: each switch is two fingers, and a
# channel's drain strip is shared by its switch to the mirror and to the dummy.
SWITCH_STRIPS = ("MIR", "DA", "DUM", "DA", "MIR", "DB", "DUM", "DB", "MIR")
SWITCH_GATES_N = ("SELA", "SELB", "SELB", "SELA", "SELB", "SELA", "SELA", "SELB")
SWITCH_GATES_P = tuple({"SELA": "SELB", "SELB": "SELA"}[gate] for gate in SWITCH_GATES_N)

# trunk places in the switch band, in um from the block's axis
SWITCH_TRUNKS = {"DA": -1.25, "SELA": -0.75, "SELB": -0.25, "MIR": 0.25, "DUM": 0.75, "DB": 1.25}

# The two input devices are rows of their own, offset to either side, so that
# no wire crosses the gate of a held input: a crossing couples the other
# channel's moving nets into the held sample.
INPUT_OFFSET = 3.5


@dataclass(frozen=True)
class CmpBlock(Cell):
    """A comparator block drawn from the sizing table of its schematic.

    PMOS mirror, dummy diode and p-type switches share one n-well ring above;
    n-type switches, the references and the two input devices share one p
    ring below.
    Every net between rows runs on a vertical met2 trunk.
    """

    cell: str = "cmp_block_p"
    sizes: Path = SIZES

    def __post_init__(self):
        if self.cell not in FIRST_TAP:
            raise ValueError(f"cell must be one of {', '.join(FIRST_TAP)}, not {self.cell!r}")

    @property
    def table(self):
        return load_sizes(self.sizes)

    @property
    def branches(self):
        return [b for b in self.table["branch"] if b["tap"] >= FIRST_TAP[self.cell]]

    @property
    def name(self):
        return self.cell

    @property
    def ports(self):
        count = len(self.branches)
        return (("INA", "INB", "SELA", "SELB") + tuple(f"REF{k}" for k in range(1, count + 1))
                + tuple(f"OUT{k}" for k in range(1, count + 1)) + ("VDD", "VSS"))

    def mirror(self):
        """The mirror row, each output's units together beside the diode.

        Outputs alternate right and left of the diode in branch order, so each
        output bus is only as long as its own units.
        """
        spec = self.table["mirror"]
        ratios = (self.table["diode"]["units"],) + tuple(b["mirror_units"] for b in self.branches)
        letters = "ABCDEFGHIJ"
        right = "".join(letters[k] * ratios[k] for k in range(1, len(ratios), 2))
        left = "".join(letters[k] * ratios[k] for k in range(2, len(ratios), 2))
        pattern = left[::-1] + "A" * ratios[0] + right
        return Mirror(spec["model"], w=spec["w"], l=spec["l"], ratios=ratios, pattern=pattern)

    def out_trunks(self, plan):
        """Trunk places of the outputs in nm from the row's left end: the middle of each output's units."""
        places = {}
        for k in range(1, len(self.branches) + 1):
            strips = [plan.strip_center(j) for j, net in enumerate(plan.strips) if net == f"D{k}"]
            places[f"OUT{k}"] = snap_down((strips[0] + strips[-1]) // 2)
        return places

    def drawing(self):
        sizes = self.table
        mirror_spec = sizes["mirror"]
        fingers = mirror_spec.get("fingers", 1)

        # pmos rows, centred on the block's axis
        mirror = self.mirror()
        mirror_plan = spaced_drains(mirror.plan())
        shift = snap_down(-(mirror_plan.width // 2))
        outs = {net: x + shift for net, x in self.out_trunks(mirror_plan).items()}
        mirror_nets = {"D0": "MIR", "S": "VDD", "B": "VDD"}
        mirror_nets.update({f"D{k}": f"OUT{k}" for k in range(1, len(self.branches) + 1)})
        diode = Mos(mirror_spec["model"], w=mirror_spec["w"], l=mirror_spec["l"],
                    fingers=fingers * sizes["diode"]["units"], dummies=True)
        pmos_rows = [
            (mirror_plan, "mirror", mirror_nets, 0),
            (diode.plan(), "dummy_diode", {"D": "DUM", "G": "DUM", "S": "VDD", "B": "VDD"}, 0),
            (switch_plan(sizes["switch_p"], SWITCH_GATES_P), "switch_p", {}, 0),
        ]

        # nmos rows: switches, references in branch order, then the two inputs
        switch_n = sizes["switch_n"]
        inputs = sizes["input"]
        nmos_rows = []
        for k, branch in enumerate(self.branches, start=1):
            reference = Mos(sizes["reference"]["model"], w=branch.get("reference_w", sizes["reference"]["w"]),
                            l=sizes["reference"]["l"], fingers=branch["reference_units"], dummies=True)
            nmos_rows.append((spaced_drains(reference.plan()), f"reference{k}",
                              {"D": f"OUT{k}", "G": f"REF{k}", "S": "VSS", "B": "VSS"}, outs[f"OUT{k}"]))
        single = spaced_drains(Mos(inputs["model"], w=inputs["w"], l=inputs["l"], fingers=inputs["units"],
                                   dummies=True).plan())
        offset = nm(INPUT_OFFSET)
        nmos_rows.append((single, "input_b", {"D": "DB", "G": "INB", "S": "VSS", "B": "VSS"}, offset))
        nmos_rows.append((single, "input_a", {"D": "DA", "G": "INA", "S": "VSS", "B": "VSS"}, -offset))

        # nmos group, built downwards from y = 0
        nmos = Drawing()
        top = place(nmos, switch_plan(switch_n, SWITCH_GATES_N), "switch_n", {}, 0, 0)
        enclose(nmos, device(switch_n["model"]), False, [])
        nmos = ringed(nmos, nmos_rows, device(inputs["model"]), "input_reference", "VSS", top - ROW_GAP)

        # pmos group, built upwards from y = 0
        pmos = ringed(Drawing(), reversed(pmos_rows), device(mirror_spec["model"]), "mirror", "VDD", 0,
                      upwards=True)

        block = stacked(nmos, pmos)

        # trunks and labels
        for net, place_um in SWITCH_TRUNKS.items():
            draw_trunk(block, net, nm(place_um))
        for net, x in outs.items():
            draw_trunk(block, net, x)
        self.label_ports(block)
        return block.at_origin()

    def lef_layers(self):
        return ("li1", "met1", "met2")


def stacked(nmos, pmos):
    """The PMOS group placed a ring gap above the NMOS group, in one drawing."""
    block = Drawing()
    block.add(nmos)
    _, _, _, nmos_top = nmos.bbox()
    _, pmos_y0, _, _ = pmos.bbox()
    block.add(pmos, 0, nmos_top + RING_GAP - pmos_y0)
    return block


def spaced_drains(plan):
    """The plan with a free bus level between the gate bus and the drain buses above it.

    The gap cuts the side coupling from each drain into the gate, which the
    full swing of an output would otherwise kick.
    """
    levels = {net: level + 1 if plan.sides[net] == "top" and level > 0 else level
              for net, level in plan.levels.items()}
    return replace(plan, levels=levels)


def switch_plan(spec, gates):
    strips = {"MIR": "top", "DUM": "top", "DA": "bottom", "DB": "bottom"}
    sides = {**strips, gates[0]: "top", gates[1]: "bottom"}
    levels = {gates[0]: 0, gates[1]: 0, "MIR": 1, "DUM": 2, "DA": 1, "DB": 2}
    return RowPlan(nm(spec["w"]), nm(spec["l"]), SWITCH_STRIPS, gates, sides, levels, False)


def place(target, plan, name, nets, middle, top):
    """Draw a row centred on middle (nm) with its top edge at top; return its bottom edge."""
    row, _ = draw_row(plan, name)
    row = renamed(row, nets)
    x0, y0, x1, y1 = row.bbox()
    dx = snap_down(middle - plan.width // 2)
    target.add(row, dx, top - y1)
    return top - (y1 - y0)


def place_row(target, plan, name, nets, middle, edge, upwards=False):
    """Draw a row centred on middle (nm) below edge, or above it.

    Returns the far edge, the dummy bars and the source buses.
    """
    row, bars = draw_row(plan, name)
    row = renamed(row, nets)
    x0, y0, x1, y1 = row.bbox()
    dx = snap_down(middle - plan.width // 2)
    dy = edge - y0 + ROW_GAP if upwards else edge - y1 - ROW_GAP
    target.add(row, dx, dy)
    bars = [(outward, bar_x0 + dx, bar_x1 + dx, cy + dy) for outward, bar_x0, bar_x1, cy in bars]
    supply = nets.get("S")
    sources = [r.moved(dx, dy) for r in row.net_rects(supply, "met1")] if supply in ("VDD", "VSS") else []
    far = y1 + dy if upwards else y0 + dy
    return far, bars, sources


def ringed(group, rows, spec, name, supply, edge, upwards=False):
    """Rows stacked from edge, closed in a ring of the body's tap, their sources tied to it."""
    bars, sources = [], []
    for plan, row_name, nets, middle in rows:
        edge, row_bars, source = place_row(group, plan, row_name, nets, middle, edge, upwards)
        bars += row_bars
        sources += source
    ring = enclose(group, spec, True, bars, name)
    group = renamed(group, {"B": supply})
    connect_sources(group, sources, ring, supply)
    return group


def connect_sources(drawing, buses, ring, net):
    """Run each source bus on met1 out to both sides of the ring."""
    x0, _, x1, _ = ring
    reach = snap_down(RING_WIDTH // 2)
    for bus in buses:
        drawing.rect("met1", x0 - reach, bus.y0, bus.x0 + R.met1_width, bus.y1, net)
        drawing.rect("met1", bus.x1 - R.met1_width, bus.y0, x1 + reach, bus.y1, net)
