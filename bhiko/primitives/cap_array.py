"""cmim unit array: equal MIM units on a grid, joined into one or more capacitors.

One capacitor without a ring is joined as a mesh: TopMetal1 straps between the top
plates and Metal5 straps between the bottom plates, with a TopMetal1 tab (PLUS) on
the left and a Metal5 tab (MINUS) on the right. The top plates then stay on
TopMetal1, so a driven guard can ring them there. Several capacitors, or one with
a dummy ring, are placed point-symmetric about the middle and routed through
channels: each unit sends its top plate on a TopMetal1 stub and its bottom plate on
a Metal5 stub into the channel on its left, down to a Metal4 track of its net, and
every track meets a Metal3 bus of its net under the array, which carries the pin.
"""

import math

from bhiko import tech as techmod
from bhiko.devices import cmim
from bhiko.devices.base import (Canvas, Device, RangeError, RequestError, cell_name, derived_name, net_name, no_extra,
                                shown, tag, to_count, to_nm)
from bhiko.devices.cmim import range_table as cmim_range
from bhiko.primitives.placement import DUMMY, MOST_UNITS, PlacementError, check
from bhiko.route import Router

# capacitor labels, every letter but the dummy's
LABELS = "".join(letter for letter in "ABCDEFGHIJKLMNOPQRSTUVWXYZ" if letter != DUMMY)
TAB = 1000            # Metal5 tab beyond the last bottom plate
MESH_STRAP = 2000     # Metal5 strap width between bottom plates
BUS_GAP = 1000        # lowest plate to the first bus


def ratio_pattern(counts):
    """Rows, bottom first, of capacitor labels and DUMMY on the smallest square that holds them point-symmetric.

    At most one capacitor may have an odd count, and it takes the middle cell, which is otherwise left
    to a dummy. The other cells pair off through the middle, nearest first, and each pair goes to the
    capacitor furthest behind its share.
    """
    total = sum(counts)
    if total > MOST_UNITS:
        raise PlacementError(f"{total} units are more than the {MOST_UNITS} that one array may hold")
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise PlacementError("not common-centroid: only one capacitor may have an odd count, got "
                             + ", ".join(f"{LABELS[index]} ({counts[index]})" for index in odd))
    side = math.isqrt(total)
    side += side * side < total
    if odd and side % 2 == 0:
        side += 1
    grid = [[DUMMY] * side for _ in range(side)]
    centre = (side - 1) / 2
    pairs = []
    for row in range(side):
        for column in range(side):
            partner = (side - 1 - row, side - 1 - column)
            if (row, column) <= partner:
                distance = (row - centre) ** 2 + (column - centre) ** 2
                pairs.append((distance, row, column, partner))
    pairs.sort()
    placed = [0] * len(counts)
    if odd:
        _, row, column, _ = pairs.pop(0)
        grid[row][column] = LABELS[odd[0]]
        placed[odd[0]] = 1
    for _, row, column, partner in pairs:
        if (row, column) == partner:
            continue
        behind = [((count - placed[index]) / count, -index) for index, count in enumerate(counts) if placed[index] < count]
        if not behind:
            break
        index = -max(behind)[1]
        grid[row][column] = grid[partner[0]][partner[1]] = LABELS[index]
        placed[index] += 2
    return grid


def cap_array(w, l, units, ring=None, columns=None, dummy_net="VSS", name=None, **extra):
    """Units of w x l um: `units` of them as one capacitor (PLUS, MINUS), or a list of counts,
    one capacitor each (PLUS1, MINUS1, PLUS2, ...).

    The dummy ring is on by default for several capacitors and off for one. Dummies have both
    plates on dummy_net, which is then a port.

    w, l       sides of every MIM unit in um, in the range of cmim, and l at least 1.22 um where the
               units are routed through channels
    units      a count for one capacitor, or a list of counts with at most one odd, at most 1000
               units in all with the dummies
    ring       a ring of dummy units around the array
    columns    columns of the mesh of one capacitor without a ring, square if not given
    dummy_net  the net of the dummies' plates
    name       the cell name, cap_array_wW_lL_uN (one count) or _cN_M (a list), and _colsN, _ring,
               _NET as they apply, if not given

    Returns a Device with name, layout, cell, ports, devices (one line a unit, calling the unit's
    subcircuit), parts (the cmim unit), terminals, values (the capacitance in F of each capacitor at
    the typical corner and 27 C, under its PLUS port), nominal (that of one capacitor, None for a
    list), unit "F" and pattern (the rows of labels, bottom first, D for a dummy and None for an
    empty place of a mesh). A mesh has PLUS on a TopMetal1 tab at its left and MINUS on a Metal5 tab
    at its right. An array with channels has every port on a Metal3 bus under it.
    """
    no_extra("cap_array", extra)
    t = techmod.tech()
    table = cmim_range(t)
    w_nm = to_nm(w, "w", t.grid, table["w"])
    l_nm = to_nm(l, "l", t.grid, table["l"])
    single = not isinstance(units, (list, tuple))
    counts = [units] if single else list(units)
    if not counts:
        raise RequestError("units must be a count or a non-empty list of counts")
    counts = [to_count(count, "units", 1) for count in counts]
    if len(counts) > len(LABELS):
        raise RequestError(f"at most {len(LABELS)} capacitors in one array, got {len(counts)}")
    ring = len(counts) > 1 if ring is None else ring
    if not isinstance(ring, bool):
        raise RequestError(f"ring must be True or False, got {ring!r}")
    net_name(dummy_net, "dummy_net")
    if sum(counts) > MOST_UNITS:
        raise RangeError("units", f"{shown(sum(counts))} units are more than the {MOST_UNITS} that one array may hold")
    unit = cmim(w, l)

    mesh = single and not ring
    if mesh:
        columns = math.isqrt(counts[0] - 1) + 1 if columns is None else to_count(columns, "columns", 1)
        if columns > counts[0]:
            raise RangeError("columns", f"columns = {columns} is more than the {counts[0]} units")
        rows = -(-counts[0] // columns)
        pattern = [["A" if row * columns + column < counts[0] else None for column in range(columns)]
                   for row in range(rows)]
    else:
        if columns is not None:
            raise RequestError("columns is for one capacitor without a ring, the others are placed square")
        try:
            body = ratio_pattern(counts)
            if ring:
                side = len(body) + 2
                body = [[DUMMY] * side] + [[DUMMY] + row + [DUMMY] for row in body] + [[DUMMY] * side]
            if len(counts) > 1:
                check(body)
        except PlacementError as err:
            advice = ", so give ring=True" if not ring and "where a dummy belongs" in str(err) else ""
            raise RangeError("common-centroid", f"units = {counts}: {err}{advice}") from None
        pattern = body

    placed = sum(label is not None for row in pattern for label in row)
    dummies = sum(label == DUMMY for row in pattern for label in row)
    held = f"{placed} units" + (f" ({dummies} of them dummies)" if dummies else "")
    if placed > MOST_UNITS:
        raise RangeError("units", f"{held} are more than the {MOST_UNITS} that one array may hold")

    # the deck sums MIM over the whole chip, dummies included, so one array can never hold more
    mim = placed * w_nm * l_nm
    if mim > t["MIM.gR"]:
        raise RangeError("MIM.gR", f"{held} of {w_nm / 1000:g} x {l_nm / 1000:g} um hold {mim / 1e6:g} um2 of MIM, "
                                   f"above the {t['MIM.gR'] / 1e6:g} um2 allowed per chip ({techmod.section('MIM.gR')})")

    nets = {}
    for index in range(len(counts)):
        suffix = "" if single else str(index + 1)
        nets[LABELS[index]] = ("PLUS" + suffix, "MINUS" + suffix)
    used_dummy = any(label == DUMMY for row in pattern for label in row)
    if used_dummy:
        # LVS takes port names without case
        if dummy_net.upper() in {net.upper() for pair in nets.values() for net in pair}:
            raise RequestError(f"dummy_net {dummy_net} is the name of a plate")
        nets[DUMMY] = (dummy_net, dummy_net)

    if name is None:
        # a list of counts is named apart from a single count, even a list of one
        shape = f"u{counts[0]}" if single else "c" + "_".join(str(count) for count in counts)
        name = f"cap_array_w{tag(w_nm)}_l{tag(l_nm)}_{shape}"
        name += f"_cols{columns}" if mesh and columns != math.isqrt(counts[0] - 1) + 1 else ""
        name += "_ring" if ring else ""
        name += f"_{dummy_net}" if used_dummy and dummy_net != "VSS" else ""
        name = derived_name(name, {"units": shape, "dummy_net": dummy_net if used_dummy and dummy_net != "VSS" else ""})
    name = cell_name(name)

    canvas = Canvas(name, t.grid)
    router = Router(canvas, t)
    top = unit.terminals["PLUS"][1]
    plate = (-t["MIM.c"], -t["MIM.c"], w_nm + t["MIM.c"], l_nm + t["MIM.c"])
    if mesh:
        places = _mesh(canvas, router, t, unit, pattern, w_nm, l_nm, top, plate)
    else:
        places = _channels(canvas, router, t, unit, pattern, nets, w_nm, l_nm, top, plate)

    lines = []
    seen = {}
    for label, row, column in places:
        seen[label] = seen.get(label, 0) + 1
        prefix = "D" if label == DUMMY else label
        plus, minus = nets[label]
        lines.append(f"XC{prefix}{seen[label]}_r{row}c{column} {plus} {minus} {unit.name}")
    ports = [net for label in LABELS[:len(counts)] for net in nets[label]] + ([dummy_net] if used_dummy else [])
    device = Device(name, canvas.layout, canvas.cell, ports, lines, terminals=dict(canvas.pins), parts=[unit])
    # several capacitors have no one value, so each is given under its top plate's port
    device.values = {nets[label][0]: count * unit.nominal for label, count in zip(LABELS, counts)}
    device.nominal = device.values[nets["A"][0]] if single else None
    device.unit = "F"
    device.pattern = pattern
    return device


def _gap(t, plate_over, top_over):
    """Least MIM-to-MIM gap: bottom plates Mn.f apart, top plates TM1.b apart, MIMs MIM.b apart."""
    gap = max(t["Mn.f"] + 2 * plate_over, t["TM1.b"] + 2 * max(top_over, 0), t["MIM.b"])
    return -(-gap // t.grid) * t.grid


def _mesh(canvas, router, t, unit, pattern, w, l, top, plate):
    over = t["MIM.c"]
    pitch_x = w + _gap(t, over, max(-top[0], top[2] - w))
    pitch_y = l + _gap(t, over, max(-top[1], top[3] - l))
    places = []
    for row, labels in enumerate(pattern):
        for column, label in enumerate(labels):
            if label is None:
                continue
            x, y = column * pitch_x, row * pitch_y
            canvas.place(unit, x, y, label=label)
            places.append((label, row, column))

            # straps to the right and upper neighbours, through the middle of the plates
            cx = x + (top[0] + top[2]) // 2 // t.grid * t.grid
            cy = y + (top[1] + top[3]) // 2 // t.grid * t.grid
            half = t["TM1.a"] // 2
            bottom = min(MESH_STRAP, w, l) // 2 // t.grid * t.grid
            if column + 1 < len(labels) and labels[column + 1] is not None:
                canvas.box("TopMetal1", x + top[2] - t.grid, cy - half, x + pitch_x + top[0] + t.grid, cy + half)
                canvas.box("Metal5", x + plate[2] - t.grid, cy - bottom, x + pitch_x + plate[0] + t.grid, cy + bottom)
            if row + 1 < len(pattern) and pattern[row + 1][column] is not None:
                canvas.box("TopMetal1", cx - half, y + top[3] - t.grid, cx + half, y + pitch_y + top[1] + t.grid)
                canvas.box("Metal5", cx - bottom, y + plate[3] - t.grid, cx + bottom, y + pitch_y + plate[1] + t.grid)

    # PLUS tab to the left of the middle row's first unit, out to where a TopVia1 clears the bottom plate
    row = (len(pattern) - 1) // 2
    y = row * pitch_y
    cy = y + (top[1] + top[3]) // 2 // t.grid * t.grid
    half = t["TM1.a"] // 2
    via_x = plate[0] - t["Mn.f"] - router.cuts["TopVia1"][1] // 2
    canvas.box("TopMetal1", via_x - half, cy - half, top[0] + t.grid, cy + half)
    canvas.pin("TopMetal1", "PLUS", (via_x - half, cy - half, via_x + half, cy + half))

    # MINUS tab to the right of the middle row's last unit
    last = max(column for column, label in enumerate(pattern[row]) if label is not None)
    x = last * pitch_x
    bottom = min(MESH_STRAP, w, l) // 2 // t.grid * t.grid
    tab = canvas.box("Metal5", x + plate[2] - t.grid, cy - bottom, x + plate[2] + TAB, cy + bottom)
    canvas.pin("Metal5", "MINUS", (x + plate[2], tab[1], tab[2], tab[3]))
    return places


def _channels(canvas, router, t, unit, pattern, nets, w, l, top, plate):
    grid = t.grid
    over = t["MIM.c"]
    pitch = router.pitch
    pad5 = router.cuts["TopVia1"][1]
    half_top = t["TM1.a"] // 2

    # tracks of each channel from its right edge: nets that arrive on TopMetal1 first, then bottom plates
    order = []
    for label in nets:
        if nets[label][0] not in order:
            order.append(nets[label][0])
    for label in nets:
        if nets[label][1] not in order:
            order.append(nets[label][1])
    via_nets = {nets[label][0] for label in nets}
    right_room = over + t["Mn.f"] + pad5 // 2          # MIM edge to the nearest track
    offsets = {net: right_room + index * pitch for index, net in enumerate(order)}
    # a track under a TopMetal1 pad keeps that pad TM1.b from the plate on its left
    left_room = max(t["TM1.b"] + max(top[2] - w, 0) + half_top, over + t["Mn.f"] + router.half)
    channel = max(offsets[net] + (left_room if net in via_nets else over + t["Mn.f"] + router.half) for net in order)
    channel = -(-channel // grid) * grid
    gap_y = _gap(t, over, max(-top[1], top[3] - l))
    pitch_x, pitch_y = w + channel, l + gap_y

    # stubs: the top plate's along its upper edge, the bottom plate's along its lower edge
    top_y = top[3] - half_top
    bottom_y = plate[1] + router.half
    def room(top):
        return (top[3] - half_top - pad5 // 2) - (bottom_y + router.half)

    if room(top) < t["Mn.f"]:
        said = f"a unit of l = {l / 1000:g} um leaves no room for both stubs in its channel"
        most = cmim_range(t)["l"].most
        for length in range(l + grid, most + grid, grid):
            try:
                longer = cmim(w / 1000, length / 1000)
            except RangeError:
                break
            if room(longer.terminals["PLUS"][1]) >= t["Mn.f"]:
                raise RangeError("array stubs", f"{said}, give l = {length / 1000:g} um or more")
        raise RangeError("array stubs", f"{said}, and no longer unit of w = {w / 1000:g} um fits")

    places = []
    for row, labels in enumerate(pattern):
        for column, label in enumerate(labels):
            x, y = column * pitch_x, row * pitch_y
            canvas.place(unit, x, y, label=label)
            places.append((label, row, column))
            plus, minus = nets[label]
            tx = x - offsets[plus]
            canvas.box("TopMetal1", tx - half_top, y + top_y - half_top, x + top[0] + grid, y + top_y + half_top)
            router.via("Metal5", tx, y + top_y)
            router.via("Metal4", tx, y + top_y)
            bx = x - offsets[minus]
            router.hwire("Metal5", y + bottom_y, bx, x + plate[0] + grid)
            router.via("Metal4", bx, y + bottom_y)

    # tracks down each channel to the buses under the array
    columns = len(pattern[0])
    low = plate[1] - BUS_GAP
    buses = {net: low - index * pitch for index, net in enumerate(order)}
    high = (len(pattern) - 1) * pitch_y + top_y
    west = -offsets[order[-1]]
    east = (columns - 1) * pitch_x - offsets[order[0]]
    for column in range(columns):
        for net in order:
            x = column * pitch_x - offsets[net]
            router.vwire("Metal4", x, buses[net], high)
            router.via("Metal3", x, buses[net])
    for net, y in buses.items():
        wire = router.hwire("Metal3", y, west, east)
        canvas.pin("Metal3", net, (wire[0], wire[1], wire[0] + router.pitch, wire[3]))
    return places
