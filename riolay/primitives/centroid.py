from dataclasses import dataclass, replace

from riolay.drawing import Drawing
from riolay.primitives.base import Primitive, check_count, size_text
from riolay.primitives.mos import (check_flags, check_size, common_centroid, enclose, finger_lines,
                                   unit_gates, unit_pairs, unit_strips)
from riolay.primitives.row import BUS_HEIGHT, TRUNK_WIDTH, RowPlan, draw_row, draw_trunk
from riolay.tech import LIBRARY, RULES as R, device, nm, snap_down, snap_up

LETTERS = "ABCD"
ROW_GAP = nm(0.3)
TRUNK_PITCH = TRUNK_WIDTH + R.met2_space


@dataclass(frozen=True)
class CommonCentroid(Primitive):
    """Two to four matched devices in rows of two-finger units about one centre.

    units gives the two-finger units of each device, A, B, C and D in order.
    pattern lists the rows from top to bottom, separated by "/". Without one,
    the units are split into the count of rows given (two by default) in an
    order that is symmetric about the array's centre. Devices share the source. With shared_gate they share one gate G,
    and otherwise each of two devices has its own, contacted above (A) and
    below (B) every row.
    """

    kind: str = "nfet_01v8"
    w: float = 1.0
    l: float = 1.0
    units: tuple = (4, 4)
    pattern: str = ""
    rows: int = 0
    shared_gate: bool = False
    dummies: bool = True
    ring: bool = True

    def __post_init__(self):
        check_size(self)
        if not isinstance(self.units, tuple):
            raise ValueError(f"units must be a tuple of unit counts, not {self.units!r}")
        low, high = LIBRARY["centroid_devices"]
        if not low <= len(self.units) <= high:
            raise ValueError(f"units must name {low} to {high} devices, not {self.units!r}")
        for index, count in enumerate(self.units):
            check_count(f"units[{index}]", count, LIBRARY["centroid_units"])
        if self.rows != 0:
            check_count("rows", self.rows, LIBRARY["centroid_rows"])
        if not isinstance(self.pattern, str):
            raise ValueError(f"pattern must be rows of letters separated by '/', not {self.pattern!r}")
        if not isinstance(self.shared_gate, bool):
            raise ValueError(f"shared_gate must be True or False, not {self.shared_gate!r}")
        check_flags(self)
        if not self.shared_gate and len(self.units) > 2:
            raise ValueError(f"shared_gate must be True for {len(self.units)} devices: "
                             f"a row has a gate strap above and below, two gates at most")
        if self.pattern:
            check_rows(self.pattern, self.letters, self.units, self.rows)
        else:
            self.check_default()
        rows = self.row_patterns
        fingers = 2 * len(rows[0])
        if fingers > LIBRARY["fingers"][1]:
            raise ValueError(f"rows = {len(rows)} gives rows of {fingers} fingers, more than the library's "
                             f"{LIBRARY['fingers'][1]}")

    def check_default(self):
        rows = self.rows or 2
        total = sum(self.units)
        if total % rows:
            raise ValueError(f"rows = {rows} does not divide the {total} units into rows of equal length")
        odd = [LETTERS[k] for k, count in enumerate(self.units) if count % 2]
        if len(odd) > 1:
            raise ValueError(f"units {self.units} give devices {', '.join(odd)} an odd count, and only one "
                             f"unit can sit at the centre: give a pattern")

    @property
    def letters(self):
        return LETTERS[:len(self.units)]

    @property
    def row_patterns(self):
        if self.pattern:
            return tuple(self.pattern.split("/"))
        rows = self.rows or 2
        # units in row-major order, mirrored through the centre
        order = common_centroid(self.units)
        length = len(order) // rows
        return tuple(order[k * length:(k + 1) * length] for k in range(rows))

    @property
    def spec(self):
        return device(self.kind)

    @property
    def name(self):
        counts = "x".join(str(count) for count in self.units)
        rows = "_".join(row.lower() for row in self.row_patterns)
        name = (f"centroid_{self.kind}_w{size_text(self.w)}_l{size_text(self.l)}_u{counts}"
                + ("_shared" if self.shared_gate else "") + f"_{rows}")
        return name + ("" if self.dummies else "_nodummies") + ("" if self.ring else "_bare")

    @property
    def drains(self):
        return {letter: f"D{letter}" for letter in self.letters}

    @property
    def gates(self):
        if self.shared_gate:
            return {letter: "G" for letter in self.letters}
        return {letter: f"G{letter}" for letter in self.letters}

    @property
    def ports(self):
        gates = tuple(dict.fromkeys(self.gates.values()))
        return tuple(self.drains.values()) + gates + ("S", "B")

    def lef_layers(self):
        return ("li1", "met1", "met2")

    def plans(self):
        """One row plan a pattern row, every net on the same side and level in each."""
        if self.shared_gate:
            sides = {"G": "top", "S": "bottom"}
            levels = {"G": 0, "S": 0}
        else:
            sides = {"GA": "top", "GB": "bottom", "S": "bottom"}
            levels = {"GA": 0, "GB": 0, "S": 1}
        for index, net in enumerate(self.drains.values()):
            sides[net] = "top"
            levels[net] = index + 1
        plans = []
        for row in self.row_patterns:
            strips = unit_strips(row, self.drains)
            gates = unit_gates(row, self.gates)
            present = set(strips) | set(gates)
            plans.append(RowPlan(nm(self.w), nm(self.l), strips, gates, sides,
                                 {net: level for net, level in levels.items() if net in present},
                                 self.dummies))
        return plans

    def dummy_row(self, plan, outward):
        """A row of dummies the length of an active row and its end dummies, all on the body.

        The gate strap lies on the outer side. Strips alternate between a bus
        on the inner side and one beyond the strap, so that the strap is
        contacted at every other strip, as in an active row.
        """
        fingers = len(plan.gates) + 2
        inner, outer = ("bottom", "top") if outward > 0 else ("top", "bottom")
        strips = tuple("B" if j % 2 == 0 else "BODY_OUTER" for j in range(fingers + 1))
        return RowPlan(plan.w, plan.l, strips, ("BODY_GATE",) * fingers,
                       {"B": inner, "BODY_GATE": outer, "BODY_OUTER": outer},
                       {"B": 0, "BODY_GATE": 0, "BODY_OUTER": 1}, False)

    def drawing(self):
        plans = self.plans()
        drawn = [draw_row(plan, f"row{index + 1}") for index, plan in enumerate(plans)]
        w = plans[0].w
        above = max(row.bbox()[3] for row, _ in drawn) - w
        below = -min(row.bbox()[1] for row, _ in drawn)
        pitch = above + below + w + ROW_GAP

        # active rows from the top down
        array = Drawing()
        pads = []
        count = len(plans)
        for index, (row, row_pads) in enumerate(drawn):
            dy = (count - 1 - index) * pitch
            array.add(row, 0, dy)
            pads += [(outward, x0, x1, cy + dy) for outward, x0, x1, cy in row_pads]
        if self.dummies:
            array.mark("array", "array", (0, 0, plans[0].width, (count - 1) * pitch + w), (nm(self.l),))

        # dummy rows above and below, finger for finger over the rows and their end dummies
        body = []
        if self.dummies:
            for outward, dy in ((1, count * pitch), (-1, -pitch)):
                row, _ = draw_row(self.dummy_row(plans[0], outward))
                row = Drawing([replace(r, net="B" if r.net in ("BODY_GATE", "BODY_OUTER") else r.net)
                               for r in row.rects])
                array.add(row, -plans[0].pitch, dy)
                body += [r.moved(-plans[0].pitch, dy) for r in row.net_rects("B", "met1")]

        # trunks to the right of the rows
        _, _, right, _ = array.bbox()
        x = right + R.met1_space + TRUNK_PITCH // 2
        for net in self.ports[:-1]:
            if sum(1 for r in array.net_rects(net, "met1") if r.y1 - r.y0 == BUS_HEIGHT) > 1:
                draw_trunk(array, net, snap_up(x))
                x += TRUNK_PITCH

        ring = enclose(array, self.spec, self.ring, pads, "array")
        if ring is not None:
            tie_to_ring(array, body, ring)
        for net in self.ports[:-1]:
            array.label(net, max(array.net_rects(net, "met1"), key=lambda r: (r.x1 - r.x0, r.y0)))
        return array.at_origin()

    def subckt_body(self):
        model = self.spec.model
        lines = []
        for row in self.row_patterns:
            lines += finger_lines(model, self.w, self.l, unit_pairs(row, self.drains, self.gates),
                                  start=len(lines))
        if self.dummies:
            plans = self.plans()
            for index, plan in enumerate(plans):
                for end, inner in enumerate((plan.strips[0], plan.strips[-1])):
                    lines.append(f"XD{2 * index + end} {inner} B S B {model} w={self.w:g} l={self.l:g}")
            fingers = 2 * (len(self.row_patterns[0]) + 1)
            lines += [f"XR{index} B B B B {model} w={self.w:g} l={self.l:g}" for index in range(2 * fingers)]
        return lines


def check_rows(pattern, letters, counts, rows):
    names = pattern.split("/")
    for row in names:
        if not row or any(ch not in letters for ch in row):
            raise ValueError(f"pattern must be rows of the letters {letters} separated by '/', "
                             f"not {pattern!r}")
    if len({len(row) for row in names}) != 1:
        raise ValueError(f"pattern {pattern!r} has rows of unequal length")
    for letter, count in zip(letters, counts):
        if pattern.count(letter) != count:
            raise ValueError(f"pattern {pattern!r} must hold {letter} {count} times, one for each unit")
    if rows and rows != len(names):
        raise ValueError(f"rows = {rows} does not match the {len(names)} rows of pattern {pattern!r}")


def tie_to_ring(drawing, buses, ring):
    """Run each bus of the dummy rows on met1 out to both sides of the ring."""
    x0, _, x1, _ = ring
    reach = snap_down(nm(0.34) // 2)
    for bus in buses:
        drawing.rect("met1", x0 - reach, bus.y0, bus.x0 + R.met1_width, bus.y1, "B")
        drawing.rect("met1", bus.x1 - R.met1_width, bus.y0, x1 + reach, bus.y1, "B")
