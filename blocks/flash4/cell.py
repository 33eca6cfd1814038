import tomllib
from dataclasses import replace
from pathlib import Path

from riolay.drawing import Drawing
from riolay.primitives.base import Primitive


def load_sizes(path):
    """A cell's sizing table."""
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def renamed(drawing, nets):
    """A copy of a drawing with its nets renamed and its labels dropped."""
    result = Drawing()
    result.rects = [replace(r, net=nets.get(r.net, r.net)) for r in drawing.rects]
    result.marks = list(drawing.marks)
    return result


class Cell(Primitive):
    """A quantiser cell: its netlist is an xschem schematic, so it writes only GDS, LEF and its record."""

    def subckt_body(self):
        raise NotImplementedError(f"the netlist of {self.name} is its xschem schematic")

    def label_ports(self, drawing, chosen=None):
        """Label each port on its widest met1 rectangle, the lowest of equals, unless chosen names one."""
        chosen = chosen or {}
        for port in self.ports:
            if port in chosen:
                drawing.label(port, chosen[port])
                continue
            rects = drawing.net_rects(port, "met1")
            if not rects:
                raise ValueError(f"{self.name}: port {port} has no met1")
            drawing.label(port, max(rects, key=lambda r: (r.x1 - r.x0, -r.y0)))

    def write(self, folder):
        """Write NAME.gds, NAME.lef and the guard check's NAME.groups.json."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        paths = {"gds": folder / f"{self.name}.gds", "lef": folder / f"{self.name}.lef",
                 "groups": folder / f"{self.name}.groups.json"}
        self.write_gds(paths["gds"])
        paths["lef"].write_text(self.lef())
        paths["groups"].write_text(self.record())
        return paths
