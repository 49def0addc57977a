"""Rows of matched units in one guard ring, with a routing channel above each row.

Units are untied devices from the generators, placed as instances with their
diffusions right-aligned in columns of equal pitch. A row's sources are joined
by a Metal1 line, tied to the rail below, or left to each unit. Gates and drains
rise on Metal2 stubs to the top of the channel above their row, and each stub
drops a Via2 on its own Metal3 track there, so every stub of a row has the same
length whatever its net. Tracks run the full width to Metal4 trunks outside the
ring, which carry the pins. Rows are separated by rails of the ring, and
dummies sit on the ring's net.
"""

from dataclasses import dataclass

import klayout.db as db

from bhiko.devices import mos
from bhiko.devices.base import PLACED_LABEL, Canvas, Device, RangeError, RequestError
from bhiko.devices.ring import RING_GAP, RING_WIDTH, check_closed, check_reach, tap_ring
from bhiko.primitives.placement import DUMMY
from bhiko.route import WIRE, Router
from bhiko.tech import LAYERS

UNIT_GAP = 1000       # diffusion to diffusion between neighbouring units of a row
CHANNEL_GAP = 500     # top of the units to the first track
TRUNK_GAP = 1000      # ring to the nearest trunk
PIN_ROOM = 1000       # trunks reach this far above the ring, and the pin takes that part
BODY_LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "pSD"]

# the unit generator and the ring's net of each kind
GENERATORS = {"nmos": mos.nmos, "pmos": mos.pmos}
BULK = {"nmos": "VSS", "pmos": "VDD"}


def unit_kind(primitive, kind):
    """The generator and ring net for a primitive's kind of unit, or RequestError."""
    if not isinstance(kind, str) or kind not in GENERATORS:
        raise RequestError(f"{primitive}: kind must be nmos or pmos, got {kind!r}")
    return GENERATORS[kind], BULK[kind]


@dataclass
class Slot:
    name: str            # instance name in the netlist
    label: str           # side, branch or DUMMY
    device: Device
    nets: dict           # device port: net of the group
    mirrored: bool = False


@dataclass
class Row:
    slots: list
    tracks: list                 # nets of the channel above the row, lowest first, None for an empty track
    source: str = "line"         # "line": sources joined, "rail": joined and tied to the ring, "own": apart
    link_up: bool = False        # a unit's drain rises to the source of the unit above it where the two share a net
    source_port: str | None = None   # the trunk of this row's source line, in place of the group's


@dataclass
class Group:
    name: str
    kind: str                    # "nmos" or "pmos"
    bulk: str                    # the ring's net
    rows: list
    left: list                   # trunks left of the ring, nearest first, None for an empty place
    right: list                  # trunks right of the ring, nearest first, None for an empty place
    ports: list
    source_port: str | None = None   # a "line" row's sources go to this trunk
    ring: bool = True
    trim: bool = False       # tracks run only from their trunk to their last stub, not the group's width


def extent(device, layers):
    """Bounding box of a device's shapes on some layers, in its own coordinates."""
    box = db.Box()
    for name in layers:
        index = device.layout.find_layer(*LAYERS[name])
        if index is not None:
            box += device.cell.bbox(index)
    return box


class StubPitchError(RangeError):
    """Two Metal2 stubs of one unit closer than the track pitch."""

    def __init__(self, device, gap, pitch):
        super().__init__("stub pitch", f"two Metal2 stubs of {device.name} would stand {gap / 1000:g} um apart, "
                                       f"less than {pitch / 1000:g} um")
        self.device = device
        self.gap = gap
        self.pitch = pitch


def stub_column(device, port, grid, half):
    """x of a terminal's stub in the device's own frame.

    A drain leaves from the middle of its bus. A gate leaves from the end of its strap that lies
    further from the drain, because the middle of the strap can sit right over the drain column.
    """
    rect = device.terminals[port][1]
    cx = _centre(rect, grid)[0]
    if port == "G" and "D" in device.terminals:
        drain = _centre(device.terminals["D"][1], grid)[0]
        cx = rect[0] + half if drain >= cx else rect[2] - half
    return cx


def least_length(err, parameter, l_nm, most_nm, make, grid, fingers=1, stack=1):
    """The stub-pitch refusal again, naming `parameter` and the least length whose unit fits."""
    sizes = []
    if fingers > 1:
        sizes.append(f"{fingers} fingers")
    if stack > 1:
        sizes.append(f"{stack} gates in series")
    where = f" for units of {' and '.join(sizes)}" if sizes else ""
    said = (f"{parameter} = {l_nm / 1000:g} um puts two Metal2 stubs of {err.device.name} "
            f"{err.gap / 1000:g} um apart, less than {err.pitch / 1000:g} um")
    half = WIRE // 2
    for length in range(l_nm + grid, most_nm + grid, grid):
        device = make(length / 1000)
        if abs(stub_column(device, "G", grid, half) - stub_column(device, "D", grid, half)) >= err.pitch:
            return RangeError("stub pitch", f"{said}: give {parameter} = {length / 1000:g} um or more{where}")
    return RangeError("stub pitch", f"{said}, and no {parameter} up to {most_nm / 1000:g} um fits{where}: "
                                    "change fingers or stack")


def _moved(rect, x, y, mirrored):
    x1, y1, x2, y2 = rect
    if mirrored:
        x1, x2 = -x2, -x1
    return (x1 + x, y1 + y, x2 + x, y2 + y)


def _centre(rect, grid):
    x1, y1, x2, y2 = rect
    return (x1 + x2) // 2 // grid * grid, (y1 + y2) // 2 // grid * grid


def draw(group, t):
    grid = t.grid
    canvas = Canvas(group.name, grid)
    router = Router(canvas, t)
    half = router.half
    pitch_track = router.pitch
    ring_kind = "ptap" if group.kind == "nmos" else "ntap"

    # columns: every diffusion ends at the right edge of its column
    devices = [slot.device for row in group.rows for slot in row.slots]
    widths = {device.name: extent(device, ["Activ"]) for device in devices}
    column = max(box.width() for box in widths.values())
    pitch = column + UNIT_GAP
    if len({len(row.slots) for row in group.rows}) != 1:
        raise ValueError("every row of a group holds the same number of units")

    # rows bottom up: band of each row from its lowest shape to its channel's top
    placed = []        # per row: list of (slot, x, y)
    bands = []
    tracks = []        # per row: {net: y}
    channel_tops = []
    base = 0
    for index, row in enumerate(group.rows):
        bottoms = [extent(slot.device, BODY_LAYERS).bottom for slot in row.slots]
        tops = [extent(slot.device, BODY_LAYERS).top for slot in row.slots]
        if index:
            base = bands[-1][3] + 2 * RING_GAP + RING_WIDTH - min(bottoms)
        spots = []
        for position, slot in enumerate(row.slots):
            activ = widths[slot.device.name]
            right = position * pitch + column
            x = right + activ.left if slot.mirrored else right - activ.right
            spots.append((slot, x, base))
        placed.append(spots)
        first = base + max(tops) + CHANNEL_GAP + half
        # None leaves a track empty, to hold two nets apart
        ys = {net: first + order * pitch_track for order, net in enumerate(row.tracks) if net is not None}
        if len(ys) != len([net for net in row.tracks if net is not None]):
            raise ValueError(f"row {index} names a track twice")
        tracks.append(ys)
        top = max(ys.values()) + half if ys else base + max(tops)
        channel_tops.append(top)
        bands.append([None, base + min(bottoms), None, top])

    def terminal(slot, x, y, port):
        if port not in slot.device.terminals:
            raise ValueError(f"{slot.device.name} has no terminal {port}")
        metal, rect = slot.device.terminals[port]
        return metal, _moved(rect, x, y, slot.mirrored)

    def point(slot, x, y, port):
        """Where a stub leaves a terminal, found in the device's own frame so that mirrored units keep their spacing."""
        metal, rect = slot.device.terminals[port]
        cy = _centre(rect, grid)[1]
        cx = stub_column(slot.device, port, grid, half)
        return ((x - cx) if slot.mirrored else (x + cx), y + cy), metal

    for spots in placed:
        for slot, x, y in spots:
            canvas.place(slot.device, x, y, slot.mirrored, slot.label)

    # every wire, pad and terminal of a net that the group draws, {net: {metal: [rect]}}
    routes = {}

    def keep(net, metal, rect):
        routes.setdefault(net, {}).setdefault(metal, []).append(rect)

    def keep_via(net, lower, pads):
        upper = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4"}[lower]
        keep(net, lower, pads[0])
        keep(net, upper, pads[1])

    # sources
    source_stacks = []
    for index, (row, spots) in enumerate(zip(group.rows, placed)):
        rects = [terminal(slot, x, y, "S")[1] for slot, x, y in spots]
        if len({(rect[1], rect[3]) for rect in rects}) != 1:
            raise ValueError(f"the source buses of row {index} do not line up")
        low, high = rects[0][1], rects[0][3]
        rail_top = bands[index][1] - RING_GAP
        if row.source not in ("line", "rail", "own"):
            raise ValueError(f"unknown source style {row.source!r}")
        joins = [row.source == "rail" or (row.source == "line" and slot.nets["S"] != group.bulk) for slot, _, _ in spots]
        joined = [rect for rect, join in zip(rects, joins) if join]
        # dummies sit on the ring's net, each tied straight down to the rail below it
        for (slot, _, _), rect, join in zip(spots, rects, joins):
            if not join and slot.nets["S"] == group.bulk:
                canvas.box("Metal1", rect[0], rail_top, rect[2], low)
        if not joined:
            continue
        line = (min(rect[0] for rect in joined), low, max(rect[2] for rect in joined), high)
        if row.source == "line":
            nets = {slot.nets["S"] for (slot, _, _), join in zip(spots, joins) if join}
            port = row.source_port or group.source_port
            if len(nets) > 1 or (port and nets != {port}):
                raise ValueError(f"the source line of row {index} would join {', '.join(sorted(nets))}"
                                 + (f" to the trunk {port}" if port else ""))
            for (slot, _, _), rect, join in zip(spots, rects, joins):
                if not join and rect[2] > line[0] and rect[0] < line[2]:
                    raise ValueError(f"the source line of row {index} would cross the source of {slot.name} "
                                     f"on {slot.nets['S']}")
        source_net = group.bulk if row.source == "rail" else next(slot.nets["S"] for (slot, _, _), join
                                                                    in zip(spots, joins) if join)
        keep(source_net, "Metal1", canvas.box("Metal1", *line))
        if row.source == "rail":
            canvas.box("Metal1", line[0], rail_top, line[2], low)
        elif row.source_port or group.source_port:
            x, y = line[0] - half, (low + high) // 2 // grid * grid
            for metal, pad in router.stack("Metal1", "Metal3", x, y).items():
                keep(source_net, metal, pad)
            source_stacks.append((x, y, row.source_port or group.source_port))

    # which units pass their drain straight up to the source of the unit above
    linked, sourced = set(), set()
    for index, row in enumerate(group.rows[:-1]):
        if not row.link_up:
            continue
        for (slot, _, _), (upper, _, _) in zip(placed[index], placed[index + 1]):
            if slot.label != DUMMY and upper.label != DUMMY and slot.nets.get("D") == upper.nets.get("S"):
                linked.add((index, slot.name))
                sourced.add((index + 1, upper.name))
    for index, (row, spots) in enumerate(zip(group.rows, placed)):
        for slot, _, _ in spots:
            if slot.label == DUMMY:
                continue
            for port in ("G", "D"):
                if port == "D" and (index, slot.name) in linked:
                    continue
                if slot.nets.get(port) not in tracks[index]:
                    raise ValueError(f"{port} of {slot.name} on {slot.nets.get(port)} has no track in row {index}")
            if row.source == "own" and slot.nets["S"] != group.bulk and (index, slot.name) not in sourced:
                raise ValueError(f"the source of {slot.name} on {slot.nets['S']} meets neither the ring nor a unit below")

    # stubs from gates and drains to the top of the channel, and drains that rise to the unit above
    reach = {}       # (row, net): x of every via onto that track
    for index, (row, spots) in enumerate(zip(group.rows, placed)):
        top = channel_tops[index]
        above = placed[index + 1] if row.link_up else [None] * len(spots)
        for (slot, x, y), upper in zip(spots, above):
            rising = {}
            is_linked = (index, slot.name) in linked
            for port in ("G", "D"):
                net = slot.nets.get(port)
                if net in tracks[index] and not (port == "D" and is_linked):
                    centre, metal = point(slot, x, y, port)
                    rising[port] = (centre, metal, net)
            if is_linked:
                upper_slot, ux, uy = upper
                rising["link"] = (point(slot, x, y, "D")[0], "Metal2", point(upper_slot, ux, uy, "S")[0])
            columns = sorted(centre[0] for centre, _, _ in rising.values())
            for left, right in zip(columns, columns[1:]):
                if right - left < pitch_track:
                    raise StubPitchError(slot.device, right - left, pitch_track)
            for port, ((sx, sy), metal, goal) in rising.items():
                if port != "link":
                    keep(goal, metal, terminal(slot, x, y, port)[1])
                if port == "link":
                    if goal[0] != sx:
                        raise ValueError(f"the drain of {slot.name} and the source above it are not in one column")
                    upper_slot, ux, uy = upper
                    keep(slot.nets["D"], "Metal2", terminal(slot, x, y, "D")[1])
                    keep(slot.nets["D"], "Metal1", terminal(upper_slot, ux, uy, "S")[1])
                    keep(slot.nets["D"], "Metal2", router.vwire("Metal2", sx, sy, goal[1]))
                    keep_via(slot.nets["D"], "Metal1", router.via("Metal1", sx, goal[1]))
                    # the link crosses this row's channel, so a shared net takes its track there
                    if slot.nets["D"] in tracks[index]:
                        keep_via(slot.nets["D"], "Metal2", router.via("Metal2", sx, tracks[index][slot.nets["D"]]))
                        reach.setdefault((index, slot.nets["D"]), []).append(sx)
                    continue
                if metal == "Metal1":
                    keep_via(goal, "Metal1", router.via("Metal1", sx, sy))
                keep(goal, "Metal2", router.vwire("Metal2", sx, sy, top - half))
                keep_via(goal, "Metal2", router.via("Metal2", sx, tracks[index][goal]))
                reach.setdefault((index, goal), []).append(sx)

    # the ring around every band, a rail between neighbouring bands
    body = db.Box()
    for spots in placed:
        for slot, x, y in spots:
            box = extent(slot.device, BODY_LAYERS)
            body += db.Box(*_moved((box.left, box.bottom, box.right, box.top), x, y, slot.mirrored))
    for x, y, _ in source_stacks:
        body += db.Box(x - router.inner_pad // 2, y - router.inner_pad // 2, x + router.inner_pad // 2, y + router.inner_pad // 2)
    for band in bands:
        band[0], band[2] = body.left, body.right
    body = db.Box(body.left, bands[0][1], body.right, bands[-1][3])
    actives = [shape.bbox() for shape in db.Region(canvas.cell.begin_shapes_rec(canvas.layer("Activ"))).each()]
    if group.ring:
        rails = [band[3] + RING_GAP for band in bands[:-1]]
        ring = tap_ring(canvas, t, ring_kind, body, group.bulk, RING_GAP, rails)
        check_closed(ring.taps, [tuple(band) for band in bands])
        check_reach(t, ring, [(box.left, box.bottom, box.right, box.top) for box in actives])
        outer = ring.outer
    else:
        outer = (body.left, body.bottom, body.right, body.top)

    # trunks outside the ring, and the tracks that reach them
    trunk_x = {}
    for order, net in enumerate(group.left):
        if net is not None:
            trunk_x[net] = outer[0] - TRUNK_GAP - order * pitch_track
    for order, net in enumerate(group.right):
        if net is not None:
            trunk_x[net] = outer[2] + TRUNK_GAP + order * pitch_track
    if len(trunk_x) != len([net for net in group.left + group.right if net is not None]):
        raise ValueError("a net has two trunks")
    west = min(trunk_x.values(), default=outer[0])
    east = max(trunk_x.values(), default=outer[2])
    level_ys = [y for ys in tracks for y in ys.values()] + [y for _, y, _ in source_stacks]
    bottom = min(level_ys)
    summit = outer[3] + PIN_ROOM
    for index, ys in enumerate(tracks):
        for net, y in ys.items():
            if group.trim:
                xs = reach.get((index, net), []) + ([trunk_x[net]] if net in trunk_x else [])
                if not xs:
                    raise ValueError(f"the track of {net} in row {index} reaches nothing")
                keep(net, "Metal3", router.hwire("Metal3", y, min(xs), max(xs)))
            else:
                keep(net, "Metal3", router.hwire("Metal3", y, west, east))
            if net in trunk_x:
                keep_via(net, "Metal3", router.via("Metal3", trunk_x[net], y))
    for x, y, port in source_stacks:
        if port not in trunk_x:
            raise ValueError(f"the source port {port} has no trunk")
        keep(port, "Metal3", router.hwire("Metal3", y, trunk_x[port], x))
        keep_via(port, "Metal3", router.via("Metal3", trunk_x[port], y))
    for net, x in trunk_x.items():
        keep(net, "Metal4", router.vwire("Metal4", x, bottom, summit - half))
        canvas.pin("Metal4", net, (x - half, summit - PIN_ROOM, x + half, summit))

    # netlist, one instance a unit
    lines = []
    parts = {}
    for spots in placed:
        for slot, _, _ in spots:
            nets = dict(slot.nets, B=group.bulk)
            lines.append(f"X{slot.name} {' '.join(nets[port] for port in slot.device.ports)} {slot.device.name}")
            parts.setdefault(slot.device.name, slot.device)
    device = Device(group.name, canvas.layout, canvas.cell, list(group.ports), lines,
                    terminals=dict(canvas.pins), parts=list(parts.values()),
                    untied=[] if group.ring or group.bulk not in group.ports else [group.bulk])
    device.ring = ring if group.ring else None
    device.routes = routes
    return device
