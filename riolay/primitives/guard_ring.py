from dataclasses import dataclass

from riolay.drawing import Drawing
from riolay.primitives.base import Primitive, check_range, size_text
from riolay.tech import DBU_UM, LIBRARY, RULES as R, nm, snap_down, snap_up

TAPS = {"p": "psdm", "n": "nsdm"}


@dataclass(frozen=True)
class GuardRing(Primitive):
    """A closed tap ring around an inner box.

    tap "p" is a p+ ring in the substrate, for NMOS; tap "n" is an n+ ring
    with the n-well that it ties, for PMOS. The ring carries licons and mcons
    at contact_pitch along each side and a met1 ring on top.
    """

    tap: str = "p"
    inner_width: float = 2.0
    inner_height: float = 2.0
    width: float = 0.34
    contact_pitch: float = 0.36
    net: str = "B"

    def __post_init__(self):
        if self.tap not in TAPS:
            raise ValueError(f"tap must be 'p' (substrate ring) or 'n' (n-well ring), not {self.tap!r}")
        check_range("inner_width", self.inner_width, LIBRARY["ring_inner"], source="library")
        check_range("inner_height", self.inner_height, LIBRARY["ring_inner"], source="library")
        check_range("width", self.width, LIBRARY["ring_width"], source="library")
        check_range("contact_pitch", self.contact_pitch, LIBRARY["contact_pitch"], source="library")
        if not self.net.isidentifier():
            raise ValueError(f"net must be a plain name, not {self.net!r}")

    @property
    def name(self):
        return (f"ring_{self.tap}_{size_text(self.inner_width)}x{size_text(self.inner_height)}"
                f"_w{size_text(self.width)}_p{size_text(self.contact_pitch)}")

    @property
    def ports(self):
        return (self.net,)

    def subckt_body(self):
        return []

    def drawing(self):
        return self.draw(0, 0, nm(self.inner_width), nm(self.inner_height)).at_origin()

    def draw(self, x0, y0, x1, y1):
        """The ring around the box (x0, y0, x1, y1), in nm."""
        d = Drawing()
        w = nm(self.width)
        middle = snap_down(w // 2)
        pitch = nm(self.contact_pitch)
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        for layer in ("tap", "li1", "met1"):
            for box in sides:
                d.rect(layer, *box, net=None if layer == "tap" else self.net)
        grow = R.implant_enclosure
        implant = TAPS[self.tap]
        d.rect(implant, x0 - w - grow, y0 - w - grow, x1 + w + grow, y0 + grow)
        d.rect(implant, x0 - w - grow, y1 - grow, x1 + w + grow, y1 + w + grow)
        d.rect(implant, x0 - w - grow, y0 + grow, x0 + grow, y1 - grow)
        d.rect(implant, x1 - grow, y0 + grow, x1 + w + grow, y1 - grow)
        if self.tap == "n":
            well = R.nwell_enclosure
            d.rect("nwell", x0 - w - well, y0 - w - well, x1 + w + well, y1 + w + well)

        # contacts stop short of the corners, where licon.7 cannot hold, and the
        # side contacts keep mcon spacing from those of the top and bottom
        half = R.licon_size // 2
        corner = middle + R.mcon_space
        for start, stop, fixed, horizontal in ((x0 + half, x1 - half, y0 - middle, True),
                                               (x0 + half, x1 - half, y1 + middle, True),
                                               (y0 + corner, y1 - corner, x0 - middle, False),
                                               (y0 + corner, y1 - corner, x1 + middle, False)):
            for along in spaced(start, stop, pitch):
                cx, cy = (along, fixed) if horizontal else (fixed, along)
                d.square("licon", cx, cy, R.licon_size)
                d.square("mcon", cx, cy, R.mcon_size)
        d.label(self.net, d.net_rects(self.net, "met1")[0])
        return d


def spaced(first, last, pitch):
    """Centres from first to last at no more than pitch, on the grid."""
    if last < first:
        return []
    count = (last - first) // pitch + 1
    span = (count - 1) * pitch
    start = snap_down(first + (last - first - span) // 2)
    return [start + k * pitch for k in range(count)]


def ring_around(drawing, tap, width=0.34, contact_pitch=0.36, net="B", bars=(), name="devices",
                extent=("diff",), clearance=R.ring_clearance):
    """Add a guard ring around a device drawing, clear of its devices and wires.

    The devices are the shapes on the extent layers, diffusion for transistors
    and poly for resistors, and they are marked as a group under name, for the
    guard check. Returns the ring's inner box in nm.
    """
    dx0, dy0, dx1, dy1 = drawing.bbox(extent)
    drawing.mark("group", name, (dx0, dy0, dx1, dy1), (tap, contact_pitch))
    wx0, wy0, wx1, wy1 = drawing.bbox(("poly", "li1", "met1", "licon", "mcon", "npc", "via", "met2"))
    x0 = min(dx0 - clearance, wx0 - R.ring_wire_clearance)
    y0 = min(dy0 - clearance, wy0 - R.ring_wire_clearance)
    x1 = max(dx1 + clearance, wx1 + R.ring_wire_clearance)
    y1 = max(dy1 + clearance, wy1 + R.ring_wire_clearance)
    x0, y0 = -snap_up(-x0), -snap_up(-y0)
    x1, y1 = snap_up(x1), snap_up(y1)
    ring = GuardRing(tap, (x1 - x0) * DBU_UM, (y1 - y0) * DBU_UM, width, contact_pitch, net)
    drawing.add(ring.draw(x0, y0, x1, y1))
    half = snap_down(nm(width) // 2)
    for outward, bar_x0, bar_x1, cy in bars:
        if outward < 0:
            drawing.rect("li1", x0 - half, cy - R.li1_width // 2 - 10, bar_x0 + R.li1_width,
                         cy + R.li1_width // 2 + 10, net)
        else:
            drawing.rect("li1", bar_x1 - R.li1_width, cy - R.li1_width // 2 - 10, x1 + half,
                         cy + R.li1_width // 2 + 10, net)
    return x0, y0, x1, y1
