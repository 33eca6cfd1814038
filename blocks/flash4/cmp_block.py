import importlib.util
from dataclasses import dataclass, replace
from pathlib import Path

from blocks.flash4.cell import Cell, load_sizes, renamed
from riolay.drawing import Drawing
from riolay.primitives import Mirror, Mos
from riolay.primitives.mos import enclose
from riolay.primitives.row import TRUNK_WIDTH, RowPlan, draw_row, draw_trunk
from riolay.tech import RULES as R, device, nm, snap_down

SIZES = Path(__file__).resolve().parents[2] / "schematics" / "cmp_block.toml"
TRIM = SIZES.with_name("trim.py")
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

# the trim's source switches sit clear of every trunk that runs the block's height
SWITCH_CLEARANCE = nm(2.0)
SWITCH_ROW_GAP = nm(1.0)
TRUNK_CLEARANCE = nm(0.4)


def load_trim():
    """The schematic's parser of the trim rows, so that both sides read the table alike."""
    spec = importlib.util.spec_from_file_location("trim", TRIM)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load_trim()


@dataclass(frozen=True)
class CmpBlock(Cell):
    """A comparator block drawn from the sizing table of its schematic.

    PMOS mirror, dummy diode and p-type switches share one n-well ring above;
    n-type switches, the references and the two input devices share one p
    ring below. Above the n-well ring, each branch's trim rows, their
    source switches and the branch's clamp have a p ring of their own, the
    first branch lowest. Every net between rows runs on a vertical met2 trunk.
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
    def trim_gate(self):
        """The port of the ladder tap that every trim finger's gate takes."""
        return trim.tap_port(self.table["trim"]["tap"], FIRST_TAP[self.cell])

    @property
    def clamp_gate(self):
        """The port of the clamps' gate tap, or REF1 where the block does not take that tap."""
        return trim.tap_port(self.table["clamp"]["tap"], FIRST_TAP[self.cell])

    @property
    def ports(self):
        count = len(self.branches)
        bits = self.table["trim"]["bits"]
        return (("INA", "INB", "SELA", "SELB") + tuple(f"REF{k}" for k in range(1, count + 1))
                + tuple(f"TR{k}_{j}" for k in range(1, count + 1) for j in range(bits))
                + tuple(f"OUT{k}" for k in range(1, count + 1)) + ("VDD", "VSS"))

    def trim_rows(self):
        table = self.table["trim"]
        return trim.parse_rows(table["rows"], table["bits"], table["unit_bit"], table["unit_length"])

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
                            l=branch.get("reference_l", sizes["reference"]["l"]),
                            fingers=branch["reference_units"], dummies=True)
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

        # trunks of the tapped gates and of VDD up to the trim groups
        trunks = [nm(place) for place in SWITCH_TRUNKS.values()] + list(outs.values())
        gates = {self.trim_gate: self.tap_trunk(outs, trunks)}
        if self.clamp_gate not in gates:
            gates[self.clamp_gate] = self.tap_trunk(outs, trunks + list(gates.values()), self.clamp_gate)
        trunks += gates.values()
        x0, _, x1, _ = pmos.bbox(("tap",))
        supply = supply_trunk(trunks, x0 + RING_WIDTH + TRUNK_WIDTH, x1 - RING_WIDTH - TRUNK_WIDTH)

        # trim groups, each above the last
        rings = [nmos.bbox(("tap",))]
        switches = switch_rows(sizes["trim_switch"])
        switch_x = max(trunks + [supply]) + SWITCH_CLEARANCE
        for k, branch in enumerate(self.branches, start=1):
            group = self.trim_group(k, branch, switches, switch_x, outs[f"OUT{k}"], supply)
            dy = lift(block, group)
            block.add(group, 0, dy)
            x0, y0, x1, y1 = group.bbox(("tap",))
            rings.append((x0, y0 + dy, x1, y1 + dy))
        tie_rings(block, rings)

        # trunks and labels
        for net, place_um in SWITCH_TRUNKS.items():
            draw_trunk(block, net, nm(place_um))
        for net, x in outs.items():
            draw_trunk(block, net, x)
        for net, x in gates.items():
            draw_trunk(block, net, x)
        draw_trunk(block, "VDD", supply)
        drains = switch_trunks(switches, switch_x)
        for k in range(1, len(self.branches) + 1):
            for j, x in drains.items():
                draw_trunk(block, f"T{k}_{j}", x)

        # The VDD trunk lands on each source bus of the n-well group and on
        # both runs of that bus out to the ring, which lie at one height, so
        # drop the repeated vias.
        block.rects = list(dict.fromkeys(block.rects))
        self.label_ports(block)
        return block.at_origin()

    def tap_trunk(self, outs, trunks, gate=None):
        """Place of a tap's trunk, the trim tap's unless gate names another.

        The trunk runs between its reference's output trunk and the next one in.
        """
        gate = gate or self.trim_gate
        tapped = outs[gate.replace("REF", "OUT")]
        inner = [x for x in trunks if abs(x) < abs(tapped) and (x < 0) == (tapped < 0)]
        neighbour = max(inner, key=abs) if inner else 0
        place = snap_down((tapped + neighbour) // 2)
        if min(abs(place - x) for x in trunks) < TRUNK_CLEARANCE + TRUNK_WIDTH:
            raise ValueError(f"{self.cell}: no room for the trunk of {gate} beside {trunks}")
        return place

    def trim_group(self, k, branch, switches, switch_x, out_x, supply_x):
        """A branch's trim rows above its source switches and clamp, in a p ring of their own.

        The switches are rows of one or two bits side by side from switch_x,
        their diffusions level, so that their source buses line up and one
        met1 line ties them all to the ring. The clamp sits level with them
        among the trunks, its source strip under the output's trunk at out_x
        and its drain strip on the side of the VDD trunk at supply_x.
        """
        group = Drawing()
        names = {}
        for j in range(self.table["trim"]["bits"]):
            names.update({f"T{j}": f"T{k}_{j}", f"G{j}": f"TR{k}_{j}"})

        # source switches
        sources = []
        x = switch_x
        for plan in switches:
            row, _ = draw_row(plan, "trim_switch")
            row = renamed(row, names)
            group.add(row, x - plan.strip_center(0), 0)
            sources += [r.moved(x - plan.strip_center(0), 0) for r in row.net_rects("VSS", "met1")]
            x += plan.width + SWITCH_ROW_GAP
        enclose(group, device(self.table["trim_switch"]["model"]), False, [])

        # clamp
        clamp = self.table["clamp"]
        plan = clamp_plan(clamp, self.clamp_gate, f"OUT{k}", out_x < supply_x)
        row, _ = draw_row(plan, f"clamp{k}")
        enclose(row, device(clamp["model"]), False, [])
        group.add(row, out_x - plan.strip_center(plan.strips.index(f"OUT{k}")), 0)

        # trim rows above, the last row lowest; the strips carry block nets
        # already, and S only names the source whose buses place_row returns
        edge = group.bbox()[3]
        bars = []
        rows = list(enumerate(self.trim_rows(), start=1))
        for number, row in reversed(rows):
            strips = tuple(None if strip is None else net
                           for strip, net in zip(row.strips, trim.nets(row, k, number)))
            gates = tuple(self.trim_gate if gate == "TRIM" else "VSS" for gate in row.gates)
            plan = trim_plan(branch, trim.finger_length(branch["trim_l"], row), strips, gates, self.trim_gate)
            edge, row_bars, source = place_row(group, plan, f"trim{k}_{number}", {"S": "VSS"}, 0, edge,
                                               upwards=True)
            bars += row_bars
            sources += source
        ring = enclose(group, device(self.table["trim"]["model"]), True, bars, f"trim{k}")
        group = renamed(group, {"B": "VSS"})
        connect_sources(group, sources, ring, "VSS")
        return group

    def lef_layers(self):
        return ("li1", "met1", "met2")


def trim_plan(branch, length, strips, gates, trim_gate):
    """A matched row of trim fingers, each length um long.

    The trim tap's strap lies above the row and the strap of any finger that
    is off below it, on the source bus. The strip nets alternate below and
    above in the order they first appear.
    """
    sides = {trim_gate: "top", "VSS": "bottom"}
    levels = {trim_gate: 0, "VSS": 0}
    depth = {"top": 0, "bottom": 0}
    for net in dict.fromkeys(strip for strip in strips if strip is not None):
        side = "bottom" if depth["bottom"] <= depth["top"] else "top"
        depth[side] += 1
        sides[net], levels[net] = side, depth[side]
    return RowPlan(nm(branch["trim_w"]), nm(length), strips, gates, sides, levels,
                   True, dummy_net="VSS", source="VSS")


def clamp_plan(spec, gate, out, out_first):
    """A branch's clamp, one finger from VDD to its output.

    The gate strap lies above the row with its contact over the drain, the
    source's bus above the strap and the drain's bus below the row, one level
    above the switches' source line.
    """
    if device(spec["model"]).polarity != "n":
        raise ValueError(f"the clamp must be an NMOS inside the trim ring, not {spec['model']}")
    strips = (out, "VDD") if out_first else ("VDD", out)
    sides = {gate: "top", out: "top", "VDD": "bottom"}
    levels = {gate: 0, out: 1, "VDD": 1}
    return RowPlan(nm(spec["w"]), nm(spec["l"]), strips, (gate,), sides, levels, False)


def supply_trunk(trunks, left, right):
    """Place of the VDD trunk: the middle of the widest gap between trunks from left to right.

    Of equal gaps the one nearest the block's axis is taken.
    """
    inside = sorted(x for x in trunks if left <= x <= right)
    bounds = [left] + inside + [right]
    gaps = [(b - a, -abs(a + b), snap_down((a + b) // 2)) for a, b in zip(bounds, bounds[1:])]
    place = max(gaps)[2]
    if min(abs(place - x) for x in trunks) < TRUNK_CLEARANCE + TRUNK_WIDTH:
        raise ValueError(f"no room for the VDD trunk between {left} and {right} beside {trunks}")
    return place


def switch_rows(spec):
    """Rows of the trim's source switches, in placeholder nets T<j> and G<j>.

    Two neighbouring bits of one width share a row, T<a> VSS T<b>, the first
    bit's gate strapped above and the second's below; any other bit has a row
    of its own.
    """
    widths = spec["w"]
    plans = []
    first = 0
    while first < len(widths):
        pair = first + 1 < len(widths) and widths[first + 1] == widths[first]
        strips = (f"T{first}", "VSS") + ((f"T{first + 1}",) if pair else ())
        gates = (f"G{first}",) + ((f"G{first + 1}",) if pair else ())
        sides = {"VSS": "bottom", f"G{first}": "top", f"T{first}": "bottom"}
        levels = {"VSS": 2, f"G{first}": 0, f"T{first}": 1}
        if pair:
            sides.update({f"G{first + 1}": "bottom", f"T{first + 1}": "top"})
            levels.update({f"G{first + 1}": 0, f"T{first + 1}": 1})
        plans.append(RowPlan(nm(widths[first]), nm(spec["l"]), strips, gates, sides, levels, False))
        first += 2 if pair else 1
    return plans


def switch_trunks(plans, switch_x):
    """Trunk places of the switch drains, over the first strip of each."""
    places = {}
    x = switch_x
    for plan in plans:
        for index, net in enumerate(plan.strips):
            if net != "VSS" and int(net[1:]) not in places:
                places[int(net[1:])] = x - plan.strip_center(0) + plan.strip_center(index)
        x += plan.width + SWITCH_ROW_GAP
    return places


def stacked(nmos, pmos):
    """The PMOS group placed a ring gap above the NMOS group, in one drawing."""
    block = Drawing()
    block.add(nmos)
    block.add(pmos, 0, lift(nmos, pmos))
    return block


def lift(lower, upper):
    """The shift that puts upper a ring gap above lower."""
    return lower.bbox()[3] + RING_GAP - upper.bbox()[1]


def tie_rings(block, rings):
    """Join the p rings on met1 along a line left of them all, each at its bottom side.

    Each ring ties its own group's body, but the rings of the trim groups meet
    the NMOS ring only through this line, which passes the n-well group.
    """
    left = min(ring[0] for ring in rings) - RING_GAP
    bottom = min(ring[1] for ring in rings)
    top = max(ring[3] for ring in rings)
    block.rect("met1", left, bottom, left + RING_WIDTH, top, "VSS")
    for x0, y0, _, _ in rings:
        block.rect("met1", left, y0, x0 + RING_WIDTH, y0 + RING_WIDTH, "VSS")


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
