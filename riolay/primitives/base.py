import json
from pathlib import Path

import klayout.db as kdb

from riolay.drawing import merged
from riolay.tech import DBU_UM, on_grid

GENERATOR = "riolay.build"


def check_range(name, value, bounds, source="kit"):
    check_number(name, value)
    low, high = bounds
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} um is outside the {source} range {low} to {high} um")
    check_grid(name, value)


def check_grid(name, value):
    if not on_grid(value):
        raise ValueError(f"{name} = {value} um is off the 0.005 um grid")


def check_count(name, value, bounds):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    low, high = bounds
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside the library range {low} to {high}")


def check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number in um, not {value!r}")


def size_text(value):
    text = f"{value:g}"
    return text.replace(".", "p")


class Primitive:
    """Views shared by every primitive: GDS, SPICE and LEF, one cell each."""

    def drawing(self):
        raise NotImplementedError

    def subckt_body(self):
        raise NotImplementedError

    @property
    def name(self):
        raise NotImplementedError

    @property
    def ports(self):
        raise NotImplementedError

    def layout(self, target=None):
        if target is None:
            target = kdb.Layout()
            target.dbu = DBU_UM
        return self.drawing().cell(target, self.name)

    def spice(self):
        lines = [f"* {self.name}: written by {GENERATOR} from {type(self).__name__}{self.describe()}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.subckt_body()
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def describe(self):
        fields = ", ".join(f"{key}={getattr(self, key)!r}" for key in self.__dataclass_fields__)
        return f"({fields})"

    def lef(self):
        drawing = self.drawing()
        x0, y0, x1, y1 = drawing.bbox()
        if (x0, y0) != (0, 0):
            raise ValueError(f"{self.name} is not drawn at the origin")

        def um(value):
            return f"{value * DBU_UM:.3f}"

        def rect_lines(boxes, indent):
            return [f"{indent}RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in boxes]

        lines = [f"# {self.name}: written by {GENERATOR}", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;',
                 'DIVIDERCHAR "/" ;', f"MACRO {self.name}", "  CLASS BLOCK ;",
                 f"  FOREIGN {self.name} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {um(x1)} BY {um(y1)} ;"]
        # each port's pin lies on the metal of its label
        pin_layers = {port: "met1" for port in self.ports}
        for text in reversed(drawing.labels):
            pin_layers[text.net] = text.layer
        for port in self.ports:
            rects = drawing.net_rects(port, pin_layers[port])
            if not rects:
                continue
            use = "GROUND" if port in ("VSS",) else "POWER" if port == "VDD" else "SIGNAL"
            lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT",
                      f"      LAYER {pin_layers[port]} ;"]
            lines += rect_lines(merged(rects), "        ")
            lines += ["    END", f"  END {port}"]
        lines.append("  OBS")
        for layer in self.lef_layers():
            rects = [r for r in drawing.rects if r.layer == layer
                     and (r.net not in self.ports or pin_layers[r.net] != layer)]
            if rects:
                lines.append(f"    LAYER {layer} ;")
                lines += rect_lines(merged(rects), "      ")
        lines += ["  END", f"END {self.name}", "END LIBRARY", ""]
        return "\n".join(lines)

    def lef_layers(self):
        return ("li1", "met1")

    def write_gds(self, path):
        target = kdb.Layout()
        target.dbu = DBU_UM
        self.layout(target)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = self.name
        target.write(str(path), options)

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        paths = {"gds": folder / f"{self.name}.gds", "spice": folder / f"{self.name}.spice",
                 "lef": folder / f"{self.name}.lef", "groups": folder / f"{self.name}.groups.json"}
        self.write_gds(paths["gds"])
        paths["spice"].write_text(self.spice())
        paths["lef"].write_text(self.lef())
        paths["groups"].write_text(self.record())
        return paths

    def record(self):
        """The matched groups and rows that the guard check reads, as JSON."""
        record = {"cell": self.name, "groups": self.drawing().groups()}
        return json.dumps(record, indent=1) + "\n"
