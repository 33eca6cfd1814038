from dataclasses import dataclass
from pathlib import Path

from blocks.flash4.cell import Cell, load_sizes, renamed
from riolay.drawing import Drawing, Rect
from riolay.primitives import PolyLadder
from riolay.primitives.ladder import RING_WIDTH
from riolay.primitives.mim import BUS_WIDTH, LANE2_WIDTH, LANE4_PITCH, LANE4_WIDTH, PLATE_GAP, MimArray
from riolay.tech import RULES as R, nm, snap_down

SIZES = Path(__file__).resolve().parents[2] / "schematics" / "ladder.toml"

# Each tap's met2 crosses the ring to a via stack this far outside it, and
# its met4 turns toward its capacitors on a track of its own beyond the stack.
STACK_DEPTH = nm(0.6)

# a met3 pad of the least area (met3.6, 0.24 um2) that holds both vias
STACK_PAD = nm(0.5)

# The capacitors' met4 lanes and met3 buses keep the wide-metal spaces from
# the last track and the stacks' pads, and their capm then lies more than the
# 1.34 um of capm.11 from the pads.
ROW_CLEARANCE = nm(0.5)


@dataclass(frozen=True)
class Ladder(Cell):
    """The quantiser's reference ladder, a PolyLadder from VSS to VDD drawn from its sizing table.

    The string's low end is joined to its ring, so that VSS is one piece.
    Each tap has a MimArray of its own, below the string for a tap on the
    units' lower heads and above it for one on their upper heads.
    """

    sizes: Path = SIZES

    @property
    def table(self):
        return load_sizes(self.sizes)

    @property
    def string(self):
        table = self.table
        unit = table["unit"]
        if unit["model"] != "res_xhigh_po":
            raise ValueError(f"{self.sizes}: unit model must be res_xhigh_po, not {unit['model']!r}")
        return PolyLadder(width=unit["width"], length=unit["length"], units=table["units"],
                          taps=tuple(table["taps"]))

    @property
    def capacitor(self):
        """One tap's decoupling: its units side by side in one row."""
        decoupling = self.table["decoupling"]
        if decoupling["model"] != "cap_mim_m3_1":
            raise ValueError(f"{self.sizes}: decoupling model must be cap_mim_m3_1, not {decoupling['model']!r}")
        units = decoupling["units"]
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise ValueError(f"{self.sizes}: decoupling units must be a whole number of at least 1, not {units!r}")
        return MimArray(side=decoupling["side"], pattern="A" * units, dummies=False)

    @property
    def name(self):
        return "ladder"

    @property
    def ports(self):
        return tuple(f"TAP{node}" for node in self.string.taps) + ("VDD", "VSS")

    def lef_layers(self):
        return ("li1", "met1", "met2", "met3", "met4")

    def drawing(self):
        string = self.string
        drawn = string.drawing()
        nets = {"LOW": "VSS", "HIGH": "VDD", "B": "VSS"}
        nets |= {f"T{node}": f"TAP{node}" for node in string.taps}
        drawing = renamed(drawn, nets)

        # low end down to the ring
        low = drawn.net_rects("LOW", "met1")[0]
        ring_bottom = drawing.bbox(("tap",))[1]
        drawing.rect("met1", low.x0, ring_bottom + nm(RING_WIDTH) // 2, low.x1, low.y1, net="VSS")
        strap = drawing.rects[-1]

        # decoupling on both sides of the string
        ring = sorted((r for r in drawing.net_rects("VSS", "met1") if r.x1 - r.x0 > r.y1 - r.y0),
                      key=lambda r: r.x1 - r.x0)[-2:]
        below, above = sorted(ring, key=lambda r: r.y0)
        middle = (below.y1 + above.y0) // 2
        # Each tap's plate is found by the string's own node name, so that a renamed
        # net elsewhere in the string cannot move a tap's capacitor.
        plates = [(f"TAP{node}", drawn.net_rects(f"T{node}", "met1")[0]) for node in string.taps]
        lower = [(net, p.x0, p.y0 - below.y0, p.x1, p.y1 - below.y0) for net, p in plates if p.y1 < middle]
        upper = [(net, p.x0, above.y1 - p.y1, p.x1, above.y1 - p.y0) for net, p in plates if p.y0 > middle]
        centre = snap_down((below.x0 + below.x1) // 2)
        span = (below.x0, below.x1)
        drawing.add(self.decoupling(lower, centre, span), 0, below.y0)
        drawing.add(mirrored(self.decoupling(upper, centre, span)), 0, above.y1)

        # The ladder's current returns through VSS at the low end. A label on the
        # ring would put the ring's metal, tens of ohms, under every tap.
        self.label_ports(drawing, {"VSS": strap})
        return drawing.at_origin()

    def decoupling(self, plates, centre, span):
        """The capacitors of some taps in a row outside the ring, with the ring's outer edge at y = 0.

        plates holds each tap's net and met1 plate, the string lying at y > 0.
        Each tap climbs from its plate on met2 to a via stack outside the ring
        and runs on met4 to the top lane of its own array. The arrays' bottom
        buses are joined on met3 and come back to the ring on met2 at both ends.
        """
        d = Drawing()
        array = self.capacitor.drawing()
        _, _, width, height = array.bbox()
        lane = max((r for r in array.net_rects("TA", "met4")), key=lambda r: (r.y1, r.x1 - r.x0))
        plates = sorted(plates, key=lambda p: p[1])
        count = len(plates)
        row = count * width + (count - 1) * PLATE_GAP
        start = snap_down(centre - row // 2)
        ends = (start - PLATE_GAP, start + row + PLATE_GAP)
        if ends[0] - LANE2_WIDTH // 2 < span[0] or ends[1] + LANE2_WIDTH // 2 > span[1]:
            raise ValueError(f"{self.sizes}: a row of {count} decoupling arrays, {row / 1000:g} um, "
                             f"does not fit beside the string's {(span[1] - span[0]) / 1000:g} um")

        # a turning track for each tap, the outermost taps nearest the stacks
        stack = -STACK_DEPTH
        half = LANE4_WIDTH // 2
        turns = []
        for index, (net, x0, y0, x1, y1) in enumerate(plates):
            x = snap_down((x0 + x1) // 2)
            left = start + index * (width + PLATE_GAP)
            drop = min(max(x, left + lane.x0 + half), left + lane.x1 - half)
            turns.append((net, x, snap_down((y0 + y1) // 2), left, drop))
        tracks = {}
        for group in ([t for t in turns if t[4] < t[1]], [t for t in reversed(turns) if t[4] > t[1]]):
            for level, turn in enumerate(group):
                tracks[turn[0]] = stack - (level + 1) * LANE4_PITCH
        innermost = min(tracks.values(), default=stack)
        base = innermost - half - ROW_CLEARANCE - height

        for net, x, plate_y, left, drop in turns:
            # plate up to the stack on met2
            d.square("via", x, plate_y, R.via_size)
            reach = R.via2_size // 2 + R.met2_via2_end
            d.rect("met2", x - half, stack - reach, x + half, plate_y + R.via_size // 2 + R.met2_via_end, net)
            d.square("via2", x, stack, R.via2_size)
            d.square("met3", x, stack, STACK_PAD, net)
            d.square("via3", x, stack, R.via3_size)

            # met4 from the stack, along its track and down to the array's top lane
            placed = renamed(array, {"TA": net, "BA": "VSS"})
            d.add(placed, left, base)
            lane_y = base + (lane.y0 + lane.y1) // 2
            track = tracks.get(net, stack)
            d.rect("met4", x - half, track - half, x + half, stack + half, net)
            d.rect("met4", min(x, drop) - half, track - half, max(x, drop) + half, track + half, net)
            d.rect("met4", drop - half, lane_y - half, drop + half, track + half, net)

        # bottom buses joined on met3 and down to the ring at both ends
        bus = base + BUS_WIDTH // 2
        d.rect("met3", ends[0] - BUS_WIDTH // 2, base, ends[1] + BUS_WIDTH // 2, base + BUS_WIDTH, "VSS")
        ring_y = nm(RING_WIDTH) // 2
        for x in ends:
            d.square("via2", x, bus, R.via2_size)
            d.rect("met2", x - LANE2_WIDTH // 2, bus - R.via2_size // 2 - R.met2_via2_end,
                   x + LANE2_WIDTH // 2, ring_y + R.via_size // 2 + R.met2_via_end, "VSS")
            d.square("via", x, ring_y, R.via_size)
        return d


def mirrored(drawing):
    """A copy of a drawing of rectangles mirrored about y = 0."""
    result = Drawing()
    result.rects = [Rect(r.layer, r.x0, -r.y1, r.x1, -r.y0, r.net) for r in drawing.rects]
    return result
