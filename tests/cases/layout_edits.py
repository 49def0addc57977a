"""Changed copies of a built GDS, for the matching measures' cases."""

import klayout.db as db

from bhiko.devices.base import PLACED_LABEL
from bhiko.tech import LAYERS


def _open(gds, cell_name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(cell_name)


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def _trunk(layout, cell, net):
    """The Metal4 shape of a trunk, found under its label."""
    for text in cell.shapes(_layer(layout, "Metal4.text")).each():
        if text.text_string == net:
            point = text.text_pos
            for shape in cell.shapes(_layer(layout, "Metal4")).each():
                if shape.bbox().contains(point):
                    return shape.bbox()
    raise LookupError(f"no trunk {net}")


def longer_trunk(gds, cell_name, net, extra, out):
    """The net's trunk drawn `extra` nm taller."""
    layout, cell = _open(gds, cell_name)
    box = _trunk(layout, cell, net)
    cell.shapes(_layer(layout, "Metal4")).insert(db.Box(box.left, box.top, box.right, box.top + extra))
    layout.write(str(out))
    return out


def extra_cut(gds, cell_name, net, out):
    """A second Via3 on the net's trunk, 410 nm above its lowest one."""
    layout, cell = _open(gds, cell_name)
    trunk = _trunk(layout, cell, net)
    cuts = [shape.bbox() for shape in cell.shapes(_layer(layout, "Via3")).each() if trunk.contains(shape.bbox().center())]
    low = min(cuts, key=lambda box: box.bottom)
    cell.shapes(_layer(layout, "Via3")).insert(low.moved(0, 410))
    layout.write(str(out))
    return out


def moved_unit(gds, cell_name, label, dx, out):
    """The first unit of a side moved `dx` nm along its row."""
    layout, cell = _open(gds, cell_name)
    for instance in cell.each_inst():
        if instance.property(PLACED_LABEL) == label:
            instance.transform(db.Trans(dx, 0))
            break
    layout.write(str(out))
    return out


def relabelled(gds, cell_name, row_labels, out):
    """The units of the bottom row given new labels, left to right."""
    layout, cell = _open(gds, cell_name)
    bottom = min(instance.trans.disp.y for instance in cell.each_inst() if instance.property(PLACED_LABEL) is not None)
    row = sorted((instance for instance in cell.each_inst()
                  if instance.property(PLACED_LABEL) is not None and instance.trans.disp.y == bottom),
                 key=lambda instance: instance.bbox().left)
    for instance, label in zip(row, row_labels):
        instance.prop_id = layout.properties_id({PLACED_LABEL: label})
    layout.write(str(out))
    return out
