import klayout.db as kdb

from riolay.tech import LAYERS


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))


def labels(layout):
    """The met1 label texts of the top cell and their places."""
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS["met1_label"]))
    return [(shape.text.string, kdb.Point(shape.text.x, shape.text.y)) for shape in shapes.each()
            if shape.is_text()]


def check_cell_views(cell, paths):
    """One top cell of the cell's name in the GDS, its LEF macro, and the guard record."""
    layout = read_gds(paths["gds"])
    assert sorted(paths) == ["gds", "groups", "lef"]
    assert layout.cells() == 1
    assert layout.top_cell().name == cell.name
    assert f"\nMACRO {cell.name}\n" in paths["lef"].read_text()


def check_port_labels(cell, paths):
    """Every port labelled once, inside a met1 shape."""
    layout = read_gds(paths["gds"])
    met1 = region(layout, "met1").merged()
    texts = labels(layout)
    assert sorted(name for name, _ in texts) == sorted(cell.ports)
    for name, point in texts:
        assert any(polygon.inside(point) for polygon in met1.each()), name
