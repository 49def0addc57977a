"""Wires, vias and via stacks on Metal1 to Metal4."""

from bhiko.devices.base import RangeError

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}   # the cut up from each metal

# Every route is 300 nm wide, which keeps it under the wide-metal widths of M1.e and Mn.e,
# so the least spacing holds between any two routes.
WIRE = 300


class Router:
    def __init__(self, canvas, t):
        self.canvas = canvas
        self.t = t
        grid = t.grid
        self.half = WIRE // 2
        self.pitch = WIRE + max(t["M1.b"], t["Mn.b"])
        # a via stack's inner pad stands alone, so it must hold the Mn.d area by itself
        side = 0
        while side * side < t["Mn.d"]:
            side += 2 * grid
        self.inner_pad = max(side, WIRE)
        for rule, cut in (("V1.a", t["V1.a"]), ("Vn.a", t["Vn.a"])):
            if cut % (2 * grid) or (WIRE - cut) // 2 < max(t["V1.c1"], t["Vn.c1"]):
                raise RangeError(rule, f"a cut of {cut} nm does not sit centred in a {WIRE} nm wire")

    def hwire(self, metal, y, x1, x2):
        x1, x2 = min(x1, x2), max(x1, x2)
        return self.canvas.box(metal, x1 - self.half, y - self.half, x2 + self.half, y + self.half)

    def vwire(self, metal, x, y1, y2):
        y1, y2 = min(y1, y2), max(y1, y2)
        return self.canvas.box(metal, x - self.half, y1 - self.half, x + self.half, y2 + self.half)

    def via(self, lower, x, y, lower_pad=WIRE, upper_pad=WIRE):
        """One cut from `lower` to the metal above it, centred on (x, y), with a pad on each metal."""
        cut_layer = CUTS[lower]
        upper = METALS[METALS.index(lower) + 1]
        cut = self.t["V1.a"] if cut_layer == "Via1" else self.t["Vn.a"]
        self.canvas.box(cut_layer, x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
        for metal, pad in ((lower, lower_pad), (upper, upper_pad)):
            self.canvas.box(metal, x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)

    def stack(self, low, high, x, y):
        """Cuts from metal `low` up to metal `high` at one point."""
        first, last = METALS.index(low), METALS.index(high)
        if last <= first:
            raise ValueError(f"a stack runs up, not from {low} to {high}")
        for index in range(first, last):
            lower_pad = WIRE if index == first else self.inner_pad
            upper_pad = WIRE if index + 1 == last else self.inner_pad
            self.via(METALS[index], x, y, lower_pad, upper_pad)
