import re
import tomllib
from dataclasses import dataclass

import klayout.db as kdb
import pytest
from spice import ROOT

from riolay.catalogue import PRIMITIVES
from riolay.primitives import CommonCentroid, Mirror, MosPair
from riolay.tech import DBU_UM, LAYERS, STEP_UM, nm

CASES = ROOT / "tests" / "cases" / "centroids"
KINDS = {cls.__name__: cls for cls in (MosPair, Mirror, CommonCentroid)}
SIGNED_OFF = [primitive for primitive in PRIMITIVES if isinstance(primitive, tuple(KINDS.values()))]
DRAWN = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "nsdm", "psdm", "nwell")
WIRING = (("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
          ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("substrate", "tap"), ("nwell", "tap"))
GDS_HEADER = b"\x00\x06\x00\x02"
SOURCE = "S"
BODY = "B"

# rounding of the dbu sums, far below the grid step
SLACK = 1e-9


class CentroidError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    drain: str
    area: int
    moment_x: int
    moment_y: int
    box: kdb.Box


def read(gds):
    """The flattened top cell of a GDS; a missing, foreign or garbled file raises CentroidError."""
    if not gds.is_file():
        raise CentroidError(f"{gds} is missing")
    if gds.read_bytes()[:4] != GDS_HEADER:
        raise CentroidError(f"{gds} is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CentroidError(f"{gds} is garbled: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"{gds} has {len(tops)} top cells, not one")
    tops[0].flatten(True)
    return layout, tops[0]


def moments(region):
    """Twice the area and six times the first moments of a region, in dbu.

    KLayout runs a hull clockwise and its holes the other way, so the sums of
    a polygon come out negative and are turned over, its holes subtracting.
    """
    area = moment_x = moment_y = 0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        sums = [0, 0, 0]
        for points in contours:
            for a, b in zip(points, points[1:] + points[:1]):
                cross = a.x * b.y - b.x * a.y
                sums[0] += cross
                sums[1] += (a.x + b.x) * cross
                sums[2] += (a.y + b.y) * cross
        sign = -1 if sums[0] < 0 else 1
        area += sign * sums[0]
        moment_x += sign * sums[1]
        moment_y += sign * sums[2]
    return area, moment_x, moment_y


def extract(layout, top):
    """Trace the layout's own wiring and return one Gate per transistor that is not a dummy."""
    everywhere = layout.insert_layer(kdb.LayerInfo())
    top.shapes(everywhere).insert(top.bbox().enlarged(nm(1.0)))
    netlister = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlister.make_layer(layout.layer(*LAYERS[name]), name) for name in DRAWN}
    labels = netlister.make_text_layer(layout.layer(*LAYERS["met1_label"]), "met1_label")

    # channels and the source and drain diffusion beside them
    diff, poly = layers["diff"], layers["poly"]
    channel = diff & poly
    layers["sd"] = diff - poly
    layers["substrate"] = netlister.make_layer(everywhere, "everywhere") - layers["nwell"]
    for name in ("sd", "substrate"):
        netlister.register(layers[name], name)
    for model, implant, well in (("nfet", "nsdm", "substrate"), ("pfet", "psdm", "nwell")):
        netlister.extract_devices(kdb.DeviceExtractorMOS4Transistor(model),
                                  {"SD": layers["sd"], "G": channel & layers[implant], "P": poly,
                                   "W": layers[well]})

    # connectivity
    for name in {name for pair in WIRING for name in pair}:
        netlister.connect(layers[name])
    for a, b in WIRING:
        netlister.connect(layers[a], layers[b])
    netlister.connect(layers["met1"], labels)
    netlister.extract_netlist()

    gates = []
    for device in netlister.netlist().top_circuit().each_device():
        where = f"({device.trans.disp.x:.3f}, {device.trans.disp.y:.3f}) um"
        gate = device.net_for_terminal(kdb.DeviceClassMOS4Transistor.TERMINAL_G).name
        if not gate:
            raise CentroidError(f"the gate of the transistor at {where} has no label")
        if gate == BODY:
            continue
        sides = [device.net_for_terminal(terminal).name for terminal in
                 (kdb.DeviceClassMOS4Transistor.TERMINAL_S, kdb.DeviceClassMOS4Transistor.TERMINAL_D)]
        if SOURCE not in sides:
            raise CentroidError(f"neither side of the transistor at {where} is on the source {SOURCE}")
        drain = sides[1] if sides[0] == SOURCE else sides[0]
        if not drain:
            raise CentroidError(f"the drain of the transistor at {where} has no label")
        if drain == SOURCE:
            raise CentroidError(f"the transistor at {where} has the source {SOURCE} on both sides")
        shapes = kdb.Region()
        for region in netlister.shapes_of_terminal(device.terminal_ref("G")).values():
            shapes += region
        gates.append(Gate(drain, *moments(shapes), shapes.bbox()))
    if not gates:
        raise CentroidError("the layout holds no transistor outside the dummies")
    return gates


def offsets(gds):
    """Each device's gate-area centroid less the centre of all active gates, in um, by drain name."""
    gates = extract(*read(gds))
    box = kdb.Box()
    for gate in gates:
        box += gate.box

    # Box.center rounds to whole dbu, half a nm off the centre of an odd span
    centre_x, centre_y = (box.left + box.right) / 2, (box.bottom + box.top) / 2

    totals = {}
    for gate in gates:
        area, x, y = totals.get(gate.drain, (0, 0, 0))
        totals[gate.drain] = (area + gate.area, x + gate.moment_x, y + gate.moment_y)
    return {drain: ((x / (3 * area) - centre_x) * DBU_UM, (y / (3 * area) - centre_y) * DBU_UM)
            for drain, (area, x, y) in totals.items()}


def off_axes(found):
    """The axes in which some device's centroid lies more than one grid step from the centre."""
    return [axis for index, axis in enumerate("xy")
            if any(abs(offset[index]) > STEP_UM + SLACK for offset in found.values())]


def load(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def case_names(key):
    return [path.stem for path in sorted(CASES.glob("*.toml")) if key in load(path.stem)]


def case_params(key):
    params = []
    for name in case_names(key):
        case = load(name)
        marks = [pytest.mark.xfail(reason=case["miss"], strict=True)] if "miss" in case else []
        params.append(pytest.param(name, marks=marks, id=name))
    return params


def primitive(case):
    parameters = {key: tuple(value) if isinstance(value, list) else value
                  for key, value in case["parameters"].items()}
    return KINDS[case["primitive"]](**parameters)


def write_case(case, folder):
    """The case's GDS in folder, edited as the case asks; returns its path."""
    gds = primitive(case).write(folder)["gds"]
    if case.get("missing"):
        gds.unlink()
    if "gds_text" in case:
        gds.write_text(case["gds_text"])
    if "gds_truncate" in case:
        gds.write_bytes(gds.read_bytes()[:case["gds_truncate"]])
    if "remove_labels" in case or "erase" in case:
        layout = kdb.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        texts = top.shapes(layout.layer(*LAYERS["met1_label"]))
        for shape in [shape for shape in texts.each() if shape.text_string in case.get("remove_labels", ())]:
            texts.erase(shape)
        for edit in case.get("erase", ()):
            shapes = top.shapes(layout.layer(*LAYERS[edit["layer"]]))
            kept = kdb.Region(shapes) - kdb.Region(kdb.Box(*(nm(value) for value in edit["box"])))
            shapes.clear()
            shapes.insert(kept)
        layout.write(str(gds))
    return gds


def describe(found):
    return ", ".join(f"{drain} ({x:+.4f}, {y:+.4f}) um" for drain, (x, y) in sorted(found.items()))


def test_every_case_names_a_primitive_and_one_outcome():
    names = sorted(CASES.glob("*.toml"))
    assert names
    for path in names:
        case = load(path.stem)
        assert case["primitive"] in KINDS, path.name
        assert ("off_axes" in case) != ("error" in case), path.name
        assert set(case.get("off_axes", ())) <= {"x", "y"}, path.name
        primitive(case)


def test_catalogue_signs_off_every_kind():
    assert {type(primitive).__name__ for primitive in SIGNED_OFF} == set(KINDS)


@pytest.mark.parametrize("signed", SIGNED_OFF, ids=lambda primitive: primitive.name)
def test_signed_off_devices_share_the_centre(signed, tmp_path):
    found = offsets(signed.write(tmp_path)["gds"])

    assert sorted(found) == sorted(port for port in signed.ports if port.startswith("D"))
    assert off_axes(found) == [], describe(found)


@pytest.mark.parametrize("name", case_params("off_axes"))
def test_case_centred_or_rejected(name, tmp_path):
    case = load(name)
    found = offsets(write_case(case, tmp_path))

    assert sorted(found) == sorted(port for port in primitive(case).ports if port.startswith("D"))
    assert off_axes(found) == case["off_axes"], describe(found)


@pytest.mark.parametrize("name", case_names("hand"))
def test_offset_matches_hand_value(name, tmp_path):
    case = load(name)
    hand = case["hand"]
    found = offsets(write_case(case, tmp_path))

    x, y = found[hand["device"]]
    assert x == pytest.approx(hand["x"], abs=STEP_UM)
    assert y == pytest.approx(hand["y"], abs=STEP_UM)


@pytest.mark.parametrize("name", case_names("error"))
def test_unreadable_or_unlabelled_layout_fails(name, tmp_path):
    case = load(name)
    gds = write_case(case, tmp_path)

    with pytest.raises(CentroidError, match=re.escape(case["error"])):
        offsets(gds)


def test_centroid_weighs_gates_by_area():
    # a 1 x 2 gate at x = 0.5 and a 3 x 2 gate at x = 5.5 meet at (0.5 * 2 + 5.5 * 6) / 8 = 4.25
    gates = kdb.Region()
    gates.insert(kdb.Box(0, 0, 1000, 2000))
    gates.insert(kdb.Box(4000, 0, 7000, 2000))
    area, x, y = moments(gates)

    assert area == 2 * 8_000_000
    assert x / (3 * area) == pytest.approx(4250)
    assert y / (3 * area) == pytest.approx(1000)


def test_centroid_of_a_gate_with_a_hole():
    # a 4 x 4 square less a 1 x 1 hole at (2.5, 2.5) has its centroid at 2 - 0.5 / 15
    gate = kdb.Region(kdb.Box(0, 0, 4000, 4000)) - kdb.Region(kdb.Box(2000, 2000, 3000, 3000))
    area, x, y = moments(gate)

    assert area == 2 * 15_000_000
    assert x / (3 * area) == pytest.approx(2000 - 500 / 15)
    assert y / (3 * area) == pytest.approx(2000 - 500 / 15)
