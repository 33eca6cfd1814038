from dataclasses import dataclass

from riolay.drawing import Drawing
from riolay.primitives.base import Primitive, check_count, check_range, size_text
from riolay.primitives.guard_ring import ring_around, spaced
from riolay.tech import LIBRARY, RESISTORS, RULES as R, nm, snap_up

KIND = RESISTORS["res_xhigh_po"]

# poly beyond the body at each end: the contact slot and the poly's end cover
HEAD = R.resistor_contact_length + R.licon_poly_end
SLOT_PITCH = R.resistor_contact_width + R.resistor_contact_space
MCON_MARGIN = R.li1_licon_end
RING_WIDTH = 0.34

# The ring's p+ implant must stay an implant space from the resistors' own,
# which is further out than the poly spacing that the tap alone asks.
RING_CLEARANCE = snap_up(max(R.resistor_space,
                             R.resistor_psdm_enclosure + R.implant_space + R.implant_enclosure))


@dataclass(frozen=True)
class PolyLadder(Primitive):
    """A string of equal res_xhigh_po units, straight and side by side.

    Unit k runs from node k-1 to node k, so node 0 is LOW and node units is
    HIGH. Units are joined at alternate ends on met1, and each node in taps is
    brought out as port T<node>. With dummies, one more unit at each end has
    both heads on the ring, which is the body B.
    """

    width: float = 5.73
    length: float = 2.0
    units: int = 32
    taps: tuple = ()
    dummies: bool = True

    def __post_init__(self):
        if isinstance(self.width, bool) or self.width not in KIND.widths:
            widths = ", ".join(f"{value:g}" for value in KIND.widths)
            raise ValueError(f"width = {self.width!r} um is not one of the kit's {widths} um")
        check_range("length", self.length, KIND.l)
        check_count("units", self.units, LIBRARY["ladder_units"])
        if not isinstance(self.taps, tuple):
            raise ValueError(f"taps must be a tuple of node numbers, not {self.taps!r}")
        for index, node in enumerate(self.taps):
            check_count(f"taps[{index}]", node, (1, self.units - 1))
        if list(self.taps) != sorted(set(self.taps)):
            raise ValueError(f"taps {self.taps} must rise, each node once")
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies must be True or False, not {self.dummies!r}")

    @property
    def model(self):
        return f"{KIND.model}_{size_text(self.width)}"

    @property
    def name(self):
        name = (f"ladder_xhigh_w{size_text(self.width)}_l{size_text(self.length)}_u{self.units}"
                + (f"_t{tap_text(self.taps)}" if self.taps else ""))
        return name + ("" if self.dummies else "_nodummies")

    @property
    def ports(self):
        return ("LOW", *(f"T{node}" for node in self.taps), "HIGH", "B")

    def node(self, number):
        if number == 0:
            return "LOW"
        if number == self.units:
            return "HIGH"
        return f"T{number}" if number in self.taps else f"n{number}"

    def subckt_body(self):
        line = "{} {} {} B " + f"{self.model} w={self.width:g} l={self.length:g}"
        lines = [line.format(f"XR{k}", self.node(k - 1), self.node(k)) for k in range(1, self.units + 1)]
        if self.dummies:
            lines += [line.format(f"XD{index}", "B", "B") for index in (1, 2)]
        return lines

    def drawing(self):
        d = Drawing()
        w, body = nm(self.width), nm(self.length)
        pitch = w + R.resistor_space
        top = 2 * HEAD + body
        first = 1 if self.dummies else 0
        heads = {}
        columns = self.units + 2 * first
        for column in range(columns):
            x = column * pitch
            heads[column] = unit(d, x, w, body)
        x1 = (columns - 1) * pitch + w

        # implants over the whole string
        d.rect("urpm", -R.urpm_enclosure, -R.urpm_enclosure, x1 + R.urpm_enclosure, top + R.urpm_enclosure)
        d.rect("psdm", -R.resistor_psdm_enclosure, -R.resistor_psdm_enclosure,
               x1 + R.resistor_psdm_enclosure, top + R.resistor_psdm_enclosure)
        d.rect("npc", -R.resistor_npc_enclosure, -R.resistor_npc_enclosure,
               x1 + R.resistor_npc_enclosure, top + R.resistor_npc_enclosure)

        # nodes on met1, joined at alternate ends
        for number in range(self.units + 1):
            side = "bottom" if number % 2 == 0 else "top"
            columns_joined = [first + k - 1 for k in (number, number + 1) if 1 <= k <= self.units]
            boxes = [heads[column][side] for column in columns_joined]
            net = self.node(number)
            plate = (min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[0][3])
            d.rect("met1", *plate, net=net)

        inner = ring_around(d, "p", width=RING_WIDTH, net="B", name="ladder", extent=("poly",),
                            clearance=RING_CLEARANCE)
        half = nm(RING_WIDTH) // 2
        if self.dummies:
            for column, edge in ((0, inner[0] - half), (columns - 1, inner[2] + half)):
                for side in ("bottom", "top"):
                    x0, y0, x1_, y1 = heads[column][side]
                    d.rect("met1", min(edge, x0), y0, max(edge, x1_), y1, net="B")

        for port in self.ports[:-1]:
            d.label(port, next(r for r in d.net_rects(port, "met1")))
        return d.at_origin()


def unit(d, x, w, body):
    """One unit's poly, marker, contact slots and heads; returns each head's met1 box."""
    top = 2 * HEAD + body
    d.rect("poly", x, 0, x + w, top)
    d.rect("poly_resistor", x, HEAD, x + w, HEAD + body)
    span = w - 2 * R.licon_poly_end
    count = (span - R.resistor_contact_width) // SLOT_PITCH + 1
    start = x + (w - (count - 1) * SLOT_PITCH - R.resistor_contact_width) // 2
    boxes = {}
    for side, y0 in (("bottom", R.licon_poly_end), ("top", HEAD + body)):
        for index in range(count):
            sx = start + index * SLOT_PITCH
            d.rect("licon", sx, y0, sx + R.resistor_contact_width, y0 + R.resistor_contact_length)
        ly0, ly1 = y0 - R.li1_licon_end, y0 + R.resistor_contact_length + R.li1_licon_end
        d.rect("li1", x, ly0, x + w, ly1)
        half = R.mcon_size // 2
        xs = spaced(x + MCON_MARGIN + half, x + w - MCON_MARGIN - half, R.mcon_size + R.mcon_space)
        ys = spaced(ly0 + MCON_MARGIN + half, ly1 - MCON_MARGIN - half, R.mcon_size + R.mcon_space)
        for cx in xs:
            for cy in ys:
                d.square("mcon", cx, cy, R.mcon_size)
        grow = R.met1_mcon_end
        boxes[side] = (xs[0] - half - grow, ys[0] - half - grow, xs[-1] + half + grow, ys[-1] + half + grow)
    return boxes


def tap_text(taps):
    """Taps as runs, for a cell name: (16, 17, 18, 20) gives 16to18_20."""
    runs = []
    for node in taps:
        if runs and node == runs[-1][1] + 1:
            runs[-1][1] = node
        else:
            runs.append([node, node])
    return "_".join(f"{a}" if a == b else f"{a}to{b}" for a, b in runs)
