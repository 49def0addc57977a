"""The integrator's OTA, drawn from bhiko's primitives: python3 blocks/rld_ota/layout.py [OUT.gds]

The NMOS groups stand in a lower tier and the PMOS groups in an upper one, with one
routing channel of Metal5 tracks between them. Every group brings its nets out on
Metal4 trunks beside its ring, and each trunk runs straight on to its net's track.
The inverting input stays out of the channel: it rises from the input pair's GA
trunk to a TopMetal1 pin below the channel, where the integrator's summing node
meets it, and the pair leaves room around it for the integrator's driven guard.
"""

import sys
from pathlib import Path

from bhiko import tech as techmod
from bhiko.devices import cmim, nmos, pmos
from bhiko.devices.base import Canvas, Device
from bhiko.devices.ring import RING_WIDTH
from bhiko.primitives import pair, res_string
from bhiko.primitives.group import Group, Row, Slot, draw
from bhiko.primitives.placement import DUMMY
from bhiko.route import Channel, Router

NAME = "rld_ota"
PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
GAP = 10000          # between neighbouring parts of a tier
CLEAR = 3000         # a tier's parts to the channel
TAB = 3000           # the capacitor's plate tabs reach this far past its bottom plate
PIN_LENGTH = 2000

# Channel tracks, bottom first, None for an empty one. Coupling onto the class-AB gates a and b
# costs the most GBW and margin, so they keep to the channel's edges, b beside VSS and a an
# empty track below VDD, and OUT lies between cz, which moves with it, and an empty track.
# The drops still cross every track between a part and its own track.
TRACKS = ["VSS", "b", None, "tail", None, "INP", "IBIAS", "vbn", "d1", "cz", "OUT", None, "vbp", "pref", None,
          "a", None, "VDD"]
# inner nets of a group, which keep to their trunk
LOCAL = ["nbm", "pbm"]
# a group's row tracks, lowest first, with an empty track beside each of the sensitive nets
ROW_ORDER = ["b", "IBIAS", "tail", "vbp", "pref", "vbn", "nbm", "pbm", "d1", "a", "OUT"]
SENSITIVE = {"a", "b", "OUT", "tail"}


def _moved(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def _centre(rect, grid):
    return (rect[0] + rect[2]) // 2 // grid * grid, (rect[1] + rect[3]) // 2 // grid * grid


def bank(name, kind, rows, left, right, filler):
    """A group of unit rows, bottom first, each row a dict of its slots and source style.

    Every slot is (instance, device, nets) or None for a dummy of the row's filler, and each
    row gets a dummy at both ends. The lowest row is mirrored and the rows alternate above it
    unless a row says otherwise, so a unit's drain column lies under the source column of the
    unit above it, and a drain and a source on one net join straight up. A row's tracks are
    the nets that its gates and its unlinked drains need.
    """
    bulk = "VSS" if kind == "nmos" else "VDD"
    built = []
    for index, spec in enumerate(rows):
        mirrored = spec.get("mirrored", index % 2 == 0)
        fill = spec.get("filler", filler)
        slots = [Slot(f"D{index}L", DUMMY, fill, {"S": bulk}, mirrored)]
        for position, entry in enumerate(spec["slots"]):
            if entry is None:
                slots.append(Slot(f"D{index}_{position}", DUMMY, fill, {"S": bulk}, mirrored))
            else:
                instance, device, nets = entry
                slots.append(Slot(instance, instance, device, dict(nets), mirrored))
        slots.append(Slot(f"D{index}R", DUMMY, fill, {"S": bulk}, mirrored))
        built.append(Row(slots, [], spec.get("source", "own"), spec.get("link", False), spec.get("port")))

    # tracks: every gate, and every drain but those that only pass straight up to the unit above
    uses = {}
    for row in built:
        for slot in row.slots:
            if slot.label != DUMMY:
                for net in slot.nets.values():
                    uses[net] = uses.get(net, 0) + 1
    for index, row in enumerate(built):
        above = built[index + 1].slots if row.link_up and index + 1 < len(built) else [None] * len(row.slots)
        needed = set()
        for slot, upper in zip(row.slots, above):
            if slot.label == DUMMY:
                continue
            needed.add(slot.nets["G"])
            passed = upper is not None and upper.label != DUMMY and upper.nets.get("S") == slot.nets["D"]
            if not passed or uses[slot.nets["D"]] > 2 or slot.nets["D"] in TRACKS:
                needed.add(slot.nets["D"])
        unknown = needed - set(ROW_ORDER)
        if unknown:
            raise ValueError(f"{name}: row {index} needs tracks for {', '.join(sorted(unknown))}, which have no place")
        row.tracks = []
        for net in sorted(needed, key=ROW_ORDER.index):
            if row.tracks and (net in SENSITIVE or row.tracks[-1] in SENSITIVE):
                row.tracks.append(None)
            row.tracks.append(net)
    ports = left + right + [bulk]
    return draw(Group(name, kind, bulk, built, left, right, ports, trim=True), techmod.tech())


def unit(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def nmos_bank():
    """Every NMOS but the input pair: the bias units off IBIAS, the output units and the class-AB control."""
    bias = nmos(2, 10, stack=2, tie=False)
    filler = nmos(2, 10, stack=2, tie=False, dummy=True)
    out = nmos(2, 4, stack=2, tie=False)
    control = nmos(1, 10, tie=False)
    replica = nmos(2, 10, fingers=2, tie=False)

    def b(name, drain, source="VSS"):
        return (name, bias, {"D": drain, "G": "IBIAS", "S": source})

    # the sink from B and the PMOS reference are chains, each in one column
    sink = [[b(f"SNK{level + 1}_{chain}", f"sk{level + 1}_{chain}" if level < 3 else "b",
               f"sk{level}_{chain}" if level else "VSS") for level in range(4)] for chain in range(2)]
    ref = [b("REFL0", "rm0"), b("REFH0", "pref", "rm0"), b("REFL1", "rm1"), b("REFH1", "pref", "rm1")]
    mnc = ("MNC", control, {"D": "a", "G": "vbn", "S": "b"})
    mnb2 = [(f"MNB2_{index}", replica, {"D": "vbn", "G": "vbn", "S": "nbm"}) for index in range(6)]
    nout = [(f"NOUT{index}", out, {"D": "OUT", "G": "b", "S": "VSS"}) for index in range(5)]
    nb1 = ("XNB1", out, {"D": "nbm", "G": "nbm", "S": "VSS"})

    # places for the plain mirror units, nearest the middle first: the IBIAS diode, then vbp, then the tail
    free = [(0, 2), (0, 9), (0, 10)] + [(row, column) for row in (1, 2, 3) for column in range(2, 11)]
    free += [(4, column) for column in (0, 1, 2, 9, 10, 11)]
    free.sort(key=lambda spot: ((spot[1] - 5.5) ** 2 + (2 * (spot[0] - 2)) ** 2, spot))
    singles = ([b(f"BIAS{index}", "IBIAS") for index in range(5)] + [b(f"VBPS{index}", "vbp") for index in range(3)]
               + [b(f"TAIL{index}", "tail") for index in range(25)])
    grid = [[None] * 12 for _ in range(5)]
    for spot, entry in zip(free, singles):
        grid[spot[0]][spot[1]] = entry
    for level in range(4):
        grid[level][0] = sink[0][level]
        grid[level][11] = sink[1][level]
        grid[level][1] = ref[level]
    grid[0][3:9] = mnb2
    grid[4][3:9] = nout[:3] + [nb1] + nout[3:]

    # MNC lies under the middle of MNB2, its translinear partner, drawn the same way round
    control_row = [None] * 12
    control_row[5] = mnc
    rows = [dict(slots=control_row, source="line", port="b", mirrored=False,
                 filler=nmos(1, 10, tie=False, dummy=True)),
            dict(slots=grid[0], source="line", port="nbm", link=True, mirrored=False)]
    rows += [dict(slots=grid[level], link=level < 4) for level in range(1, 5)]
    return bank("rld_ota_nbank", "nmos", rows, ["IBIAS", "vbn", "nbm", "a"], ["tail", "vbp", "pref", "b", "OUT"],
                filler)


def pmos_bias():
    """The PMOS reference and the source into A, each as chains of units."""
    bias = pmos(2, 10, stack=2, tie=False)
    filler = pmos(2, 10, stack=2, tie=False, dummy=True)

    def p(name, drain, source="VDD"):
        return (name, bias, {"D": drain, "G": "pref", "S": source})

    source = [[p(f"SRC{level + 1}_{chain}", f"sr{level + 1}_{chain}" if level < 3 else "a",
                 f"sr{level}_{chain}" if level else "VDD") for level in range(4)] for chain in range(2)]
    ref = [p("PREFH0", "pm0"), p("PREFL0", "pref", "pm0"), p("PREFH1", "pm1"), p("PREFL1", "pref", "pm1")]
    rows = [dict(slots=[source[0][level], ref[level], source[1][level]], source="rail" if level == 0 else "own",
                 link=True) for level in range(4)]
    rows.append(dict(slots=[None, p("VBNS0", "vbn"), p("VBNS1", "vbn")]))
    return bank("rld_ota_pbias", "pmos", rows, ["pref", "vbn"], ["a"], filler)


def pmos_output():
    """MPOUT, the class-AB control MPC, and the PMOS translinear loop's MPB1 and MPB2 (twelve gates of MPC's size)."""
    replica = pmos(2, 10, fingers=2, tie=False)
    filler = pmos(2, 10, fingers=2, tie=False, dummy=True)
    mpb2 = [(f"MPB2_{index}", replica, {"D": "vbp", "G": "vbp", "S": "pbm"}) for index in range(6)]
    mirror = ("VBNS2", pmos(2, 10, stack=2, tie=False), {"D": "vbn", "G": "pref", "S": "VDD"})
    output = ("MPOUT", pmos(20, 4, fingers=5, tie=False), {"D": "OUT", "G": "a", "S": "VDD"})
    mpb1 = ("MPB1", pmos(4, 4, tie=False), {"D": "pbm", "G": "pbm", "S": "VDD"})
    control = ("MPC", pmos(1, 10, tie=False), {"D": "b", "G": "vbp", "S": "a"})

    # MPC lies under the middle of MPB2, its translinear partner, drawn the same way round
    rows = [dict(slots=[None, None, control, None, None, None], source="line", port="a", mirrored=False,
                 filler=pmos(1, 10, tie=False, dummy=True)),
            dict(slots=mpb2, source="line", port="pbm", mirrored=False),
            dict(slots=[None, mirror, output, mpb1, None, None], source="rail")]
    return bank("rld_ota_pout", "pmos", rows, ["a", "pbm", "vbp", "pref"], ["vbn", "OUT", "b"], filler)


def parts():
    """Each part with the OTA's net on each of its ports, in floorplan order: the lower tier, then the upper."""
    lower = [
        (pair("nmos", 200, 10, units=20, stack=2, rows=4, guard_gate=True),
         {"DA": "d1", "GA": "INN", "S": "tail", "DB": "a", "GB": "INP", "VSS": "VSS"}),
        (nmos_bank(), None),
        (res_string(1, 20, 38), {"PLUS": "cz", "MINUS": "a", "VSS": "VSS"}),
        (cmim(44.67, 44.67), {"PLUS": "cz", "MINUS": "OUT"}),
    ]
    upper = [
        (pair("pmos", 80, 10, units=8, stack=8, rows=4, tie_source=True),
         {"DA": "d1", "GA": "d1", "GB": "d1", "DB": "a", "VDD": "VDD"}),
        (pmos_bias(), None),
        (pmos_output(), None),
    ]
    return lower, upper


def layout():
    """The OTA as a Device, with the routes of INN and INP in its frame for the integrator's guard."""
    t = techmod.tech()
    grid = t.grid
    canvas = Canvas(NAME, grid)
    router = Router(canvas, t)
    lower, upper = parts()

    # the lower tier hangs from y = 0, the upper tier stands on the channel
    routes = {"INN": {}, "INP": {}}
    placed = []
    x = 0
    for device, nets in lower:
        box = device.cell.bbox()
        dx, dy = x - box.left, -CLEAR - TAB - box.top if device.name.startswith("cmim") else -box.top
        canvas.place(device, dx, dy)
        placed.append((device, nets, dx, dy, "lower"))
        x += box.width() + GAP
    channel = Channel(router, CLEAR, TRACKS)
    x = 0
    for device, nets in upper:
        box = device.cell.bbox()
        dx, dy = x - box.left, channel.top + CLEAR - box.bottom
        canvas.place(device, dx, dy)
        placed.append((device, nets, dx, dy, "upper"))
        x += box.width() + GAP

    for device, nets, dx, dy, tier in placed:
        nets = nets or {port: port for port in device.ports}
        if device.name.startswith("cmim"):
            _capacitor(router, channel, device, nets, dx, dy)
            continue
        if device.name.startswith("res_string"):
            for port in ("PLUS", "MINUS"):
                cx, cy = _centre(_moved(device.terminals[port][1], dx, dy), grid)
                router.stack("Metal1", "Metal4", cx, cy)
                channel.drop(nets[port], cx, cy)
        for port, shapes in getattr(device, "routes", {}).items():
            if nets.get(port) in routes:
                for metal, rects in shapes.items():
                    routes[nets[port]].setdefault(metal, []).extend(_moved(rect, dx, dy) for rect in rects)
        # trunks run on to the channel, from the top of the pin down or up
        for port, (metal, rect) in device.terminals.items():
            if metal != "Metal4" or nets.get(port) in LOCAL:
                continue
            x1, y1, x2, y2 = _moved(rect, dx, dy)
            if nets[port] == "INN":
                _inverting_input(router, canvas, routes["INN"], (x1 + x2) // 2, y2 - PIN_LENGTH // 4)
                continue
            channel.drop(nets[port], (x1 + x2) // 2, y2)
        # the ring's side that faces the channel, tied to its rail's track
        ring = device.ring
        x1, y1, x2, y2 = _moved(ring.outer, dx, dy)
        mid = (x1 + x2) // 2 // grid * grid
        net = nets[ring.net] if ring.net in nets else ring.net
        channel.tie(net, mid, y2 - RING_WIDTH // 2 if tier == "lower" else y1 + RING_WIDTH // 2)

    channel.check()
    channel.draw(canvas, canvas.cell.bbox().left, PORTS, PIN_LENGTH)
    device = Device(NAME, canvas.layout, canvas.cell, list(PORTS), terminals=dict(canvas.pins))
    device.routes = routes
    return device


def _inverting_input(router, canvas, route, x, y):
    """INN rises from the top of its trunk to a TopMetal1 pin, under the channel."""
    for metal, pad in router.stack("Metal4", "TopMetal1", x, y).items():
        route.setdefault(metal, []).append(pad)
    canvas.pin("TopMetal1", "INN", route["TopMetal1"][-1])


def _capacitor(router, channel, device, nets, dx, dy):
    """Cc's plates reach up past the bottom plate on tabs, the top plate's through a TopVia1."""
    t = router.t
    grid = t.grid
    plate = _moved(device.terminals["MINUS"][1], dx, dy)
    top = _moved(device.terminals["PLUS"][1], dx, dy)
    edge = plate[3]
    tab_y = edge + TAB
    width = top[2] - top[0]

    x = (top[0] + width // 4) // grid * grid
    router.vwire("Metal5", x, edge - router.half, tab_y)
    router.via("Metal4", x, tab_y)
    channel.drop(nets["MINUS"], x, tab_y)

    x = (top[0] + 3 * width // 4) // grid * grid
    router.vwire("TopMetal1", x, top[3] - t["TM1.a"], tab_y)
    router.stack("Metal4", "TopMetal1", x, tab_y)
    channel.drop(nets["PLUS"], x, tab_y)


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else f"build/gds/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    ota = layout()
    ota.layout.write(str(out))
    box = ota.cell.bbox()
    print(f"{NAME}: {out} ({box.width() / 1000:g} x {box.height() / 1000:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
