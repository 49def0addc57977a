"""Wires, vias and via stacks on Metal1 to TopMetal1."""

from bhiko.devices.base import RangeError, RequestError, coordinate

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}   # the cut up from each metal

# Every route up to Metal5 is 300 nm wide, which keeps it under the wide-metal widths of M1.e
# and Mn.e, so the least spacing holds between any two routes. TopMetal1 routes are TM1.a wide.
WIRE = 300


class Router:
    def __init__(self, canvas, t):
        self.canvas = canvas
        self.t = t
        grid = t.grid
        self.half = WIRE // 2
        self.pitch = WIRE + max(t["M1.b"], t["Mn.b"])
        self.widths = {metal: WIRE for metal in METALS}
        self.widths["TopMetal1"] = t["TM1.a"]
        # a via stack's inner pad stands alone, so it must hold the Mn.d area by itself
        side = 0
        while side * side < t["Mn.d"]:
            side += 2 * grid
        self.inner_pad = max(side, WIRE)
        for rule, cut in (("V1.a", t["V1.a"]), ("Vn.a", t["Vn.a"])):
            if cut % (2 * grid) or (WIRE - cut) // 2 < max(t["V1.c1"], t["Vn.c1"]):
                raise RangeError(rule, f"a cut of {cut} nm does not sit centred in a {WIRE} nm wire")
        if t["TV1.a"] % (2 * grid):
            raise RangeError("TV1.a", f"a TopVia1 of {t['TV1.a']} nm has no centre on the {grid} nm grid")
        # cut size, and the least pad below and above it
        self.cuts = {}
        for cut in ("Via1", "Via2", "Via3", "Via4"):
            size = t["V1.a"] if cut == "Via1" else t["Vn.a"]
            self.cuts[cut] = (size, WIRE, WIRE)
        top_pad = max(t["TM1.a"], t["TV1.a"] + 2 * t["TV1.d"])
        self.cuts["TopVia1"] = (t["TV1.a"], t["TV1.a"] + 2 * t["TV1.c"], top_pad)

    def metal(self, metal, call, metals=METALS):
        if not isinstance(metal, str) or metal not in metals:
            raise RequestError(f"{call}: metal {metal!r} is not one the router draws, give one of: {', '.join(metals)}")
        return metal

    def points(self, call, **values):
        return [coordinate(value, name, self.t.grid, call) for name, value in values.items()]

    def width(self, metal):
        return self.widths[self.metal(metal, "width")]

    def hwire(self, metal, y, x1, x2):
        self.metal(metal, "hwire")
        y, x1, x2 = self.points("hwire", y=y, x1=x1, x2=x2)
        x1, x2 = min(x1, x2), max(x1, x2)
        half = self.widths[metal] // 2
        return self.canvas.box(metal, x1 - half, y - half, x2 + half, y + half)

    def vwire(self, metal, x, y1, y2):
        self.metal(metal, "vwire")
        x, y1, y2 = self.points("vwire", x=x, y1=y1, y2=y2)
        y1, y2 = min(y1, y2), max(y1, y2)
        half = self.widths[metal] // 2
        return self.canvas.box(metal, x - half, y1 - half, x + half, y2 + half)

    def via(self, lower, x, y, lower_pad=WIRE, upper_pad=WIRE):
        """One cut from `lower` to the metal above it, centred on (x, y), with a pad on each metal.

        The pads grow to the cut's enclosure rules where the asked size is too small.
        """
        self.metal(lower, "via", list(CUTS))
        x, y, lower_pad, upper_pad = self.points("via", x=x, y=y, lower_pad=lower_pad, upper_pad=upper_pad)
        for name, pad in (("lower_pad", lower_pad), ("upper_pad", upper_pad)):
            if pad <= 0 or pad % (2 * self.t.grid):
                raise RangeError("grid", f"via: {name} = {pad} nm does not centre on the {self.t.grid} nm grid, "
                                         f"give a positive multiple of {2 * self.t.grid} nm")
        cut_layer = CUTS[lower]
        upper = METALS[METALS.index(lower) + 1]
        cut, least_lower, least_upper = self.cuts[cut_layer]
        self.canvas.box(cut_layer, x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
        pads = []
        for metal, pad in ((lower, max(lower_pad, least_lower)), (upper, max(upper_pad, least_upper))):
            pads.append(self.canvas.box(metal, x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2))
        return pads

    def stack(self, low, high, x, y):
        """Cuts from metal `low` up to metal `high` at one point, and the pads drawn on each metal."""
        self.metal(low, "stack: low")
        self.metal(high, "stack: high")
        x, y = self.points("stack", x=x, y=y)
        first, last = METALS.index(low), METALS.index(high)
        if last <= first:
            raise RequestError(f"stack: a stack runs up, not from {low} to {high}")
        pads = {}
        for index in range(first, last):
            lower_pad = WIRE if index == first else self.inner_pad
            upper_pad = WIRE if index + 1 == last else self.inner_pad
            for metal, pad in zip(METALS[index:index + 2], self.via(METALS[index], x, y, lower_pad, upper_pad)):
                if metal not in pads or pad[2] - pad[0] > pads[metal][2] - pads[metal][0]:
                    pads[metal] = pad
        return pads


class Channel:
    """Metal5 tracks between two tiers of parts, one a net, and the Metal4 drops that reach them from both sides."""

    def __init__(self, router, bottom, nets):
        named = [net for net in nets if net is not None]
        if len(set(named)) != len(named):
            raise ValueError("a net has two tracks in the channel")
        self.router = router
        # None leaves a track empty, to hold two nets apart
        self.y = {net: bottom + router.half + index * router.pitch for index, net in enumerate(nets) if net is not None}
        self.top = bottom + len(nets) * router.pitch
        self.points = {net: [] for net in named}
        self.metal4 = []     # (net, x1, y1, x2, y2) of every Metal4 shape in or through the channel

    def _track(self, net):
        if net not in self.y:
            raise ValueError(f"net {net} has no track in the channel")
        return self.y[net]

    def drop(self, net, x, y):
        """A Metal4 line from (x, y) to the net's track, and a Via4 onto it."""
        track = self._track(net)
        self.metal4.append((net, *self.router.vwire("Metal4", x, y, track)))
        self.router.via("Metal4", x, track)
        self.points[net].append(x)

    def tie(self, net, x, y):
        """A Metal1 line from a ring's side at (x, y) to the net's track, and a via stack up to it."""
        track = self._track(net)
        self.router.vwire("Metal1", x, y, track)
        pads = self.router.stack("Metal1", "Metal5", x, track)
        self.metal4.append((net, *pads["Metal4"]))
        self.points[net].append(x)

    def check(self):
        """Metal4 of two nets must stand at least Mn.b apart, or the drops would short."""
        space = self.router.t["Mn.b"]
        for index, (net, *box) in enumerate(self.metal4):
            for other, *other_box in self.metal4[index + 1:]:
                if net == other:
                    continue
                apart = max(other_box[0] - box[2], box[0] - other_box[2], other_box[1] - box[3], box[1] - other_box[3])
                if apart < space:
                    raise ValueError(f"Metal4 of {net} and {other} stands {apart / 1000:g} um apart near "
                                     f"x = {box[0] / 1000:g} um, less than Mn.b ({space / 1000:g} um)")

    def draw(self, canvas, west, ports, pin_length):
        """The tracks, each from its first to its last drop, and the ports' reaching west to a pin."""
        for net, xs in self.points.items():
            if not xs:
                raise ValueError(f"net {net} has a track but nothing reaches it")
            start, end = (west, max(xs + [west + pin_length])) if net in ports else (min(xs), max(xs))
            self.router.hwire("Metal5", self.y[net], start, end)
            if net in ports:
                half = self.router.half
                canvas.pin("Metal5", net, (west - half, self.y[net] - half, west + pin_length, self.y[net] + half))
