import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from riolay.tech import LAYERS, STEP_UM

TAPS = ("p", "n")
GDS_HEADER = b"\x00\x06\x00\x02"
DUMMY_REACH_UM = 1.0

# A dummy row lies one row pitch from the array's edge row, and no array of
# the library has a row pitch over 7 um.
DUMMY_ROW_REACH_UM = 7.0

# Look for a broken ring up to 6 um from its group's box. The deepest bus
# stack that the library draws puts the ring's inner edge 4.1 um from it.
SEARCH_UM = 6.0

# Check rings at twice the database unit, so that half of an odd contact
# pitch is a whole number.
SCALE = 2


class GuardsError(ValueError):
    """An input that the guard check cannot read."""


@dataclass(frozen=True)
class Row:
    name: str
    active: tuple
    l: float


@dataclass(frozen=True)
class Array:
    name: str
    active: tuple
    l: float


@dataclass(frozen=True)
class Group:
    name: str
    tap: str
    contact_pitch: float
    box: tuple
    rows: tuple
    arrays: tuple


@dataclass(frozen=True)
class Record:
    cell: str
    groups: tuple


def record_path_for(gds_path):
    return Path(gds_path).with_suffix(".groups.json")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def field(entry, key, where, path):
    if not isinstance(entry, dict):
        raise GuardsError(f"record {path}: {where} must be an object")
    if key not in entry:
        raise GuardsError(f"record {path}: {where} lacks {key}")
    return entry[key]


def name_field(entry, where, path):
    value = field(entry, "name", where, path)
    if not isinstance(value, str) or not value:
        raise GuardsError(f"record {path}: {where}.name must be a name, not {value!r}")
    return value


def length_field(entry, key, where, path):
    value = field(entry, key, where, path)
    if not is_number(value) or value <= 0:
        raise GuardsError(f"record {path}: {where}.{key} must be a length in um, not {value!r}")
    return float(value)


def box_field(entry, key, where, path):
    value = field(entry, key, where, path)
    if (not isinstance(value, list) or len(value) != 4 or not all(is_number(v) for v in value)
            or value[2] <= value[0] or value[3] <= value[1]):
        raise GuardsError(f"record {path}: {where}.{key} must be [x0, y0, x1, y1] in um "
                          f"with x1 > x0 and y1 > y0, not {value!r}")
    return tuple(float(v) for v in value)


def matched_field(entry, key, kind, where, path):
    """The rows or arrays of a group, each a name, an active box and a gate length."""
    entries = field(entry, key, where, path)
    if not isinstance(entries, list):
        raise GuardsError(f"record {path}: {where}.{key} must be a list")
    parsed = []
    for number, item in enumerate(entries):
        item_where = f"{where}.{key}[{number}]"
        parsed.append(kind(name_field(item, item_where, path), box_field(item, "active", item_where, path),
                           length_field(item, "l", item_where, path)))
    return tuple(parsed)


def inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def check_arrays(rows, arrays, where, path):
    """Each array must be the bounding box of the rows inside it, or its edge rows are unknown."""
    for number, array in enumerate(arrays):
        boxes = [row.active for row in rows if inside(row.active, array.active)]
        if not boxes or (min(box[0] for box in boxes), min(box[1] for box in boxes),
                         max(box[2] for box in boxes), max(box[3] for box in boxes)) != array.active:
            raise GuardsError(f"record {path}: {where}.arrays[{number}] ({array.name}) is not the bounding "
                              f"box of the rows inside it")


def read_record(path):
    """Read and check a groups record; a missing or garbled one raises GuardsError."""
    path = Path(path)
    if not path.is_file():
        raise GuardsError(f"record {path} is missing")
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise GuardsError(f"record {path} cannot be read: {error.strerror}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GuardsError(f"record {path} is not JSON: {error}") from error

    cell = field(data, "cell", "the record", path)
    if not isinstance(cell, str) or not cell:
        raise GuardsError(f"record {path}: cell must be a cell name, not {cell!r}")
    entries = field(data, "groups", "the record", path)
    if not isinstance(entries, list):
        raise GuardsError(f"record {path}: groups must be a list")

    groups = []
    for index, entry in enumerate(entries):
        where = f"groups[{index}]"
        name = name_field(entry, where, path)
        tap = field(entry, "tap", where, path)
        if tap not in TAPS:
            raise GuardsError(f"record {path}: {where}.tap must be 'p' or 'n', not {tap!r}")
        pitch = length_field(entry, "contact_pitch", where, path)
        box = box_field(entry, "box", where, path)
        rows = matched_field(entry, "rows", Row, where, path)
        arrays = matched_field(entry, "arrays", Array, where, path)
        check_arrays(rows, arrays, where, path)
        groups.append(Group(name, tap, pitch, box, rows, arrays))
    return Record(cell, tuple(groups))


def read_layout(path):
    """Read a GDS file; a missing, unreadable or garbled one raises GuardsError."""
    path = Path(path)
    if not path.is_file():
        raise GuardsError(f"GDS {path} is missing")
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise GuardsError(f"GDS {path} cannot be read: {error.strerror}") from error
    if header != GDS_HEADER:
        raise GuardsError(f"GDS {path} is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardsError(f"GDS {path} is garbled: {str(error).split(' in Layout.read')[0]}") from error
    return layout


class Flat:
    """Every shape of one cell and its children, one region a layer."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index))

    def units(self, um, scale=1):
        return round(um / self.dbu) * scale

    def box(self, values, scale=1):
        return kdb.Box(*(self.units(value, scale) for value in values))

    def place(self, x, y, scale=1):
        return f"({x * self.dbu / scale:.3f}, {y * self.dbu / scale:.3f}) um"


def taps(flat):
    tap = flat.region("tap")
    nwell = flat.region("nwell")
    return {"p": tap & flat.region("psdm") - nwell, "n": tap & flat.region("nsdm") & nwell}


def encloses(region, box):
    """Whether a merged polygon of region has a hole that holds the whole box."""
    for polygon in region.each():
        if not polygon.bbox().contains(box.p1) or not polygon.bbox().contains(box.p2):
            continue
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if (kdb.Region(box) - inside).is_empty():
                return True
    return False


def side_extents(near, box, reach):
    """Inner and outer edge of the ring on each side of the box, from its nearest tap.

    A side with no tap at all is taken to span the whole search band, so that
    its gap runs between the ends of the neighbouring sides.
    """
    sides = {"left": (kdb.Box(box.left - reach, box.bottom, box.left, box.top), box.left, -1,
                      lambda b: (b.right, b.left)),
             "bottom": (kdb.Box(box.left, box.bottom - reach, box.right, box.bottom), box.bottom, -1,
                        lambda b: (b.top, b.bottom)),
             "right": (kdb.Box(box.right, box.bottom, box.right + reach, box.top), box.right, 1,
                       lambda b: (b.left, b.right)),
             "top": (kdb.Box(box.left, box.top, box.right, box.top + reach), box.top, 1,
                     lambda b: (b.bottom, b.top))}
    inner, outer = {}, {}
    for side, (slab, edge, outward, facing) in sides.items():
        pieces = [polygon.bbox() for polygon in (near & kdb.Region(slab)).each()]
        if pieces:
            inner[side], outer[side] = min((facing(piece) for piece in pieces),
                                           key=lambda pair: abs(pair[0] - edge))
        else:
            inner[side], outer[side] = edge, edge + outward * reach
    return (kdb.Box(inner["left"], inner["bottom"], inner["right"], inner["top"]),
            kdb.Box(outer["left"], outer["bottom"], outer["right"], outer["top"]))


def ring_findings(flat, group, tap):
    prefix = f"group {group.name}: "
    box = flat.box(group.box, SCALE)

    # closed as drawn
    ring = tap.transformed(kdb.ICplxTrans(SCALE)).merged()
    if encloses(ring, box):
        return []
    centre = box.center()
    missing = [prefix + f"no closed {group.tap} ring, at {flat.place(centre.x, centre.y, SCALE)}"]

    # any tap near the box
    reach = flat.units(SEARCH_UM, SCALE)
    band_box = box.enlarged(reach, reach)
    band = kdb.Region(band_box) - kdb.Region(box)
    near = ring & band
    if near.is_empty():
        return missing

    # bridge gaps up to the pitch
    # Grow with octagon corners, so that a gap across a ring corner is measured
    # corner to corner (to within 8 % when it is slanted), and cut the box out
    # again, so that a coarse pitch cannot close the hole over the box. At twice
    # the scale, half the pitch is its length in database units.
    grow = flat.units(group.contact_pitch)
    bridged = (ring.sized(grow, grow, 1) - kdb.Region(box)).merged()
    if encloses(bridged, box):
        return []

    # locate the gaps
    # A gap is what the bridged tap leaves of the ring's track, and only a piece
    # that cuts the track from its inner edge to its outer edge counts.
    inner, frame = side_extents(near, box, reach)
    frame = frame & (near.bbox() + box)
    track = kdb.Region(frame) - kdb.Region(inner)
    inside = kdb.Region(inner)
    outside = kdb.Region(band_box) - kdb.Region(frame)
    places = []
    for gap in (track - bridged).merged().each():
        edge = kdb.Region(gap).sized(1)
        if not (edge & inside).is_empty() and not (edge & outside).is_empty():
            middle = gap.bbox().center()
            places.append((middle.x, middle.y))
    if not places:
        return missing
    return [prefix + f"ring gap wider than the contact pitch {group.contact_pitch:g} um, "
            f"at {flat.place(x, y, SCALE)}" for x, y in sorted(places)]


def boxes_region(boxes):
    region = kdb.Region()
    for box in boxes:
        region.insert(box)
    return region


def of_length(flat, gates, length):
    """The gates whose length in x is length um, to the grid step."""
    step = flat.units(STEP_UM)
    return [gate for gate in gates if round(gate.width() / step) == round(length / STEP_UM)]


def dummy_findings(flat, group, gates, diffusion):
    reach = flat.units(DUMMY_REACH_UM)
    findings = []
    for row in group.rows:
        active = flat.box(row.active)
        beside = [gate for gate in of_length(flat, gates, row.l)
                  if gate.top > active.bottom and gate.bottom < active.top]
        ends = {"left": [gate for gate in beside if 0 <= active.left - gate.right <= reach],
                "right": [gate for gate in beside if 0 <= gate.left - active.right <= reach]}

        # Find the row's diffusion from its gates rather than its active box: a cut
        # just inside the box leaves a sliver of the box on the dummy's piece.
        own = diffusion.overlapping(boxes_region(gate for gate in gates if gate.inside(active)))

        middle = (active.bottom + active.top) / 2
        for end, x in (("left", active.left), ("right", active.right)):
            if any(not kdb.Region(gate).inside(own).is_empty() for gate in ends[end]):
                continue
            fault = (f"has its {end} end dummy on separate diffusion" if ends[end]
                     else f"has no dummy at its {end} end")
            findings.append(f"group {group.name}: row {row.name} {fault}, at {flat.place(x, middle)}")
    return findings


def covers(dummy, gate, side, edge, reach):
    """Whether dummy lies over or under gate, beyond the array's edge at edge and within reach."""
    distance = dummy.bottom - edge if side == "above" else edge - dummy.top
    return dummy.left < gate.right and dummy.right > gate.left and 0 <= distance <= reach


def array_findings(flat, group, gates):
    reach = flat.units(DUMMY_ROW_REACH_UM)
    findings = []
    for array in group.arrays:
        box = flat.box(array.active)
        rows = [flat.box(row.active) for row in group.rows if inside(row.active, array.active)]
        # a dummy row belongs to the array's group, inside its ring
        within = flat.box(group.box)
        dummies = [gate for gate in of_length(flat, gates, array.l) if gate.inside(within)]
        for side, edge in (("above", box.top), ("below", box.bottom)):
            outer = [gate for row in rows if (row.top if side == "above" else row.bottom) == edge
                     for gate in gates if gate.inside(row)]
            if not all(any(covers(dummy, gate, side, edge, reach) for dummy in dummies) for gate in outer):
                findings.append(f"group {group.name}: array {array.name} has no dummy row {side} it, "
                                f"at {flat.place((box.left + box.right) / 2, edge)}")
    return findings


def examine(gds_path, record_path=None):
    """The record and the findings of one cell; unreadable inputs raise GuardsError."""
    layout = read_layout(gds_path)
    record = read_record(record_path_for(gds_path) if record_path is None else record_path)
    cell = layout.cell(record.cell)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "no cell"
        raise GuardsError(f"record names cell {record.cell}, which is not in GDS {gds_path} "
                          f"(it holds {names})")

    flat = Flat(layout, cell)
    ring_taps = taps(flat)
    diffusion = flat.region("diff").merged()
    gates = [polygon.bbox() for polygon in (flat.region("poly") & diffusion).merged().each()]
    findings = []
    for group in record.groups:
        findings += ring_findings(flat, group, ring_taps[group.tap])
        findings += dummy_findings(flat, group, gates, diffusion)
        findings += array_findings(flat, group, gates)
    return record, [f"{record.cell}: {finding}" for finding in findings]


def check(gds_path, record_path=None):
    """Findings of the guard-ring and dummy check for one cell, empty when clean."""
    return examine(gds_path, record_path)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m riolay.checks.guards",
                                     description="Check guard rings and end dummies against each "
                                                 "cell's NAME.groups.json record.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS file, with its record beside it")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            record, findings = examine(path)
        except GuardsError as error:
            print(f"guards: {error}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(f"guards: {finding}")
        if findings:
            status = max(status, 1)
        else:
            count = len(record.groups)
            print(f"guards: {record.cell}: {count} group{'' if count == 1 else 's'} clean")
    return status


if __name__ == "__main__":
    sys.exit(main())
