from dataclasses import dataclass

from riolay.drawing import Drawing
from riolay.tech import RULES as R, snap_down, snap_up

# vertical plan of a row, in nm from the diffusion edge
STRIP = R.licon_size + 2 * R.licon_gate_space
STRAP_GAP = R.poly_endcap + R.poly_space
STRAP_HEIGHT = R.licon_size + 2 * R.licon_poly_enclosure
STRAP_CENTER = STRAP_GAP + STRAP_HEIGHT // 2
# a bus is tall enough to take a via anywhere along it, for the blocks' trunks
BUS_HEIGHT = max(R.mcon_size + 2 * R.met1_mcon_enclosure, R.via_size + 2 * R.met1_via_enclosure)
BUS_PITCH = BUS_HEIGHT + R.met1_space
PAD_HALF_X = R.licon_size // 2 + R.li1_licon_end
PAD_HALF_Y = R.licon_size // 2 + 10
BUS_END = R.mcon_size // 2 + R.met1_mcon_end
BUS_LEAST = snap_up(max(R.met1_area // BUS_HEIGHT, R.via_size + 2 * R.met1_via_end))


@dataclass(frozen=True)
class RowPlan:
    """One row of fingers on shared diffusion.

    strips holds the net of each source or drain strip from left to right and
    gates the gate net of each finger between them. A strip net leaves the row
    on the side that sides gives it, and every net of a side has a bus level
    there; level 0 is the level of that side's gate strap.
    """

    w: int
    l: int
    strips: tuple
    gates: tuple
    sides: dict
    levels: dict
    dummies: bool
    dummy_net: str = "B"

    @property
    def pitch(self):
        return self.l + STRIP

    @property
    def width(self):
        return len(self.gates) * self.pitch + STRIP

    def strip_x(self, index):
        return index * self.pitch

    def strip_center(self, index):
        return index * self.pitch + STRIP // 2

    def finger_x(self, index):
        return index * self.pitch + STRIP


def level_center(w, side, level):
    if side == "top":
        return w + STRAP_CENTER + level * BUS_PITCH
    return -STRAP_CENTER - level * BUS_PITCH


def licon_rows(w):
    """Centres of the licons along a strip of height w."""
    usable = w - 2 * R.licon_diff_enclosure
    count = max(1, (usable - R.licon_size) // (R.licon_size + R.licon_space) + 1)
    span = (count - 1) * (R.licon_size + R.licon_space)
    first = snap_down((w - span) // 2)
    return [first + k * (R.licon_size + R.licon_space) for k in range(count)]


def draw_strip(drawing, x, w, net, licons):
    """Licons and li1 of one source or drain strip."""
    cx = x + STRIP // 2
    for cy in licons:
        drawing.square("licon", cx, cy, R.licon_size)
    half = R.licon_size // 2
    drawing.rect("li1", cx - half, licons[0] - half - R.li1_licon_end,
                 cx + half, licons[-1] + half + R.li1_licon_end, net)
    return cx


def gate_contact(drawing, cx, cy, net):
    drawing.square("licon", cx, cy, R.licon_size)
    drawing.rect("li1", cx - PAD_HALF_X, cy - PAD_HALF_Y, cx + PAD_HALF_X, cy + PAD_HALF_Y, net)
    drawing.square("mcon", cx, cy, R.mcon_size)


def draw_row(plan, name="row"):
    """Diffusion, poly, contacts, li1 and met1 buses of a row, with end dummies.

    A row with dummies is marked as a matched row under name, for the guard
    check.
    """
    d = Drawing()
    w, l = plan.w, plan.l
    licons = licon_rows(w)
    half = R.licon_size // 2

    d.rect("diff", 0, 0, plan.width, w)

    # gate fingers and straps
    strap_sides = {}
    for index, net in enumerate(plan.gates):
        strap_sides.setdefault(plan.sides[net], set()).add(net)
    for side, nets in strap_sides.items():
        if len(nets) != 1:
            raise ValueError(f"gates {sorted(nets)} share the {side} strap")
    for index, net in enumerate(plan.gates):
        x = plan.finger_x(index)
        if plan.sides[net] == "top":
            d.rect("poly", x, -R.poly_endcap, x + l, w + STRAP_GAP + STRAP_HEIGHT)
        else:
            d.rect("poly", x, -STRAP_GAP - STRAP_HEIGHT, x + l, w + R.poly_endcap)

    reach = {}
    for side, nets in strap_sides.items():
        net = next(iter(nets))
        cy = level_center(w, side, 0)
        contacts = [plan.strip_center(j) for j, strip in enumerate(plan.strips)
                    if plan.sides[strip] != side]
        reach.setdefault(net, []).extend(contacts)
        if not contacts:
            raise ValueError(f"no free strip for the contacts of gate {net}")
        fingers = [plan.finger_x(i) for i, g in enumerate(plan.gates) if g == net]
        x0 = min(fingers[0], contacts[0] - PAD_HALF_X)
        x1 = max(fingers[-1] + l, contacts[-1] + PAD_HALF_X)
        d.rect("poly", x0, cy - STRAP_HEIGHT // 2, x1, cy + STRAP_HEIGHT // 2)
        for cx in contacts:
            gate_contact(d, cx, cy, net)
        d.rect("npc", contacts[0] - half - R.npc_enclosure, cy - half - R.npc_enclosure,
               contacts[-1] + half + R.npc_enclosure, cy + half + R.npc_enclosure)

    # source and drain strips up or down to their buses
    for j, net in enumerate(plan.strips):
        cx = draw_strip(d, plan.strip_x(j), w, net, licons)
        side = plan.sides[net]
        cy = level_center(w, side, plan.levels[net])
        if side == "top":
            d.rect("li1", cx - half, licons[0], cx + half, cy + half, net)
        else:
            d.rect("li1", cx - half, cy - half, cx + half, licons[-1], net)
        d.square("mcon", cx, cy, R.mcon_size)

    # one met1 bus a net, over its own strips and gate contacts only, which
    # keeps the coupling between the drains of a long row small
    for j, net in enumerate(plan.strips):
        reach.setdefault(net, []).append(plan.strip_center(j))
    for net, level in plan.levels.items():
        cy = level_center(w, plan.sides[net], level)
        x0, x1 = min(reach[net]) - BUS_END, max(reach[net]) + BUS_END
        short = BUS_LEAST - (x1 - x0)
        if short > 0:
            x0, x1 = x0 - snap_up(short // 2), x1 + snap_up(short // 2)
        d.rect("met1", x0, cy - BUS_HEIGHT // 2, x1, cy + BUS_HEIGHT // 2, net)

    bars = []
    if plan.dummies:
        d.mark("row", name, (0, 0, plan.width, w), (l,))
        dummy_width = 2 * STRIP + l
        bars.append(draw_dummy(d, plan, -R.diff_space - dummy_width, licons, outward=-1))
        bars.append(draw_dummy(d, plan, plan.width + R.diff_space, licons, outward=1))
    return d, bars


def draw_dummy(d, plan, x, licons, outward):
    """A one-finger dummy on its own diffusion, every terminal on the dummy net.

    Returns the li1 bar that ties it, as (outward, x0, x1, cy). The bar runs
    at the level of the top strap, and the ring extends it to its own li1.
    """
    w, l = plan.w, plan.l
    half = R.licon_size // 2
    net = plan.dummy_net
    width = 2 * STRIP + l
    d.rect("diff", x, 0, x + width, w)
    cy = level_center(w, "top", 0)
    gate_x = x + STRIP
    d.rect("poly", gate_x, -R.poly_endcap, gate_x + l, cy + STRAP_HEIGHT // 2)
    gate_cx = snap_down(gate_x + l // 2)
    head = max(l, 2 * PAD_HALF_X)
    head_x0 = min(snap_down(gate_cx - head // 2), gate_x)
    head_x1 = max(head_x0 + head, gate_x + l)
    d.rect("poly", head_x0, cy - STRAP_HEIGHT // 2, head_x1, cy + STRAP_HEIGHT // 2)
    d.square("licon", gate_cx, cy, R.licon_size)
    d.rect("npc", gate_cx - half - R.npc_enclosure, cy - half - R.npc_enclosure,
           gate_cx + half + R.npc_enclosure, cy + half + R.npc_enclosure)
    centers = []
    for strip_x in (x, x + STRIP + l):
        cx = draw_strip(d, strip_x, w, net, licons)
        d.rect("li1", cx - half, licons[0], cx + half, cy + PAD_HALF_Y, net)
        centers.append(cx)
    bar_x0 = min(centers[0] - half, gate_cx - PAD_HALF_X)
    bar_x1 = max(centers[1] + half, gate_cx + PAD_HALF_X)
    d.rect("li1", bar_x0, cy - PAD_HALF_Y, bar_x1, cy + PAD_HALF_Y, net)
    return outward, bar_x0, bar_x1, cy
