"""A closed tap ring: ptap in pSD on the substrate, or ntap inside its own NWell."""

from bhiko.devices.base import spaced

RING_GAP = 450       # enclosed shapes to the ring's Activ
RING_WIDTH = 300
PSD_OVER = 50        # pSD beyond a ptap ring
NWELL_OVER = 350     # NWell beyond an ntap ring


def tap_ring(canvas, t, kind, body, net, gap=RING_GAP):
    grid = t.grid
    cont = t["Cnt.a"]
    space = t["Cnt.b"]
    edge = t["Cnt.c"]
    x1, y1 = body.left - gap - RING_WIDTH, body.bottom - gap - RING_WIDTH
    x2, y2 = body.right + gap + RING_WIDTH, body.top + gap + RING_WIDTH
    sides = [
        (x1, y1, x2, y1 + RING_WIDTH),
        (x1, y2 - RING_WIDTH, x2, y2),
        (x1, y1 + RING_WIDTH, x1 + RING_WIDTH, y2 - RING_WIDTH),
        (x2 - RING_WIDTH, y1 + RING_WIDTH, x2, y2 - RING_WIDTH),
    ]
    for side in sides:
        canvas.box("Activ", *side)
        canvas.box("Metal1", *side)
    offset = (RING_WIDTH - cont) // 2
    for side in sides[:2]:
        for x in spaced(x1 + edge, x2 - edge, cont, space, grid):
            canvas.box("Cont", x, side[1] + offset, x + cont, side[1] + offset + cont)
    for side in sides[2:]:
        low = y1 + offset + cont + space
        high = y2 - offset - cont - space
        for y in spaced(low, high, cont, space, grid):
            canvas.box("Cont", side[0] + offset, y, side[0] + offset + cont, y + cont)
    if kind == "ptap":
        for side in [(x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2)]:
            canvas.box("pSD", side[0] - PSD_OVER, side[1] - PSD_OVER, side[2] + PSD_OVER, side[3] + PSD_OVER)
        for side in sides[2:]:
            canvas.box("pSD", side[0] - PSD_OVER, side[1] + PSD_OVER, side[2] + PSD_OVER, side[3] - PSD_OVER)
    else:
        canvas.box("NWell", x1 - NWELL_OVER, y1 - NWELL_OVER, x2 + NWELL_OVER, y2 + NWELL_OVER)
    canvas.pin("Metal1", net, sides[0])
    return (x1, y1, x2, y2)
