"""Driven guard: metal rings and shields around a route, tied to a driven net.

On every metal that the route uses, the guard is a closed band around the route's
shapes there, and it widens into a shield over the route's wires on the metals
just below and above. Shapes of other nets are cut out with room to spare, and
the metals of the guard are joined by vias wherever two of them overlap. The
guard reaches its net by touching the shapes given as `driver`. It never taps
the substrate: under guarded resistors the driven net has an NWell of its own,
which res_string draws.
"""

import klayout.db as db

from bhiko.devices.base import RequestError, coordinate
from bhiko.devices.ring import holes
from bhiko.route import CUTS, METALS

# guard band: space to the route, and width
SPACE = {metal: 300 for metal in METALS}
WIDTH = {metal: 300 for metal in METALS}
# shapes of other nets keep this far, and M1.f or Mn.f where either side is wider than WIDE
OBSTACLE = {metal: 300 for metal in METALS}
WIDE = 10000
# cuts of a via array between two guard metals, at this pitch
CUT_PITCH = 820


class GuardError(RuntimeError):
    """A guard that cannot be drawn closed or tied to its net."""


def _rules(t):
    rules = {}
    for metal in METALS:
        if metal == "TopMetal1":
            rules[metal] = dict(space=t["TM1.b"], width=t["TM1.a"], obstacle=t["TM1.b"], wide=t["TM1.b"],
                                min_width=t["TM1.a"], min_space=t["TM1.b"], area=0)
        elif metal == "Metal1":
            rules[metal] = dict(space=SPACE[metal], width=WIDTH[metal], obstacle=OBSTACLE[metal], wide=t["M1.f"],
                                min_width=t["M1.a"], min_space=t["M1.b"], area=t["M1.d"])
        else:
            rules[metal] = dict(space=SPACE[metal], width=WIDTH[metal], obstacle=OBSTACLE[metal], wide=t["Mn.f"],
                                min_width=t["Mn.a"], min_space=t["Mn.b"], area=t["Mn.d"])
    return rules


def _cut(t, cut):
    """Cut size, and its least enclosure by the metal below and above."""
    if cut == "TopVia1":
        return t["TV1.a"], t["TV1.c"], t["TV1.d"]
    if cut == "Via1":
        return t["V1.a"], t["V1.c1"], t["Vn.c1"]
    return t["Vn.a"], t["Vn.c1"], t["Vn.c1"]


def _cut_space(t, cut):
    return t["TV1.b"] if cut == "TopVia1" else (t["V1.b"] if cut == "Via1" else t["Vn.b"])


def _wide(region):
    """The parts of a region wider than WIDE, found as the deck finds them."""
    return region.sized(-WIDE // 2).sized(WIDE // 2)


def _clean(shapes, clear, rule, grid):
    """No sliver narrower than the metal's least width, no gap narrower than its least space."""
    # a piece of exactly the least width survives the opening
    half_width = -(-rule["min_width"] // (2 * grid)) * grid - grid
    half_space = -(-rule["min_space"] // (2 * grid)) * grid
    shapes = shapes.sized(-half_width).sized(half_width)
    shapes = shapes.sized(half_space).sized(-half_space) - clear
    shapes = shapes.sized(-half_width).sized(half_width)
    if rule["area"]:
        shapes = shapes.with_area(rule["area"], None, False)
    return shapes.merged()


def _boxes(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*rect))
    region.merge()
    return region


def driven_guard(canvas, t, route, driver, keepout=None):
    """Draws the guard into the canvas and returns its shapes as {metal: Region}.

    canvas:  the Canvas of the cell being built, which already holds the route and its neighbours
    t:       the kit's rules, bhiko.tech.tech()
    route:   {metal: [rect]} the guarded route's own wires and pads; every shape of the canvas that
             touches one of them on that metal is guarded with it
    driver:  {metal: [rect]} shapes on the driven net that the guard may touch, at least one
    keepout: {metal: [rect]} where the guard must not be drawn

    Metals are Metal1 to TopMetal1 by name, and every rect is (x1, y1, x2, y2) in nm in the
    canvas's frame, and so are the returned Regions (klayout.db). Raises GuardError where the guard
    cannot be closed around the route or tied to a driver shape.
    """
    grid = t.grid
    keepout = keepout or {}
    rules = _rules(t)
    for group, what in ((route, "route"), (driver, "driver"), (keepout, "keepout")):
        if not isinstance(group, dict):
            raise RequestError(f"driven_guard: {what} must be {{metal: [rect]}}, got {group!r}")
        unknown = [metal for metal in group if metal not in METALS]
        if unknown:
            raise GuardError(f"{what} names metals that the guard does not draw: "
                             f"{', '.join(sorted(map(repr, unknown)))}, give them as {', '.join(METALS)}")
    used = [metal for metal in METALS if route.get(metal)]
    if not used:
        raise GuardError("the route has no shapes to guard")
    if not any(driver.values()):
        raise GuardError("no driver shape to tie the guard to")
    for group, what in ((route, "route"), (driver, "driver"), (keepout, "keepout")):
        for metal, rects in group.items():
            for index, rect in enumerate(rects):
                if not isinstance(rect, (list, tuple)) or len(rect) != 4:
                    raise RequestError(f"driven_guard: {what}[{metal!r}][{index}] must be (x1, y1, x2, y2) in nm, "
                                       f"got {rect!r}")
                for value, corner in zip(rect, ("x1", "y1", "x2", "y2")):
                    coordinate(value, f"{what}[{metal!r}][{index}] {corner}", grid, "driven_guard")
                if rect[2] <= rect[0] or rect[3] <= rect[1]:
                    raise RequestError(f"driven_guard: {what}[{metal!r}][{index}] = {rect!r} is empty")

    everything = {metal: db.Region(canvas.cell.begin_shapes_rec(canvas.layer(metal))).merged() for metal in METALS}
    own = {metal: _boxes(route.get(metal, [])) for metal in METALS}
    guarded = {metal: everything[metal].interacting(own[metal]) + own[metal] for metal in METALS}
    tied = {metal: _boxes(driver.get(metal, [])) for metal in METALS}

    for metal in used:
        touching = tied[metal].interacting(guarded[metal])
        if not touching.is_empty():
            box = touching.bbox()
            raise GuardError(f"the driver touches the route on {metal} at ({box.left / 1000:g}, "
                             f"{box.bottom / 1000:g}) um, so the guard would short the route to its net")

    guard, cutters = {}, {}
    for index, metal in enumerate(METALS):
        if metal not in used:
            continue
        rule = rules[metal]
        band = (guarded[metal].sized(rule["space"] + rule["width"])
                + _wide(guarded[metal]).sized(rule["wide"] + rule["width"]))
        # Shield over the route's wires on the metals next to this one, out to the wider of the
        # two guards, so that neighbouring guards overlap where their cuts can join them.
        for other in METALS[max(index - 1, 0):index + 2]:
            if other != metal and other in used:
                reach = max(rule["space"] + rule["width"], rules[other]["space"] + rules[other]["width"])
                band += own[other].sized(reach)
        band.merge()

        # what the guard keeps clear of, further from wide metal (M1.f, Mn.f)
        others = everything[metal] - everything[metal].interacting(guarded[metal])
        others = others.not_interacting(tied[metal]) if not tied[metal].is_empty() else others
        near = guarded[metal] + others
        clear = (guarded[metal].sized(rule["space"]) + others.sized(rule["obstacle"])
                 + _wide(near).sized(rule["wide"]) + _boxes(keepout.get(metal, [])))

        # A driver's shape next to the band joins it, so that no gap under the least space is left between
        # them, and only the part of it that lies within that space is drawn again.
        beside = tied[metal].interacting(band.sized(rule["min_space"]))
        shapes = _clean(band - clear + beside, clear, rule, grid) & band.sized(rule["min_space"])
        # a guard that is wide itself keeps the wide spacing from everything
        wide_guard = _wide(shapes)
        if not wide_guard.is_empty():
            shapes = _clean(shapes - (near.sized(rule["wide"]) & wide_guard.sized(rule["wide"])), clear, rule, grid)
        guard[metal] = shapes
        # what may cut the band open, to name it if the guard does not close
        cutters[metal] = (others.interacting(band.sized(rule["obstacle"] + rule["wide"])),
                          _boxes(keepout.get(metal, [])).interacting(band))

    # vias wherever two guard metals overlap
    cuts = {}
    for lower, upper in zip(METALS, METALS[1:]):
        if lower not in guard or upper not in guard:
            continue
        cut_layer = CUTS[lower]
        size, below, above = _cut(t, cut_layer)
        half = size // 2
        room = guard[lower].sized(-(below + half)) & guard[upper].sized(-(above + half))
        points = _points(room, grid, max(CUT_PITCH, 2 * (size + _cut_space(t, cut_layer))))
        placed = []
        for x, y in points:
            if all(abs(x - px) >= size + _cut_space(t, cut_layer) or abs(y - py) >= size + _cut_space(t, cut_layer)
                   for px, py in placed):
                placed.append((x, y))
                canvas.box(cut_layer, x - half, y - half, x + half, y + half)
        cuts[cut_layer] = placed

    for metal, shapes in guard.items():
        for polygon in shapes.each():
            canvas.cell.shapes(canvas.layer(metal)).insert(polygon)

    # every guarded shape outside the keep-outs sits in a hole of the guard
    for metal in used:
        rest = guarded[metal] - _boxes(keepout.get(metal, []))
        outside = rest - holes(guard[metal] + tied[metal])
        if not outside.is_empty():
            box = outside.bbox()
            raise GuardError(f"the guard on {metal} is open around the route at ({box.left / 1000:g}, "
                             f"{box.bottom / 1000:g}) um, {_cut_by(box, *cutters[metal], rules[metal])}")

    _check_tied(guard, tied, cuts, t)
    return guard


def _cut_by(opening, others, keepouts, rule):
    """Names the shape or keep-out nearest an opening of the guard, and what would close it."""
    def nearest(region):
        boxes = [polygon.bbox() for polygon in region.each()]
        return min(boxes, key=lambda box: (_gap(box, opening), box.left, box.bottom), default=None)

    def um(box):
        return f"({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g}) um"

    shape, kept = nearest(others), nearest(keepouts)
    if shape is not None and (kept is None or _gap(shape, opening) <= _gap(kept, opening)):
        wide = not _wide(db.Region(shape)).is_empty()
        reach = (rule["space"] + rule["width"] + rule["wide" if wide else "obstacle"]) / 1000
        return (f"where a shape that is neither the route nor a driver, {um(shape)}, cuts its band (the canvas "
                f"knows no nets, so the shape is named by its box): move it {reach:g} um or more from the route, "
                f"or give it as a driver shape if it is on the guard's net")
    if kept is not None:
        return (f"where the keep-out {um(kept)} cuts its band: shrink the keep-out, or move the route so that "
                f"the band passes it")
    return "where the band is too narrow to draw between the shapes around it: give the route more room"


def _gap(box, other):
    """Distance in nm between two boxes, 0 where they touch or overlap."""
    dx = max(other.left - box.right, box.left - other.right, 0)
    dy = max(other.bottom - box.top, box.bottom - other.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def _points(room, grid, pitch):
    """Cut centres in a region of allowed centres: a lattice of `pitch`, and one point in each piece the lattice misses."""
    points = []
    for polygon in room.each():
        box = polygon.bbox()
        found = []
        x = box.left - box.left % pitch + pitch if box.left % pitch else box.left
        while x <= box.right:
            y = box.bottom - box.bottom % pitch + pitch if box.bottom % pitch else box.bottom
            while y <= box.top:
                if polygon.inside(db.Point(x, y)):
                    found.append((x, y))
                y += pitch
            x += pitch
        if not found:
            corner = next(polygon.each_point_hull())
            found.append((corner.x // grid * grid, corner.y // grid * grid) if polygon.inside(corner) else None)
            found = [point for point in found if point]
        points += found
    return points


def _check_tied(guard, tied, cuts, t):
    """Every piece of the guard must reach a driver shape through the guard's own metals and cuts."""
    pieces = []
    for metal, shapes in guard.items():
        for polygon in shapes.each():
            pieces.append((metal, db.Region(polygon)))
    parent = list(range(len(pieces)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for lower, upper in zip(METALS, METALS[1:]):
        for x, y in cuts.get(CUTS[lower], []):
            point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            ends = [index for index, (metal, region) in enumerate(pieces)
                    if metal in (lower, upper) and not (region & point).is_empty()]
            for index in ends[1:]:
                parent[find(index)] = find(ends[0])
    roots = {find(index) for index, (metal, region) in enumerate(pieces)
             if not tied[metal].is_empty() and region.interacting(tied[metal]).count()}
    for index, (metal, region) in enumerate(pieces):
        if find(index) not in roots:
            box = region.bbox()
            raise GuardError(f"the guard on {metal} at ({box.left / 1000:g}, {box.bottom / 1000:g}) um "
                             f"reaches no driver shape")
