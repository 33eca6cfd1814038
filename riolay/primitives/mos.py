from dataclasses import dataclass

from riolay.primitives.base import Primitive, check_count, check_range, size_text
from riolay.primitives.guard_ring import ring_around
from riolay.primitives.row import RowPlan, draw_row
from riolay.tech import LIBRARY, RULES as R, device, nm


def finish(drawing, spec, ring, bars, name="devices"):
    """Implants, threshold marker, well and ring around a drawn row, at the origin."""
    enclose(drawing, spec, ring, bars, name)
    return drawing.at_origin()


def enclose(drawing, spec, ring, bars, name="devices"):
    """Implants, threshold marker, well and ring around drawn rows, in place.

    Returns the ring's inner box in nm, or None without a ring.
    """
    x0, y0, x1, y1 = drawing.bbox(("diff",))
    grow = R.implant_enclosure
    drawing.rect("nsdm" if spec.polarity == "n" else "psdm", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if spec.threshold == "low":
        px0, py0, px1, py1 = drawing.bbox(("diff", "poly"))
        grow = R.lvtn_enclosure
        drawing.rect("lvtn", px0 - grow, py0 - grow, px1 + grow, py1 + grow)
    if ring:
        return ring_around(drawing, "n" if spec.polarity == "p" else "p", bars=bars, name=name)
    if spec.polarity == "p":
        grow = R.nwell_enclosure
        drawing.rect("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    return None


def finger_lines(model, w, l, pairs, start=0, prefix="XM"):
    lines = []
    for index, (drain, gate, source, body) in enumerate(pairs, start):
        lines.append(f"{prefix}{index} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}")
    return lines


def dummy_lines(model, w, l, plan):
    """The end dummies of a row, each between its end strip and the source."""
    if not plan.dummies:
        return []
    gate = plan.dummy_net
    return [f"XD{index} {inner} {gate} {plan.source} B {model} w={w:g} l={l:g}"
            for index, inner in enumerate((plan.strips[0], plan.strips[-1]))]


def check_size(primitive):
    spec = device(primitive.kind)
    check_range("w", primitive.w, spec.w)
    check_range("l", primitive.l, spec.l)


def check_flags(primitive):
    for flag in ("dummies", "ring"):
        if not isinstance(getattr(primitive, flag), bool):
            raise ValueError(f"{flag} must be True or False, not {getattr(primitive, flag)!r}")
    if primitive.dummies and not primitive.ring:
        raise ValueError("ring = False is refused with dummies, whose gates the ring ties to the body")


@dataclass(frozen=True)
class Mos(Primitive):
    """One transistor of one or more fingers on shared diffusion.

    Fingers alternate source and drain. The gate is strapped and contacted
    above the row, the drain bus lies above the gate bus and the source bus
    below the row.
    """

    kind: str = "nfet_01v8"
    w: float = 1.0
    l: float = 0.15
    fingers: int = 1
    dummies: bool = False
    ring: bool = True

    def __post_init__(self):
        check_size(self)
        check_count("fingers", self.fingers, LIBRARY["fingers"])
        check_flags(self)

    @property
    def spec(self):
        return device(self.kind)

    @property
    def name(self):
        name = f"mos_{self.kind}_w{size_text(self.w)}_l{size_text(self.l)}_f{self.fingers}"
        return name + ("_dummies" if self.dummies else "") + ("" if self.ring else "_bare")

    @property
    def ports(self):
        return ("D", "G", "S", "B")

    def plan(self):
        strips = tuple("S" if j % 2 == 0 else "D" for j in range(self.fingers + 1))
        return RowPlan(nm(self.w), nm(self.l), strips, ("G",) * self.fingers,
                       {"G": "top", "D": "top", "S": "bottom"}, {"G": 0, "D": 1, "S": 0},
                       self.dummies)

    def drawing(self):
        drawing, bars = draw_row(self.plan(), "mos")
        for net in ("D", "G", "S"):
            drawing.label(net, drawing.net_rects(net, "met1")[0])
        return finish(drawing, self.spec, self.ring, bars, "mos")

    def subckt_body(self):
        pairs = [("D", "G", "S", "B")] * self.fingers
        return (finger_lines(self.spec.model, self.w, self.l, pairs)
                + dummy_lines(self.spec.model, self.w, self.l, self.plan()))


def check_pattern(pattern, letters, counts):
    if not pattern or any(ch not in letters for ch in pattern):
        raise ValueError(f"pattern must use only the letters {letters}, not {pattern!r}")
    for letter, count in zip(letters, counts):
        if pattern.count(letter) != count:
            raise ValueError(f"pattern {pattern!r} must hold {letter} {count} times, "
                             f"one for each two-finger unit")


def unit_strips(pattern, drains):
    """Strips of a row of two-finger units (S, D, S) that share their sources."""
    strips = ["S"]
    for letter in pattern:
        strips += [drains[letter], "S"]
    return tuple(strips)


def unit_gates(pattern, gates):
    return tuple(g for letter in pattern for g in (gates[letter], gates[letter]))


def unit_pairs(pattern, drains, gates):
    pairs = []
    for letter in pattern:
        pairs += [(drains[letter], gates[letter], "S", "B")] * 2
    return pairs


def common_centroid(counts):
    """A symmetric order of units: even shares mirrored about the middle, an odd one at it.

    With more than one odd count the order is not symmetric, and the
    primitives ask for a pattern instead.
    """
    letters = "ABCDEFGHIJ"[:len(counts)]
    shares = [count // 2 for count in counts]
    total = sum(shares)

    # each unit goes to its evenly spaced place along the half, so no letter clusters
    places = sorted(((j + 0.5) * total / share, k) for k, share in enumerate(shares) for j in range(share))
    half = [letters[k] for _, k in places]
    middle = "".join(letter for letter, count in zip(letters, counts) if count % 2)
    left = "".join(half)
    return left + middle + left[::-1]


@dataclass(frozen=True)
class MosPair(Primitive):
    """Two matched transistors A and B, interdigitated, with a common source.

    fingers is the count of each device and must be even: the pattern is
    written in two-finger units (S, D, S), so "ABBA" with four fingers puts
    two units of each device in the order A B B A. Gate A is contacted above
    the row and gate B below it.
    """

    kind: str = "nfet_01v8"
    w: float = 1.0
    l: float = 0.15
    fingers: int = 4
    pattern: str = ""
    dummies: bool = True
    ring: bool = True

    def __post_init__(self):
        check_size(self)
        # both devices share one row, so each gets half of the library's fingers
        check_count("fingers", self.fingers, (2, LIBRARY["fingers"][1] // 2))
        if self.fingers % 2:
            raise ValueError(f"fingers = {self.fingers} must be even: each unit is two fingers")
        if not self.pattern and self.fingers // 2 % 2:
            raise ValueError(f"fingers = {self.fingers} gives each device an odd count of units, which no "
                             f"order on one row centres: give a pattern")
        check_pattern(self.units, "AB", (self.fingers // 2,) * 2)
        check_flags(self)

    @property
    def units(self):
        return self.pattern or common_centroid((self.fingers // 2,) * 2)

    @property
    def spec(self):
        return device(self.kind)

    @property
    def name(self):
        name = (f"pair_{self.kind}_w{size_text(self.w)}_l{size_text(self.l)}_f{self.fingers}"
                f"_{self.units.lower()}")
        return name + ("" if self.dummies else "_nodummies") + ("" if self.ring else "_bare")

    @property
    def ports(self):
        return ("DA", "DB", "GA", "GB", "S", "B")

    drains = {"A": "DA", "B": "DB"}
    gates = {"A": "GA", "B": "GB"}

    def plan(self):
        return RowPlan(nm(self.w), nm(self.l), unit_strips(self.units, self.drains),
                       unit_gates(self.units, self.gates),
                       {"GA": "top", "DA": "top", "DB": "top", "GB": "bottom", "S": "bottom"},
                       {"GA": 0, "DA": 1, "DB": 2, "GB": 0, "S": 1}, self.dummies)

    def drawing(self):
        drawing, bars = draw_row(self.plan(), "pair")
        for net in ("DA", "DB", "GA", "GB", "S"):
            drawing.label(net, drawing.net_rects(net, "met1")[0])
        return finish(drawing, self.spec, self.ring, bars, "pair")

    def subckt_body(self):
        return (finger_lines(self.spec.model, self.w, self.l,
                             unit_pairs(self.units, self.drains, self.gates))
                + dummy_lines(self.spec.model, self.w, self.l, self.plan()))
