from dataclasses import dataclass, field

import klayout.db as kdb

from riolay.tech import DBU_UM, LAYERS, STEP, snap_down


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)


@dataclass(frozen=True)
class Label:
    net: str
    layer: str
    x: int
    y: int

    def moved(self, dx, dy):
        return Label(self.net, self.layer, self.x + dx, self.y + dy)


@dataclass(frozen=True)
class Mark:
    """A named box that the layout checks read: a matched row, an array of rows or a ringed group."""

    kind: str
    name: str
    x0: int
    y0: int
    x1: int
    y1: int
    data: tuple = ()

    def moved(self, dx, dy):
        return Mark(self.kind, self.name, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.data)


@dataclass
class Drawing:
    """Rectangles in database units, each routing shape tagged with its net."""

    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    marks: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % STEP:
                raise ValueError(f"{layer} edge {value} nm is off the {STEP} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{layer} rectangle ({x0}, {y0}, {x1}, {y1}) is empty")
        self.rects.append(Rect(layer, x0, y0, x1, y1, net))

    def square(self, layer, cx, cy, size, net=None):
        half = size // 2
        self.rect(layer, cx - half, cy - half, cx - half + size, cy - half + size, net)

    def label(self, net, rect):
        """Label a port at the middle of one of its metal rectangles."""
        cx = snap_down((rect.x0 + rect.x1) // 2)
        cy = snap_down((rect.y0 + rect.y1) // 2)
        self.labels.append(Label(net, rect.layer, cx, cy))

    def add(self, other, dx=0, dy=0):
        self.rects.extend(r.moved(dx, dy) for r in other.rects)
        self.labels.extend(t.moved(dx, dy) for t in other.labels)
        self.marks.extend(m.moved(dx, dy) for m in other.marks)

    def mark(self, kind, name, box, data=()):
        self.marks.append(Mark(kind, name, *box, tuple(data)))

    def groups(self):
        """The record of ringed groups and their matched rows, in um."""
        def um(mark):
            return [round(value * DBU_UM, 3) for value in (mark.x0, mark.y0, mark.x1, mark.y1)]

        def inside(row, group):
            return (group.x0 <= row.x0 and row.x1 <= group.x1
                    and group.y0 <= row.y0 and row.y1 <= group.y1)

        def entries(kind, group):
            return [{"name": mark.name, "active": um(mark), "l": round(mark.data[0] * DBU_UM, 3)}
                    for mark in self.marks if mark.kind == kind and inside(mark, group)]

        records = []
        for group in (m for m in self.marks if m.kind == "group"):
            tap, pitch = group.data
            records.append({"name": group.name, "tap": tap, "contact_pitch": pitch, "box": um(group),
                            "rows": entries("row", group), "arrays": entries("array", group)})
        return records

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if not chosen:
            raise ValueError("drawing has no shapes on the asked layers")
        return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                max(r.x1 for r in chosen), max(r.y1 for r in chosen))

    def moved(self, dx, dy):
        result = Drawing()
        result.add(self, dx, dy)
        return result

    def at_origin(self):
        x0, y0, _, _ = self.bbox()
        return self.moved(-x0, -y0)

    def net_rects(self, net, layer=None):
        return [r for r in self.rects if r.net == net and (layer is None or r.layer == layer)]

    def cell(self, layout, name):
        if abs(layout.dbu - DBU_UM) > 1e-12:
            raise ValueError(f"layout dbu must be {DBU_UM} um")
        cell = layout.create_cell(name)
        for rect in self.rects:
            index = layout.layer(*LAYERS[rect.layer])
            cell.shapes(index).insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        for text in self.labels:
            index = layout.layer(*LAYERS[text.layer + "_label"])
            cell.shapes(index).insert(kdb.Text(text.net, kdb.Trans(text.x, text.y)))
            pins = [r for r in self.net_rects(text.net, text.layer)
                    if r.x0 <= text.x <= r.x1 and r.y0 <= text.y <= r.y1]
            pin = layout.layer(*LAYERS[text.layer + "_pin"])
            cell.shapes(pin).insert(kdb.Box(pins[0].x0, pins[0].y0, pins[0].x1, pins[0].y1))
        for name in LAYERS:
            layout.layer(*LAYERS[name])
        return cell


def merged(rects):
    """Merge rectangles of one layer into a list of (x0, y0, x1, y1) boxes."""
    region = kdb.Region()
    for r in rects:
        region.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    region.merge()
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)
