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
TRUNK_WIDTH = R.via_size + 2 * R.met2_via_enclosure


@dataclass(frozen=True)
class RowPlan:
    """One row of fingers on shared diffusion.

    strips holds the net of each source or drain strip from left to right and
    gates the gate net of each finger between them. A strip net leaves the row
    on the side that sides gives it, and every net of a side has a bus level
    there; level 0 is the level of that side's gate strap.

    A strip net of None is an uncontacted strip inside a series stack. It has
    no licon, li1 or bus, and the gate straps of both sides may take their
    contacts over it.

    With dummies, the diffusion runs on for one more finger at each end. The
    dummy's gate is on dummy_net and its outer strip on source.
    """

    w: int
    l: int
    strips: tuple
    gates: tuple
    sides: dict
    levels: dict
    dummies: bool
    dummy_net: str = "B"
    source: str = "S"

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
    check. Returns the drawing and the li1 pads of the dummy gates, which the
    ring ties to the body.
    """
    d = Drawing()
    w, l = plan.w, plan.l
    licons = licon_rows(w)
    half = R.licon_size // 2

    # the diffusion runs on under the end dummies
    strips = list(enumerate(plan.strips))
    if plan.dummies:
        strips = [(-1, plan.source)] + strips + [(len(plan.strips), plan.source)]
    d.rect("diff", plan.strip_x(strips[0][0]), 0, plan.strip_x(strips[-1][0]) + STRIP, w)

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
                    if strip is None or plan.sides[strip] != side]
        reach.setdefault(net, []).extend(contacts)
        if not contacts:
            raise ValueError(f"no free strip for the contacts of gate {net}")
        fingers = [plan.finger_x(i) for i, g in enumerate(plan.gates) if g == net]
        x0 = min(fingers[0], contacts[0] - PAD_HALF_X)
        x1 = max(fingers[-1] + l, contacts[-1] + PAD_HALF_X)
        d.rect("poly", x0, cy - STRAP_HEIGHT // 2, x1, cy + STRAP_HEIGHT // 2)
        for cx in contacts:
            gate_contact(d, cx, cy, net)

        # pads over neighbouring strips, as beside a dummy finger between two
        # strips of one net, are too close for li1 spacing and are merged
        for left, right in zip(contacts, contacts[1:]):
            if right - left - 2 * PAD_HALF_X < R.li1_space:
                d.rect("li1", left, cy - PAD_HALF_Y, right, cy + PAD_HALF_Y, net)
        d.rect("npc", contacts[0] - half - R.npc_enclosure, cy - half - R.npc_enclosure,
               contacts[-1] + half + R.npc_enclosure, cy + half + R.npc_enclosure)

    # source and drain strips up or down to their buses
    strips = [(j, net) for j, net in strips if net is not None]
    for j, net in strips:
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
    for j, net in strips:
        reach.setdefault(net, []).append(plan.strip_center(j))
    for net, level in plan.levels.items():
        cy = level_center(w, plan.sides[net], level)
        x0, x1 = min(reach[net]) - BUS_END, max(reach[net]) + BUS_END
        short = BUS_LEAST - (x1 - x0)
        if short > 0:
            x0, x1 = x0 - snap_up(short // 2), x1 + snap_up(short // 2)
        d.rect("met1", x0, cy - BUS_HEIGHT // 2, x1, cy + BUS_HEIGHT // 2, net)

    pads = []
    if plan.dummies:
        d.mark("row", name, (0, 0, plan.width, w), (l,))
        pads.append(draw_dummy(d, plan, -1, plan.strips[0], outward=-1))
        pads.append(draw_dummy(d, plan, len(plan.gates), plan.strips[-1], outward=1))
    return d, pads


def draw_dummy(d, plan, index, inner, outward):
    """The gate of an end dummy at finger place index, contacted past the buses.

    The gate runs out on the side of the inner strip's net, one level beyond
    that side's last bus, where no strap of the row reaches. Its contact head
    keeps to the outer side of the finger, clear of the row's poly. Returns
    the head's li1 pad as (outward, x0, x1, cy); the ring runs it on to the
    body.
    """
    w, l = plan.w, plan.l
    half = R.licon_size // 2
    side = plan.sides[inner]
    deepest = max(level for net, level in plan.levels.items() if plan.sides[net] == side)
    cy = level_center(w, side, deepest + 1)
    x = plan.finger_x(index)
    if side == "top":
        d.rect("poly", x, -R.poly_endcap, x + l, cy + STRAP_HEIGHT // 2)
    else:
        d.rect("poly", x, cy - STRAP_HEIGHT // 2, x + l, w + R.poly_endcap)
    head = max(l, 2 * PAD_HALF_X)
    head_x0 = x + l - head if outward < 0 else x
    d.rect("poly", head_x0, cy - STRAP_HEIGHT // 2, head_x0 + head, cy + STRAP_HEIGHT // 2)
    cx = snap_down(head_x0 + head // 2)
    d.square("licon", cx, cy, R.licon_size)
    d.rect("npc", cx - half - R.npc_enclosure, cy - half - R.npc_enclosure,
           cx + half + R.npc_enclosure, cy + half + R.npc_enclosure)
    net = plan.dummy_net
    d.rect("li1", cx - PAD_HALF_X, cy - PAD_HALF_Y, cx + PAD_HALF_X, cy + PAD_HALF_Y, net)
    return outward, cx - PAD_HALF_X, cx + PAD_HALF_X, cy


def draw_trunk(drawing, net, x):
    """A vertical met2 trunk at x with a via on every met1 bus of net.

    A bus that ends short of x is stretched along its own level, where no
    other net of its row runs.
    """
    buses = [r for r in drawing.net_rects(net, "met1") if r.y1 - r.y0 == BUS_HEIGHT]
    if len(buses) < 2:
        raise ValueError(f"trunk {net} has {len(buses)} buses to join")
    half = R.via_size // 2
    margin = half + R.met1_via_end
    centers = []
    for bus in buses:
        if x - margin < bus.x0:
            drawing.rect("met1", x - margin, bus.y0, bus.x0 + R.met1_width, bus.y1, net)
        if x + margin > bus.x1:
            drawing.rect("met1", bus.x1 - R.met1_width, bus.y0, x + margin, bus.y1, net)
        cy = snap_down((bus.y0 + bus.y1) // 2)
        drawing.rect("via", x - half, cy - half, x - half + R.via_size, cy - half + R.via_size)
        centers.append(cy)
    end = half + R.met2_via_end
    left = snap_down(x - TRUNK_WIDTH // 2)
    drawing.rect("met2", left, min(centers) - end, left + TRUNK_WIDTH, max(centers) + end, net)
