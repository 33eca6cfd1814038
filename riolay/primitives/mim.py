from dataclasses import dataclass
from string import ascii_uppercase

from riolay.drawing import Drawing
from riolay.primitives.base import Primitive, check_range, size_text
from riolay.tech import CAPACITORS, RULES as R, nm, snap_down, snap_up

KIND = CAPACITORS["cap_mim_m3_1"]
DUMMY = "X"
GROUPS = ascii_uppercase[:ascii_uppercase.index(DUMMY)]

ENCLOSURE = R.met3_capm_enclosure
VIA3_PITCH = R.via3_size + R.via3_space
STUB_HEIGHT = max(R.via3_size + 2 * R.met3_via3_end, R.via2_size + 2 * R.met3_via2_enclosure)
BUS_WIDTH = STUB_HEIGHT
BUS_PITCH = BUS_WIDTH + R.met3_wide_space
LANE2_WIDTH = R.via2_size + 2 * R.met2_via2_enclosure
LANE2_PITCH = LANE2_WIDTH + R.met2_space
LANE4_WIDTH = R.via3_size + 2 * R.met4_via3_enclosure
LANE4_PITCH = LANE4_WIDTH + R.met4_wide_space

# A group of one unit has a single lane on its top bus, and an array of one
# column a single lane on each bottom bus. A bus of this length keeps the met3
# area rule.
BUS_LENGTH = nm(1.0)

# Each plate must keep the capm.11 space from the next unit's capm, which is
# more than the capm and plate spacings ask.
PLATE_GAP = snap_up(max(R.capm_space, R.capm_plate_space + 2 * ENCLOSURE, R.capm_met3_space + ENCLOSURE))


@dataclass(frozen=True)
class MimArray(Primitive):
    """Square units of sky130_fd_pr__cap_mim_m3_1 in groups about one centre.

    pattern lists the rows of units from the top, separated by "/". Letters
    A, B, C and so on name the groups, and X a dummy unit. Each group L has
    its top plate T<L> and bottom plate B<L>. With dummies, a ring of dummy
    units one unit wide closes the pattern. A dummy's plates are tied to DUM.
    """

    side: float = 4.0
    pattern: str = "CBC/XAX/CBC"
    dummies: bool = True

    def __post_init__(self):
        check_range("side", self.side, (max(KIND.w[0], KIND.l[0]), min(KIND.w[1], KIND.l[1])))
        check_pattern(self.pattern)
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies must be True or False, not {self.dummies!r}")

    @property
    def letters(self):
        return "".join(sorted(set(self.pattern) - {"/", DUMMY}))

    @property
    def grid(self):
        """The rows of units from the top, the dummy ring included."""
        rows = self.pattern.split("/")
        if not self.dummies:
            return tuple(rows)
        edge = DUMMY * (len(rows[0]) + 2)
        return (edge, *(DUMMY + row + DUMMY for row in rows), edge)

    @property
    def name(self):
        rows = "_".join(row.lower() for row in self.pattern.split("/"))
        return f"mim_m3_s{size_text(self.side)}_{rows}" + ("" if self.dummies else "_nodummies")

    @property
    def ports(self):
        plates = tuple(port for letter in self.letters for port in (f"T{letter}", f"B{letter}"))
        return plates + (("DUM",) if DUMMY in "".join(self.grid) else ())

    def plates(self, letter):
        return ("DUM", "DUM") if letter == DUMMY else (f"T{letter}", f"B{letter}")

    def subckt_body(self):
        size = f"w={self.side:g} l={self.side:g}"
        lines = []
        for letter in "".join(self.grid):
            prefix = "XD" if letter == DUMMY else "XU"
            count = sum(1 for line in lines if line.startswith(prefix)) + 1
            top, bottom = self.plates(letter)
            lines.append(f"{prefix}{count} {top} {bottom} {KIND.model} {size}")
        return lines

    def lef_layers(self):
        return ("met2", "met3", "met4")

    def drawing(self):
        d = Drawing()
        side = nm(self.side)
        grid = self.grid
        rows = len(grid)
        vias = via_places(side)
        inset = vias[0] - R.met4_via3_enclosure
        across = max(sum(1 for letter in row if letter != DUMMY) for row in grid)
        stub_reach = R.capm_via2_space + (rows - 1) * LANE2_PITCH + R.via2_size + R.met3_via3_end
        gap_x = max(PLATE_GAP, stub_reach + R.capm_met3_space)
        gap_y = max(PLATE_GAP, across * LANE4_PITCH + R.met4_wide_space - 2 * inset)
        pitch_x, pitch_y = side + gap_x, side + gap_y

        # units, each with its bottom stub and via2 beside it
        lanes = []
        top_lanes = []
        for i, row in enumerate(grid):
            y = (rows - 1 - i) * pitch_y
            actives = [j for j, letter in enumerate(row) if letter != DUMMY]
            for j, letter in enumerate(row):
                x = j * pitch_x
                top, bottom = self.plates(letter)
                plate = unit(d, x, y, side, vias, top, bottom)

                stub_y = y + snap_down(side // 2) - STUB_HEIGHT // 2
                via_y = stub_y + R.met3_via3_end
                via_x = x + side + R.capm_via2_space + (rows - 1 - i) * LANE2_PITCH
                d.rect("met3", x + side, stub_y, via_x + R.via2_size + R.met3_via3_end, stub_y + STUB_HEIGHT, bottom)
                d.rect("via2", via_x, via_y, via_x + R.via2_size, via_y + R.via2_size)
                lanes.append((bottom, via_x, via_y + R.via2_size + R.met2_via2_end))

                # A dummy's top plate drops to its own stub, so that the dummy needs no lane of its own on met4.
                if letter == DUMMY:
                    tie_x = x + side + R.capm_via3_space
                    d.rect("via3", tie_x, via_y, tie_x + R.via3_size, via_y + R.via3_size)
                    grow = R.met4_via3_enclosure
                    d.rect("met4", plate[2] - LANE4_WIDTH, via_y - grow, tie_x + R.via3_size + grow,
                           via_y + R.via3_size + grow, top)
                    continue

                # top stub up to a lane above the row, the rightmost unit's lane lowest
                lane_y = plate[3] + R.met4_wide_space + (len(actives) - 1 - actives.index(j)) * LANE4_PITCH
                d.rect("met4", plate[2] - LANE4_WIDTH, plate[3] - LANE4_WIDTH, plate[2], lane_y + LANE4_WIDTH, top)
                top_lanes.append((top, plate[2] - LANE4_WIDTH, lane_y))
        right = (len(grid[0]) - 1) * pitch_x + side

        # top buses on met3 to the right, under the lanes of the other groups
        start = right + max(R.capm_met3_space, stub_reach + R.met3_wide_space)
        for index, letter in enumerate(self.letters):
            net = f"T{letter}"
            bus_x = start + index * BUS_PITCH
            via_x = bus_x + (BUS_WIDTH - R.via3_size) // 2
            drawn = []
            for _, lane_x, lane_y in (lane for lane in top_lanes if lane[0] == net):
                via_y = lane_y + R.met4_via3_enclosure
                d.rect("via3", via_x, via_y, via_x + R.via3_size, via_y + R.via3_size)
                d.rect("met4", lane_x, lane_y, via_x + R.via3_size + R.met4_via3_enclosure, lane_y + LANE4_WIDTH, net)
                drawn.append(d.rects[-1])
            low = min(r.y0 for r in drawn) + R.met4_via3_enclosure - R.met3_via3_end
            high = max(r.y1 for r in drawn) - R.met4_via3_enclosure + R.met3_via3_end
            extra = snap_up(max(0, BUS_LENGTH - (high - low)) // 2)
            d.rect("met3", bus_x, low - extra, bus_x + BUS_WIDTH, high + extra, net)
            d.label(net, max(drawn, key=lambda r: r.x1 - r.x0))

        # bottom buses below the array, one a group and DUM last, each lane rising on met2 to its own
        nets = [f"B{letter}" for letter in self.letters] + (["DUM"] if "DUM" in self.ports else [])
        x0 = min(via_x for _, via_x, _ in lanes) - R.met3_via3_end
        x1 = max(via_x for _, via_x, _ in lanes) + R.via2_size + R.met3_via3_end
        extra = snap_up(max(0, BUS_LENGTH - (x1 - x0)) // 2)
        x0, x1 = x0 - extra, x1 + extra
        for index, net in enumerate(nets):
            bus_y = -R.capm_met3_space - index * BUS_PITCH - BUS_WIDTH
            d.rect("met3", x0, bus_y, x1, bus_y + BUS_WIDTH, net)
            d.label(net, d.rects[-1])
            via_y = bus_y + (BUS_WIDTH - R.via2_size) // 2
            for _, via_x, top_y in (lane for lane in lanes if lane[0] == net):
                d.rect("via2", via_x, via_y, via_x + R.via2_size, via_y + R.via2_size)
                d.rect("met2", via_x - R.met2_via2_enclosure, via_y - R.met2_via2_end,
                       via_x + R.via2_size + R.met2_via2_enclosure, top_y, net)
        return d.at_origin()


def check_pattern(pattern):
    if not isinstance(pattern, str):
        raise ValueError(f"pattern must be rows of letters separated by '/', not {pattern!r}")
    rows = pattern.split("/")
    if not all(rows) or any(letter not in GROUPS + DUMMY for row in rows for letter in row):
        raise ValueError(f"pattern {pattern!r} must be rows of the letters A to {GROUPS[-1]}, "
                         f"and {DUMMY} for a dummy, separated by '/'")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"pattern {pattern!r} has rows of unequal length")
    used = sorted(set(pattern) - {"/", DUMMY})
    if not used:
        raise ValueError(f"pattern {pattern!r} names no group")
    missing = [letter for letter in GROUPS[:GROUPS.index(used[-1]) + 1] if letter not in used]
    if missing:
        raise ValueError(f"pattern {pattern!r} lacks group {', '.join(missing)}: groups run from A without a gap")
    height, width = len(rows), len(rows[0])
    for letter in used:
        places = [(r, c) for r, row in enumerate(rows) for c, name in enumerate(row) if name == letter]
        if sum(2 * r - height + 1 for r, _ in places) or sum(2 * c - width + 1 for _, c in places):
            raise ValueError(f"pattern {pattern!r} puts the centroid of group {letter} off the array's centre")


def via_places(side):
    """Offsets of the via3 cuts along a side of the capm, as many as it holds."""
    count = (side - 2 * R.capm_via3_enclosure - R.via3_size) // VIA3_PITCH + 1
    span = (count - 1) * VIA3_PITCH + R.via3_size
    start = snap_down((side - span) // 2)
    return [start + k * VIA3_PITCH for k in range(count)]


def unit(d, x, y, side, vias, top, bottom):
    """One unit's capm, met3 bottom plate, via3 array and met4 top plate; returns the met4 plate's box."""
    d.rect("capm", x, y, x + side, y + side, top)
    d.rect("met3", x - ENCLOSURE, y - ENCLOSURE, x + side + ENCLOSURE, y + side + ENCLOSURE, bottom)
    for via_x in vias:
        for via_y in vias:
            d.rect("via3", x + via_x, y + via_y, x + via_x + R.via3_size, y + via_y + R.via3_size)
    grow = R.met4_via3_enclosure
    far = vias[-1] + R.via3_size + grow
    box = (x + vias[0] - grow, y + vias[0] - grow, x + far, y + far)
    d.rect("met4", *box, top)
    return box
