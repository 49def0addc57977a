"""Tap rings drawn for the ring checks: whole, and with a slot cut across one strip."""

import klayout.db as db

from bhiko import tech
from bhiko.devices.base import Canvas
from bhiko.devices.ring import RING_GAP, RING_WIDTH, tap_ring

# two bands of content, 20 um wide, with room for one rail between them
BANDS = [(0, 0, 20000, 4000), (0, 4000 + 2 * RING_GAP + RING_WIDTH, 20000, 8000 + 2 * RING_GAP + RING_WIDTH)]


def ring(kind="ptap", rails=True):
    t = tech.tech()
    canvas = Canvas("ring_case", t.grid)
    bands = BANDS if rails else BANDS[:1]
    body = db.Box(bands[0][0], bands[0][1], bands[-1][2], bands[-1][3])
    levels = [BANDS[0][3] + RING_GAP] if rails else []
    return tap_ring(canvas, t, kind, body, "VSS", RING_GAP, levels), bands


def cut(taps, where, width):
    """The strips with a slot `width` nm wide cut right across one of them: "bottom", "left" or "upper_left"."""
    x1, y1 = min(box[0] for box in taps), min(box[1] for box in taps)
    x2, y2 = max(box[2] for box in taps), max(box[3] for box in taps)
    middle = (x1 + x2) // 2 // 5 * 5
    slots = {
        "bottom": (middle, y1, middle + width, y1 + RING_WIDTH),
        "left": (x1, y1 + RING_WIDTH + 1000, x1 + RING_WIDTH, y1 + RING_WIDTH + 1000 + width),
        "upper_left": (x1, y2 - RING_WIDTH - 1000 - width, x1 + RING_WIDTH, y2 - RING_WIDTH - 1000),
    }
    slot = db.Region(db.Box(*slots[where]))
    pieces = []
    for box in taps:
        for polygon in (db.Region(db.Box(*box)) - slot).each():
            edge = polygon.bbox()
            pieces.append((edge.left, edge.bottom, edge.right, edge.top))
    return pieces
