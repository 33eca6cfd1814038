from dataclasses import dataclass
from pathlib import Path

from blocks.flash4.cell import Cell, load_sizes, renamed
from blocks.flash4.cmp_block import ringed, stacked
from riolay.drawing import Drawing
from riolay.primitives.mim import MimArray
from riolay.primitives.row import RowPlan, draw_trunk
from riolay.tech import RULES as R, STEP, device, nm, snap_down

SIZES = Path(__file__).resolve().parents[2] / "schematics" / "track_hold.toml"

# Each row runs VIN, HOLD, HOLD, VIN, so the dummy finger sits between the two
# switch fingers with both of its strips on HOLD.
STRIPS = ("VIN", "HOLD", "HOLD", "VIN")

# Trunk places in um from the rows' axis. HOLD sits between the two phases,
# whose coupling into it then cancels at the sampling edge, and VIN keeps
# outside the HOLD buses.
TRUNKS = {"VIN": -1.0, "PHIB": -0.5, "HOLD": 0.0, "PHI": 0.5}

# The capacitor's met3 must keep 1.34 um from any other met3 (capm.11), and
# the HOLD stack's met3 pad is the only other met3 of the cell.
STACK_CLEARANCE = nm(1.6)

# a met3 pad of the least area (met3.6, 0.24 um2) that holds both vias
STACK_PAD = nm(0.5)


@dataclass(frozen=True)
class TrackHold(Cell):
    """One side of a track-and-hold: transmission gate, half-size dummies and one MIM unit.

    The NMOS row sits in a p ring and the PMOS row above it in an n ring, their
    HOLD buses facing each other. Every net of the rows runs on a vertical met2
    trunk. HOLD climbs to the capacitor's met4 top plate beside the rings, and
    the capacitor's met3 bottom plate comes down to the p ring as VSS.
    """

    sizes: Path = SIZES

    @property
    def table(self):
        return load_sizes(self.sizes)

    @property
    def name(self):
        return "track_hold"

    @property
    def ports(self):
        return ("VIN", "PHI", "PHIB", "HOLD", "VDD", "VSS")

    @property
    def capacitor(self):
        return MimArray(side=self.table["hold"]["side"], pattern="A", dummies=False)

    def drawing(self):
        sizes = self.table
        switch_n, switch_p = sizes["switch_n"], sizes["switch_p"]
        for spec in (switch_n, switch_p):
            if spec["fingers"] != 2:
                raise ValueError(f"{self.sizes}: the switch rows are drawn for two fingers, not {spec['fingers']}")

        # nmos row in its ring, built downwards from y = 0
        nmos = ringed(Drawing(), [(switch_plan(switch_n, "PHI", "PHIB", "top"), "switch_n", {"S": "VSS"}, 0)],
                      device(switch_n["model"]), "switch_n", "VSS", 0)

        # pmos row in its ring, built upwards from y = 0
        pmos = ringed(Drawing(), [(switch_plan(switch_p, "PHIB", "PHI", "bottom"), "switch_p", {"S": "VDD"}, 0)],
                      device(switch_p["model"]), "switch_p", "VDD", 0, upwards=True)

        # stack the rings and join the rows
        cell = stacked(nmos, pmos)
        for net, place_um in TRUNKS.items():
            draw_trunk(cell, net, nm(place_um))

        self.add_capacitor(cell)
        self.label_ports(cell)
        return cell.at_origin()

    def lef_layers(self):
        return ("li1", "met1", "met2", "met3", "met4")

    def add_capacitor(self, cell):
        """The MIM unit right of the rings, HOLD up to its top plate and its bottom plate down to VSS."""
        drawn = renamed(self.capacitor.drawing(), {"TA": "HOLD", "BA": "VSS"})
        _, _, x1, _ = cell.bbox()
        ring = max((r for r in cell.net_rects("VSS", "met1") if r.y1 - r.y0 > r.x1 - r.x0), key=lambda r: r.x1)
        cx0, cy0, _, _ = drawn.bbox()
        cell.add(drawn, x1 + STACK_CLEARANCE - cx0, ring.y0 - cy0)

        # HOLD from the middle of its trunk through met3 to the top plate on met4
        trunk = max(cell.net_rects("HOLD", "met2"), key=lambda r: r.y1 - r.y0)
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


def switch_plan(spec, gate, dummy_gate, inner):
    """A switch row with HOLD and the switch's gate on the inner side, toward the other row.

    VIN, the dummy's gate and the end dummies' source lie on the outer side,
    so the short HOLD trunk between the rows crosses neither row.
    """
    outer = {"top": "bottom", "bottom": "top"}[inner]
    sides = {gate: inner, "HOLD": inner, dummy_gate: outer, "VIN": outer, "S": outer}
    levels = {gate: 0, "HOLD": 1, dummy_gate: 0, "VIN": 1, "S": 2}
    return RowPlan(nm(spec["w"]), nm(spec["l"]), STRIPS, (gate, dummy_gate, gate), sides, levels, True)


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
