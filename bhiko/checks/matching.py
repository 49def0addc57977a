"""Matching measures read back from a built GDS: routed length per net, and the placement of the units.

A net is traced from its label through Metal1 to Metal4 and the vias between
them. The trace stops at Cont, so a device's diffusion and poly are never part
of it, and both sides of a pair, drawn from the same unit, add the same metal
inside their units.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bhiko.devices.base import PLACED_LABEL
from bhiko.primitives.placement import check as check_pattern
from bhiko.route import WIRE
from bhiko.tech import LAYERS

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
METALS = STACK[0::2]
CUTS = STACK[1::2]


class LayoutError(RuntimeError):
    """A GDS, cell or label that is missing or cannot be read."""


class MatchError(RuntimeError):
    """Two nets that should be routed alike are not."""


@dataclass
class Routed:
    net: str
    lengths: dict    # metal: the net's merged area over the route width, nm
    cuts: dict       # via layer: number of cuts


def load(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LayoutError(f"cannot read {path}: {err}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path} has no cell {cell_name}")
    return layout, cell


def _shapes(layout, cell, name, merged):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    if merged:
        region.merge()
    else:
        region.merged_semantics = False
    return region


def _label_point(layout, cell, net):
    found = []
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal + ".text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == net:
                found.append((metal, shape.text_pos))
    if not found:
        raise LayoutError(f"no label {net} on Metal1 to Metal4 in {cell.name}")
    if len(found) > 1:
        raise LayoutError(f"{len(found)} labels {net} in {cell.name}, expected one")
    return found[0]


def trace(layout, cell, net):
    """The net's merged shapes on each layer of the stack, from its label."""
    metal, point = _label_point(layout, cell, net)
    merged = {name: _shapes(layout, cell, name, True) for name in STACK}
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = {name: db.Region() for name in STACK}
    found[metal] = merged[metal].interacting(probe)
    if found[metal].is_empty():
        raise LayoutError(f"the label {net} has no {metal} under it")
    while True:
        size = sum(found[name].count() for name in STACK)
        for position in range(1, len(STACK), 2):
            below, cut, above = STACK[position - 1], STACK[position], STACK[position + 1]
            cuts = merged[cut].interacting(found[below]) + merged[cut].interacting(found[above])
            found[cut] = merged[cut].interacting(cuts)
            found[below] = merged[below].interacting(found[cut]) + found[below]
            found[above] = merged[above].interacting(found[cut]) + found[above]
            for name in (below, above):
                found[name].merge()
        if sum(found[name].count() for name in STACK) == size:
            return found


def routed(gds, cell_name, net):
    layout, cell = load(gds, cell_name)
    found = trace(layout, cell, net)
    # Routes are all WIRE wide, so one grid step more of any route adds one grid step here.
    lengths = {metal: found[metal].area() / WIRE for metal in METALS}
    cuts = {}
    for cut in CUTS:
        cuts[cut] = _shapes(layout, cell, cut, False).interacting(found[cut]).count()
    return Routed(net, lengths, cuts)


def differences(first, second, tolerance):
    """What differs between two routed nets, largest length difference first."""
    found = []
    for metal in METALS:
        gap = abs(first.lengths[metal] - second.lengths[metal])
        if gap > tolerance:
            found.append((gap, f"{metal}: {first.net} {first.lengths[metal] / 1000:g} um, "
                               f"{second.net} {second.lengths[metal] / 1000:g} um"))
    found.sort(key=lambda item: -item[0])
    notes = [text for _, text in found]
    for cut in CUTS:
        if first.cuts[cut] != second.cuts[cut]:
            notes.append(f"{cut}: {first.net} {first.cuts[cut]} cuts, {second.net} {second.cuts[cut]} cuts")
    return notes


def check_equal(gds, cell_name, pairs, tolerance):
    """Raises MatchError unless each pair of nets has equal length on every metal and as many cuts of each via."""
    report = {}
    for one, other in pairs:
        first, second = routed(gds, cell_name, one), routed(gds, cell_name, other)
        notes = differences(first, second, tolerance)
        if notes:
            raise MatchError(f"{one} and {other} are routed unequally in {cell_name}: " + "; ".join(notes))
        report[(one, other)] = (first, second)
    return report


def placed_pattern(gds, cell_name):
    """The units' labels as rows of the built layout, bottom row first, from the instances' properties."""
    layout, cell = load(gds, cell_name)
    rows = {}
    for instance in cell.each_inst():
        label = instance.property(PLACED_LABEL)
        if label is None:
            continue
        box = instance.bbox()
        rows.setdefault(instance.trans.disp.y, []).append((box.left, str(label), box.center()))
    if not rows:
        raise LayoutError(f"{cell_name} has no placed units")
    pattern = [[label for _, label, _ in sorted(rows[y])] for y in sorted(rows)]
    centres = {}
    for y in rows:
        for _, label, centre in rows[y]:
            centres.setdefault(label, []).append(centre)
    return pattern, centres


def placed_centroids(gds, cell_name, grid):
    """Checks the built pattern, then that every label's units centre on one point within the grid."""
    pattern, centres = placed_pattern(gds, cell_name)
    check_pattern(pattern)
    means = {label: (sum(c.x for c in spots) / len(spots), sum(c.y for c in spots) / len(spots))
             for label, spots in centres.items() if label != "D"}
    xs = [x for x, _ in means.values()]
    ys = [y for _, y in means.values()]
    if max(xs) - min(xs) > grid or max(ys) - min(ys) > grid:
        shown = ", ".join(f"{label} at ({x / 1000:g}, {y / 1000:g}) um" for label, (x, y) in sorted(means.items()))
        raise MatchError(f"the units of {cell_name} do not centre on one point: {shown}")
    return means
