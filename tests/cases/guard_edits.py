"""Changed copies of the built guarded_route cell, for the guard check's cases."""

import klayout.db as db

from bhiko.tech import LAYERS
from layout_edits import _layer, _open


def _replace(cell, index, region):
    cell.shapes(index).clear()
    for polygon in region.each():
        cell.shapes(index).insert(polygon)


def _rings(layout, cell, metal):
    """The top cell's shapes on a metal, merged, and among them the polygons that have a hole."""
    shapes = db.Region(cell.shapes(_layer(layout, metal))).merged()
    return shapes, [polygon for polygon in shapes.each() if polygon.holes()]


def _biggest_hole(polygon):
    boxes = [db.Polygon(list(polygon.each_point_hole(index))).bbox() for index in range(polygon.holes())]
    return max(boxes, key=lambda box: box.area())


def gap(gds, cell_name, metal, width, out, part=None):
    """A slot `width` nm wide through the top side of the first ring on a metal, over the middle of its hole,
    in the top cell or in the cell of a placed part."""
    layout, cell = _open(gds, cell_name)
    if part is not None:
        cell = layout.cell(part)
    shapes, rings = _rings(layout, cell, metal)
    if not rings:
        raise LookupError(f"no ring on {metal}")
    hole = _biggest_hole(rings[0])
    x = hole.center().x
    slot = db.Region(db.Box(x, hole.top - 10, x + width, rings[0].bbox().top + 10))
    _replace(cell, _layer(layout, metal), shapes - slot)
    layout.write(str(out))
    return out


def no_rings(gds, cell_name, metal, out):
    """Every ring of the top cell on the metal taken away, the route left as it was."""
    layout, cell = _open(gds, cell_name)
    shapes, rings = _rings(layout, cell, metal)
    if not rings:
        raise LookupError(f"no ring on {metal}")
    _replace(cell, _layer(layout, metal), shapes - db.Region(rings))
    layout.write(str(out))
    return out


def untied(gds, cell_name, instance_cell, out):
    """The guard's Metal1 cut back 300 nm from every Metal1 shape of one placed part, and the Via1 cuts onto the
    part's ring taken away, so that the part holds no tie of the guard."""
    layout, cell = _open(gds, cell_name)
    metal1 = _layer(layout, "Metal1")
    via1 = _layer(layout, "Via1")
    part = db.Region()
    for instance in cell.each_inst():
        if instance.cell.name == instance_cell:
            part += db.Region(instance.cell.begin_shapes_rec(metal1)).transformed(instance.trans)
    if part.is_empty():
        raise LookupError(f"no instance of {instance_cell}")
    shapes = db.Region(cell.shapes(metal1)).merged()
    _replace(cell, metal1, shapes - part.sized(300))
    ring = db.Region([polygon for polygon in part.merged().each() if polygon.holes()])
    _replace(cell, via1, db.Region(cell.shapes(via1)).not_interacting(ring))
    layout.write(str(out))
    return out


def without_layer(gds, cell_name, part_cell, layer, out):
    """A placed part's cell with every shape of one layer taken away."""
    layout, _ = _open(gds, cell_name)
    if not layout.has_cell(part_cell):
        raise LookupError(f"no cell {part_cell}")
    layout.cell(part_cell).shapes(_layer(layout, layer)).clear()
    layout.write(str(out))
    return out


def _labels(layout, cell, text):
    found = []
    for name, (number, datatype) in LAYERS.items():
        if not name.endswith(".text"):
            continue
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == text:
                found.append(shape)
    return found


def relabelled(gds, cell_name, text, out, to=None):
    """A label taken away, or moved to the point `to` (x, y) in nm."""
    layout, cell = _open(gds, cell_name)
    labels = _labels(layout, cell, text)
    if not labels:
        raise LookupError(f"no label {text}")
    for shape in labels:
        if to is None:
            shape.delete()
        else:
            shape.text_trans = db.Trans(*to)
    layout.write(str(out))
    return out


def metal_box(gds, cell_name, metal, box, out):
    """One more box on a metal in the top cell."""
    layout, cell = _open(gds, cell_name)
    cell.shapes(_layer(layout, metal)).insert(db.Box(*box))
    layout.write(str(out))
    return out


def via_head(gds, cell_name):
    """The box of the one rppd head that carries a Via1, and the rppd bodies."""
    layout, cell = _open(gds, cell_name)
    region = lambda name: db.Region(cell.begin_shapes_rec(_layer(layout, name)))
    heads = ((region("GatPoly") & region("EXTBlock")) - region("PolyRes")).merged()
    vias = region("Via1")
    found = [polygon.bbox() for polygon in heads.each() if not vias.interacting(db.Region(polygon)).is_empty()]
    if len(found) != 1:
        raise LookupError(f"{len(found)} rppd heads carry a Via1, expected one")
    return found[0], region("PolyRes").merged()


def outer_ring(gds, cell_name, metal, out, width=1000, margin=2000):
    """The metal's rings taken away, and one frame round the whole cell put in their place, tied to VREF
    by a strap and a Via1 onto the VREF label's Metal1."""
    layout, cell = _open(gds, cell_name)
    shapes, rings = _rings(layout, cell, metal)
    box = cell.bbox().enlarged(margin, margin)
    frame = db.Region(box) - db.Region(box.enlarged(-width, -width))
    label = next(shape for shape in _labels(layout, cell, "VREF"))
    x, y = label.text_pos.x, label.text_pos.y
    strap = db.Region(db.Box(x - 150, box.bottom, x + 150, y + 150))
    _replace(cell, _layer(layout, metal), (shapes - db.Region(rings)) + frame + strap)
    cell.shapes(_layer(layout, "Via1")).insert(db.Box(x - 95, y - 95, x + 95, y + 95))
    layout.write(str(out))
    return out


def well_hole(gds, cell_name, part_cell, box, out):
    """A hole cut in a placed part's NWell, in the part's own coordinates."""
    layout, _ = _open(gds, cell_name)
    part = layout.cell(part_cell)
    index = _layer(layout, "NWell")
    _replace(part, index, db.Region(part.shapes(index)) - db.Region(db.Box(*box)))
    layout.write(str(out))
    return out
