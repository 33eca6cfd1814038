import klayout.db as kdb

from riolay.tech import LAYERS


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))
