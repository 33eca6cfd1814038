from dataclasses import dataclass
from pathlib import Path

from blocks.flash4.cell import Cell, load_sizes, renamed
from riolay.primitives import PolyLadder
from riolay.primitives.ladder import RING_WIDTH
from riolay.tech import nm

SIZES = Path(__file__).resolve().parents[2] / "schematics" / "ladder.toml"


@dataclass(frozen=True)
class Ladder(Cell):
    """The quantiser's reference ladder, a PolyLadder from VSS to VDD drawn from its sizing table.

    The string's low end is joined to its ring, so that VSS is one piece.
    """

    sizes: Path = SIZES

    @property
    def string(self):
        table = load_sizes(self.sizes)
        unit = table["unit"]
        if unit["model"] != "res_xhigh_po":
            raise ValueError(f"{self.sizes}: unit model must be res_xhigh_po, not {unit['model']!r}")
        return PolyLadder(width=unit["width"], length=unit["length"], units=table["units"],
                          taps=tuple(table["taps"]))

    @property
    def name(self):
        return "ladder"

    @property
    def ports(self):
        return tuple(f"TAP{node}" for node in self.string.taps) + ("VDD", "VSS")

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

        # The ladder's current returns through VSS at the low end. A label on the
        # ring would put the ring's metal, tens of ohms, under every tap.
        self.label_ports(drawing, {"VSS": strap})
        return drawing
