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
