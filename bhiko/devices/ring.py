"""A closed tap ring: ptap in pSD on the substrate, or ntap inside its own NWell, with rails across if asked."""

from dataclasses import dataclass

import klayout.db as db

from bhiko.devices.base import RangeError, spaced

RING_GAP = 450       # enclosed shapes to the ring's Activ
RING_WIDTH = 300
PSD_OVER = 50        # pSD beyond a ptap ring
NWELL_OVER = 350     # NWell beyond an ntap ring


class RingError(RuntimeError):
    """A tap ring that does not close around what it must enclose."""


@dataclass
class Ring:
    outer: tuple     # (x1, y1, x2, y2) of the ring's Activ
    taps: list       # every Activ box of the ring and its rails, each with Metal1 and contacts on it
    kind: str
    net: str


def tap_ring(canvas, t, kind, body, net, gap=RING_GAP, rails=()):
    """Draws a ring `gap` outside `body`, and a rail across it at each bottom edge in `rails`."""
    grid = t.grid
    cont = t["Cnt.a"]
    space = t["Cnt.b"]
    edge = t["Cnt.c"]
    x1, y1 = body.left - gap - RING_WIDTH, body.bottom - gap - RING_WIDTH
    x2, y2 = body.right + gap + RING_WIDTH, body.top + gap + RING_WIDTH
    levels = [y1] + sorted(rails) + [y2 - RING_WIDTH]
    for low, high in zip(levels, levels[1:]):
        if high - low < RING_WIDTH:
            raise ValueError(f"rails at {low} and {high} nm overlap")
    across = [(x1, y, x2, y + RING_WIDTH) for y in levels]
    sides = []
    for low, high in zip(levels, levels[1:]):
        sides.append((x1, low + RING_WIDTH, x1 + RING_WIDTH, high))
        sides.append((x2 - RING_WIDTH, low + RING_WIDTH, x2, high))
    for strip in across + sides:
        canvas.box("Activ", *strip)
        canvas.box("Metal1", *strip)

    # contacts along every strip, the sides' between the strips' own
    offset = (RING_WIDTH - cont) // 2
    for strip in across:
        for x in spaced(x1 + edge, x2 - edge, cont, space, grid):
            canvas.box("Cont", x, strip[1] + offset, x + cont, strip[1] + offset + cont)
    for side in sides:
        low = side[1] - RING_WIDTH + offset + cont + space
        high = side[3] + offset - space
        for y in spaced(low, high, cont, space, grid):
            canvas.box("Cont", side[0] + offset, y, side[0] + offset + cont, y + cont)

    if kind == "ptap":
        for strip in across:
            canvas.box("pSD", strip[0] - PSD_OVER, strip[1] - PSD_OVER, strip[2] + PSD_OVER, strip[3] + PSD_OVER)
        for side in sides:
            canvas.box("pSD", side[0] - PSD_OVER, side[1] + PSD_OVER, side[2] + PSD_OVER, side[3] - PSD_OVER)
    else:
        canvas.box("NWell", x1 - NWELL_OVER, y1 - NWELL_OVER, x2 + NWELL_OVER, y2 + NWELL_OVER)
    canvas.pin("Metal1", net, across[0])
    return Ring((x1, y1, x2, y2), across + sides, kind, net)


def _region(boxes):
    region = db.Region([db.Box(*box) for box in boxes])
    region.merge()
    return region


def holes(region):
    """The holes of a region's polygons, which a closed ring encloses."""
    region = region.merged()
    hulls = db.Region([db.Polygon(list(polygon.each_point_hull())) for polygon in region.each()])
    return hulls - region


def check_closed(taps, bodies):
    """Every body must lie in a hole of the merged tap strips, so a gap of one grid step opens the ring."""
    ring = _region(taps)
    if ring.is_empty():
        raise RingError("the ring has no shapes")
    openings = holes(ring)
    for body in bodies:
        if not (_region([body]) - openings).is_empty():
            x1, y1, x2, y2 = body
            raise RingError(f"the ring is open around ({x1 / 1000:g}, {y1 / 1000:g}) to ({x2 / 1000:g}, {y2 / 1000:g}) um")


def check_reach(t, ring, actives):
    """Every point of the diffusions lies within LU.a (in NWell) or LU.b (on the substrate) of the ring."""
    rule = "LU.b" if ring.kind == "ptap" else "LU.a"
    if not actives:
        raise RingError("no diffusion to check against the ring")
    beyond = _region(actives) - _region(ring.taps).sized(t[rule])
    if not beyond.is_empty():
        far = beyond.bbox()
        raise RangeError(rule, f"diffusion at ({far.left / 1000:g}, {far.bottom / 1000:g}) um lies more than "
                               f"{t[rule] / 1000:g} um from the tap ring")
