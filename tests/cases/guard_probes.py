"""Small cells around a guarded SUM route, each a case of the guard check's rules."""

import klayout.db as db

from bhiko.tech import LAYERS

def new():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    return layout, top


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))


def label(layout, cell, metal, text, x, y):
    cell.shapes(layout.layer(*LAYERS[metal + ".text"])).insert(db.Text(text, db.Trans(x, y)))


def ring(layout, cell, metal, x1, y1, x2, y2, width=1000):
    region = db.Region(db.Box(x1, y1, x2, y2)) - db.Region(db.Box(x1 + width, y1 + width, x2 - width, y2 - width))
    for polygon in region.each():
        cell.shapes(layout.layer(*LAYERS[metal])).insert(polygon)


def base(metal="Metal1"):
    """A VREF ring on one metal in the top cell, 20 by 10 um."""
    layout, top = new()
    ring(layout, top, metal, 0, 0, 20000, 10000)
    label(layout, top, metal, "VREF", 500, 500)
    return layout, top


def sum_route(layout, cell, metal="Metal1"):
    box(layout, cell, metal, 3000, 4500, 17000, 5500)
    label(layout, cell, metal, "SUM", 3500, 5000)


def part_strap(where):
    """A placed part draws SUM on Metal1 and a VDD strap on Metal2 across it, or the top cell draws the strap."""
    layout, top = base()
    part = layout.create_cell("part")
    sum_route(layout, part)
    box(layout, top if where == "top" else part, "Metal2", 9500, -20000, 10500, 30000)
    top.insert(db.CellInstArray(part.cell_index(), db.Trans()))
    label(layout, top, "Metal1", "SUM", 3500, 5000)
    label(layout, top, "Metal2", "VDD", 10000, -19000)
    return layout, top


def foreign_mim():
    """SUM's TopMetal1 over another capacitor, top plate IBIAS and bottom plate VREF."""
    layout, top = base("TopMetal1")
    sum_route(layout, top, "TopMetal1")
    box(layout, top, "Metal5", 8000, -6000, 12000, 7000)
    box(layout, top, "MIM", 8600, -5400, 11400, 6400)
    box(layout, top, "Vmim", 9500, -4500, 10500, -3500)
    box(layout, top, "TopMetal1", 8600, -5400, 11400, -2500)
    label(layout, top, "TopMetal1", "IBIAS", 10000, -3000)
    box(layout, top, "TopVia1", 8200, 200, 8500, 500)
    return layout, top


def plate_net(gap):
    """SUM's own capacitor, with an OUT Metal5 strip under SUM's TopMetal1 route, joined to the bottom plate
    or gap nm from it."""
    layout, top = new()
    ring(layout, top, "TopMetal1", 0, 0, 60000, 20000)
    label(layout, top, "TopMetal1", "VREF", 500, 500)
    box(layout, top, "Metal5", 3000, 3000, 15000, 17000)
    box(layout, top, "MIM", 3600, 3600, 14400, 16400)
    box(layout, top, "Vmim", 8000, 9000, 9000, 10000)
    box(layout, top, "TopMetal1", 3600, 3600, 14400, 16400)
    box(layout, top, "TopMetal1", 14400, 9000, 55000, 11000)
    label(layout, top, "TopMetal1", "SUM", 50000, 10000)
    box(layout, top, "Metal5", 15000 + gap, 9500, 50000, 10500)
    label(layout, top, "Metal5", "OUT", 49000, 10000)
    return layout, top


def foreign_poly():
    """An IBIAS GatPoly line with its own contact under SUM's Metal1 inside the ring."""
    layout, top = base()
    sum_route(layout, top)
    box(layout, top, "GatPoly", 9800, -20000, 10200, 30000)
    box(layout, top, "Cont", 9850, -19500, 10150, -19200)
    box(layout, top, "Metal1", 9500, -19800, 10500, -18900)
    label(layout, top, "Metal1", "IBIAS", 10000, -19300)
    return layout, top


def sum_on_activ():
    """SUM runs on Activ far outside the ring."""
    layout, top = base()
    sum_route(layout, top)
    box(layout, top, "Cont", 16000, 4850, 16300, 5150)
    box(layout, top, "Activ", 15800, 4700, 60000, 5300)
    return layout, top


def two_metals_up():
    """IBIAS on Metal3 over SUM's Metal1, with nothing on Metal2 between."""
    layout, top = base()
    sum_route(layout, top)
    box(layout, top, "Metal3", 9500, -20000, 10500, 30000)
    label(layout, top, "Metal3", "IBIAS", 10000, -19000)
    return layout, top
