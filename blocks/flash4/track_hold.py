from dataclasses import dataclass, replace
from pathlib import Path

from blocks.flash4.cell import Cell, load_sizes, renamed
from blocks.flash4.cmp_block import connect_sources, place_row
from riolay.drawing import Drawing
from riolay.primitives.mim import MimArray
from riolay.primitives.mos import enclose
from riolay.primitives.row import BUS_HEIGHT, TRUNK_WIDTH, RowPlan, draw_trunk
from riolay.tech import RULES as R, STEP, device, nm, snap_down

SIZES = Path(__file__).resolve().parents[2] / "schematics" / "track_hold.toml"

# Each row runs its input, HOLD, HOLD, its input, so the dummy finger sits
# between the two switch fingers with both of its strips on HOLD.
STRIPS = ("IN", "HOLD", "HOLD", "IN")

# Trunk places in um from a column's axis. HOLD sits between the two phases,
# whose coupling into it then cancels at the sampling edge, and the input
# keeps outside the HOLD buses.
TRUNKS = {"IN": -1.5, "COMPLEMENT": -0.75, "HOLD": 0.0, "PHASE": 0.75}

# The calibration column is the input column mirrored, its rings sharing
# their inner sides with the input column's.
COLUMNS = {"input": ("switch", {"IN": "VIN", "PHASE": "PHI", "COMPLEMENT": "PHIB"}),
           "calibration": ("calibration", {"IN": "CALREF", "PHASE": "CPHI", "COMPLEMENT": "CPHIB"})}

# from the p ring to the n well, room for the HOLD link on met1 between the rings
RING_GAP = nm(0.6)

# The link between the columns' HOLD trunks runs this far past the outer
# phase trunks, so that it crosses each phase once and keeps clear of the
# input trunks.
LINK_OVERHANG = nm(0.12)

# The capacitor's met3 must keep 1.34 um from any other met3 (capm.11), and
# the HOLD stack's met3 pad is the only other met3 of the cell.
STACK_CLEARANCE = nm(1.6)

# a met3 pad of the least area (met3.6, 0.24 um2) that holds both vias
STACK_PAD = nm(0.5)


@dataclass(frozen=True)
class TrackHold(Cell):
    """One side of a track-and-hold: input and calibration transmission gates with half-size dummies.

    Each switch is a column of two rings, its NMOS row in a p ring and its
    PMOS row in an n ring above it, their HOLD buses facing each other. Every
    net of a column runs on a vertical met2 trunk, and a met1 link joins the
    two HOLD trunks between the rings. A table [hold] adds one MIM unit right
    of the rings: HOLD climbs to its met4 top plate, and its met3 bottom plate
    comes down to the p ring as VSS.
    """

    sizes: Path = SIZES

    @property
    def table(self):
        sizes = load_sizes(self.sizes)
        for kind in ("n", "p"):
            fingers = sizes[f"switch_{kind}"]["fingers"]
            if fingers != 2:
                raise ValueError(f"{self.sizes}: the switch rows are drawn for two fingers, not {fingers}")
            if sizes[f"calibration_{kind}"] != sizes[f"switch_{kind}"]:
                raise ValueError(f"{self.sizes}: calibration_{kind} differs from switch_{kind}, "
                                 "so the two paths would leave unequal charge on HOLD")
        return sizes

    @property
    def name(self):
        return "track_hold"

    @property
    def ports(self):
        return ("VIN", "CALREF", "PHI", "PHIB", "CPHI", "CPHIB", "HOLD", "VDD", "VSS")

    @property
    def capacitor(self):
        return MimArray(side=self.table["hold"]["side"], pattern="A", dummies=False)

    def drawing(self):
        sizes = self.table
        columns = {name: column(sizes, prefix, nets) for name, (prefix, nets) in COLUMNS.items()}

        # mirror the calibration column onto the input column's right ring sides
        cell = columns["input"]
        right = ring_side(cell)
        calibration = mirrored(columns["calibration"])
        cell.add(calibration, right.x0 - ring_side(calibration, left=True).x0, 0)
        link_holds(cell)

        if "hold" in sizes:
            self.add_capacitor(cell)
        self.label_ports(cell)
        return cell.at_origin()

    def lef_layers(self):
        return ("li1", "met1", "met2", "met3", "met4")

    def add_capacitor(self, cell):
        """The MIM unit right of the rings, HOLD up to its top plate and its bottom plate down to VSS."""
        drawn = renamed(self.capacitor.drawing(), {"TA": "HOLD", "BA": "VSS"})
        _, _, x1, _ = cell.bbox()
        ring = ring_side(cell)
        cx0, cy0, _, _ = drawn.bbox()
        cell.add(drawn, x1 + STACK_CLEARANCE - cx0, ring.y0 - cy0)

        # HOLD from the middle of its trunk through met3 to the top plate on met4
        trunk = max(cell.net_rects("HOLD", "met2"), key=lambda r: (r.y1 - r.y0, r.x1))
        y = snap_down((trunk.y0 + trunk.y1) // 2)
        top = max(cell.net_rects("HOLD", "met4"), key=area)
        x = snap_down((trunk.x0 + trunk.x1) // 2)
        via_stack(cell, x, y)
        half = even(R.via3_size + 2 * R.met4_via3_enclosure) // 2
        cell.rect("met4", x - half, y - half, top.x0 + 2 * half, y + half, "HOLD")
        if not top.y0 + half <= y <= top.y1 - half:
            cell.rect("met4", top.x0, min(top.y0, y - half), top.x0 + 2 * half, max(top.y1, y + half), "HOLD")

        # bottom plate out on a met3 tongue, down through via2 and over met2 to the p ring
        plate = max(cell.net_rects("VSS", "met3"), key=area)
        pad = R.via2_size + 2 * R.met3_via2_enclosure
        tongue_x = plate.x0 - pad - R.capm_via2_space
        cell.rect("met3", tongue_x, plate.y0, plate.x0 + R.met3_width, plate.y0 + pad, "VSS")
        vx, vy = tongue_x + pad // 2, plate.y0 + pad // 2
        cell.square("via2", vx, vy, R.via2_size)
        reach = R.via2_size // 2 + R.met2_via2_end
        ring_x = snap_down((ring.x0 + ring.x1) // 2)
        cell.rect("met2", ring_x - reach, vy - pad // 2, vx + reach, vy + pad // 2, "VSS")
        cell.square("via", ring_x, vy, R.via_size)


def column(sizes, prefix, nets):
    """One switch's rows in their rings, the NMOS below the PMOS, joined by trunks about x = 0."""
    spec_n, spec_p = sizes[f"{prefix}_n"], sizes[f"{prefix}_p"]

    nmos = ringed_row(switch_plan(spec_n, "PHASE", "COMPLEMENT", "top"), f"{prefix}_n", spec_n, "VSS")
    pmos = ringed_row(switch_plan(spec_p, "COMPLEMENT", "PHASE", "bottom"), f"{prefix}_p", spec_p, "VDD",
                      upwards=True)

    # stack the rings and join the rows
    drawn = Drawing()
    drawn.add(nmos)
    drawn.add(pmos, 0, nmos.bbox()[3] + RING_GAP - pmos.bbox()[1])
    for net, place_um in TRUNKS.items():
        draw_trunk(drawn, net, nm(place_um))
    return renamed(drawn, nets)


def switch_plan(spec, gate, dummy_gate, inner):
    """A switch row with HOLD and the switch's gate on the inner side, toward the other row.

    The input, the dummy's gate and the end dummies' source lie on the outer
    side, so the short HOLD trunk between the rows crosses neither row.
    """
    outer = {"top": "bottom", "bottom": "top"}[inner]
    sides = {gate: inner, "HOLD": inner, dummy_gate: outer, "IN": outer}
    levels = {gate: 0, "HOLD": 1, dummy_gate: 0, "IN": 1}
    if spec["end_dummies"]:
        sides["S"], levels["S"] = outer, 2
    return RowPlan(nm(spec["w"]), nm(spec["l"]), STRIPS, (gate, dummy_gate, gate), sides, levels,
                   spec["end_dummies"])


def ringed_row(plan, name, spec, supply, upwards=False):
    """A row in a ring of its body's tap, built down from y = 0 or up from it.

    The buses first run out to their trunks' places, so that the ring clears
    them also where the row is narrower than its trunks.
    """
    group = Drawing()
    _, bars, sources = place_row(group, plan, name, {"S": supply}, 0, 0, upwards)
    margin = R.via_size // 2 + R.met1_via_end
    for net, place_um in TRUNKS.items():
        x = nm(place_um)
        for bus in [r for r in group.net_rects(net, "met1") if r.y1 - r.y0 == BUS_HEIGHT]:
            if bus.x0 <= x - margin and x + margin <= bus.x1:
                continue
            group.rects.remove(bus)
            group.rect("met1", min(bus.x0, x - margin), bus.y0, max(bus.x1, x + margin), bus.y1, net)
    ring = enclose(group, device(spec["model"]), True, bars, name)
    group = renamed(group, {"B": supply})
    connect_sources(group, sources, ring, supply)
    return group


def ring_side(drawing, left=False):
    """The p ring's outer vertical met1 side, the rightmost or the leftmost."""
    sides = [r for r in drawing.net_rects("VSS", "met1") if r.y1 - r.y0 > r.x1 - r.x0]
    if left:
        return min(sides, key=lambda r: r.x0)
    return max(sides, key=lambda r: r.x1)


def mirrored(drawing):
    """A copy of a drawing mirrored about x = 0."""
    result = Drawing()
    result.rects = [replace(r, x0=-r.x1, x1=-r.x0) for r in drawing.rects]
    result.marks = [replace(m, x0=-m.x1, x1=-m.x0) for m in drawing.marks]
    return result


def link_holds(cell):
    """A met1 link between the rings from one HOLD trunk to the other, a via on each.

    It runs on just past the outer phase trunks, so that it crosses each of
    the four phase trunks once.
    """
    trunks = sorted(cell.net_rects("HOLD", "met2"), key=lambda r: r.x0)
    if len(trunks) != 2:
        raise ValueError(f"HOLD has {len(trunks)} trunks, not one a column")
    low = max(r.y1 for r in cell.net_rects("VSS", "met1"))
    high = min(r.y0 for r in cell.net_rects("VDD", "met1"))
    y = snap_down((low + high) // 2)
    half = even(R.met1_width) // 2
    reach = nm(-TRUNKS["COMPLEMENT"]) + TRUNK_WIDTH // 2 + LINK_OVERHANG
    centres = [snap_down((r.x0 + r.x1) // 2) for r in trunks]
    cell.rect("met1", centres[0] - reach, y - half, centres[1] + reach, y + half, "HOLD")

    # a via on each trunk, in a pad that takes its end enclosure along the link
    pad_x = R.via_size // 2 + R.met1_via_end
    pad_y = R.via_size // 2 + R.met1_via_enclosure
    for x in centres:
        cell.rect("met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y, "HOLD")
        cell.square("via", x, y, R.via_size)


def via_stack(cell, x, y):
    """via2 and via3 at (x, y) on a met2 trunk, with their met2 and met3 pads."""
    half_x = even(R.via2_size + 2 * R.met2_via2_enclosure) // 2
    half_y = R.via2_size // 2 + R.met2_via2_end
    cell.rect("met2", x - half_x, y - half_y, x + half_x, y + half_y, "HOLD")
    cell.square("via2", x, y, R.via2_size)
    cell.square("met3", x, y, STACK_PAD, "HOLD")
    cell.square("via3", x, y, R.via3_size)


def area(rect):
    return (rect.x1 - rect.x0) * (rect.y1 - rect.y0)


def even(value):
    """The next size up that halves onto the grid."""
    step = 2 * STEP
    return -(-value // step) * step
