from dataclasses import dataclass

from riolay.primitives.base import Primitive, check_count, size_text
from riolay.primitives.mos import (check_flags, check_pattern, check_size, common_centroid, dummy_lines,
                                   finger_lines, finish, unit_gates, unit_pairs, unit_strips)
from riolay.primitives.row import RowPlan, draw_row
from riolay.tech import LIBRARY, device, nm


@dataclass(frozen=True)
class Mirror(Primitive):
    """A current mirror on one row: gate and source shared, drains separate.

    ratios gives the two-finger units of each device. The first device is
    diode-connected, so its drain D0 is also the gate. The units are placed
    in a symmetric order unless pattern names one, with letters A, B, C, ...
    for the devices in the order of ratios. Without a pattern, at most one
    device may have an odd count.
    """

    kind: str = "pfet_01v8_lvt"
    w: float = 1.0
    l: float = 1.0
    ratios: tuple = (1, 2)
    pattern: str = ""
    dummies: bool = True
    ring: bool = True

    def __post_init__(self):
        check_size(self)
        if not isinstance(self.ratios, tuple):
            raise ValueError(f"ratios must be a tuple of unit counts, not {self.ratios!r}")
        outputs = len(self.ratios) - 1
        low, high = LIBRARY["mirror_outputs"]
        if not low <= outputs <= high:
            raise ValueError(f"ratios must name the diode and {low} to {high} outputs, not {self.ratios!r}")
        for index, count in enumerate(self.ratios):
            check_count(f"ratios[{index}]", count, LIBRARY["mirror_units"])
        odd = [letter for letter, count in zip(self.letters, self.ratios) if count % 2]
        if not self.pattern and len(odd) > 1:
            raise ValueError(f"ratios {self.ratios} give devices {', '.join(odd)} an odd count of units, "
                             f"and only one can take the middle: give a pattern")
        check_pattern(self.units, self.letters, self.ratios)
        if 2 * sum(self.ratios) > LIBRARY["fingers"][1]:
            raise ValueError(f"ratios {self.ratios} need {2 * sum(self.ratios)} fingers, "
                             f"more than the library range 1 to {LIBRARY['fingers'][1]}")
        check_flags(self)

    @property
    def letters(self):
        return "ABCDEFGHIJ"[:len(self.ratios)]

    @property
    def units(self):
        return self.pattern or common_centroid(self.ratios)

    @property
    def spec(self):
        return device(self.kind)

    @property
    def name(self):
        ratio = "x".join(str(count) for count in self.ratios)
        name = f"mirror_{self.kind}_w{size_text(self.w)}_l{size_text(self.l)}_r{ratio}_{self.units.lower()}"
        return name + ("" if self.dummies else "_nodummies") + ("" if self.ring else "_bare")

    @property
    def drains(self):
        return {letter: f"D{index}" for index, letter in enumerate(self.letters)}

    @property
    def ports(self):
        return tuple(self.drains.values()) + ("S", "B")

    def plan(self):
        gates = {letter: "D0" for letter in self.letters}
        sides = {net: "top" for net in self.drains.values()}
        sides["S"] = "bottom"
        levels = {net: index for index, net in enumerate(self.drains.values())}
        levels["S"] = 0
        return RowPlan(nm(self.w), nm(self.l), unit_strips(self.units, self.drains),
                       unit_gates(self.units, gates), sides, levels, self.dummies)

    def drawing(self):
        drawing, bars = draw_row(self.plan(), "mirror")
        for net in self.ports[:-1]:
            drawing.label(net, drawing.net_rects(net, "met1")[0])
        return finish(drawing, self.spec, self.ring, bars, "mirror")

    def subckt_body(self):
        gates = {letter: "D0" for letter in self.letters}
        return (finger_lines(self.spec.model, self.w, self.l, unit_pairs(self.units, self.drains, gates))
                + dummy_lines(self.spec.model, self.w, self.l, self.plan()))
