"""Thin-oxide MOS transistors, sg13_lv_nmos and sg13_lv_pmos.

Fingers share diffusion. Sources and drains alternate from the left, the
sources join on a Metal1 bus under the device and the drains on a Metal2 bus
over it, and the gates join on a GatPoly bar above it. With a stack of N,
each finger is a chain of N gates whose inner diffusions carry no contact.
Dummy fingers at the ends have gate and both diffusions on the net of the
outer column, so they carry no current, and a tap ring gives the cell its
own bulk tie. An untied device is a part for a larger cell that brings the
ring, and the deck refuses it as a cell of its own (LU.a, LU.b). A dummy
device (dummy=True) draws its fingers as dummies only, for the ends of a row
of matched units, and has the ports S and B.
"""

from bhiko import tech as techmod
from bhiko.devices.base import (Canvas, Device, Limit, RangeError, RequestError, cell_name, no_extra, shown, spaced, tag,
                                to_count, to_nm, um, widened)
from bhiko.devices.ring import check_reach, tap_ring

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PORTS = ["D", "G", "S", "B"]

# Spacings of our own, above the deck's minima
BAR_GAP = 240        # Activ to gate bar, keeps Metal1 at M1.e from the columns
GUARDED_BAR_GAP = 1000   # room between the columns and the bar for a driven guard's Metal1 ring
BUS_GAP = 300        # Activ to the source bus
PSD_DEVICE = 200     # pSD beyond a PMOS device's shapes


def range_table(kind, t=None):
    t = t or techmod.tech()
    contact_width = t["Cnt.a"] + 2 * t["Cnt.c"]
    gate_rule = "Gat.a1" if kind == "nmos" else "Gat.a2"
    most_gates = t.device[f"{kind}_maxNG"]
    return {
        "l": Limit("l", max(t[gate_rule], t.device[f"{kind}_minL"]), t.device[f"{kind}_maxL"],
                   gate_rule, f"{kind}_maxL"),
        "finger_w": Limit("finger_w", max(contact_width, t.device[f"{kind}_minW"]), t.device[f"{kind}_maxW"],
                          "Cnt.c", f"{kind}_maxW"),
        "fingers": Limit("fingers", 1, most_gates, "fingers", f"{kind}_maxNG", "count"),
        "stack": Limit("stack", 1, most_gates, "stack", f"{kind}_maxNG", "count"),
        # one diffusion strip holds no more gates than the kit's PCell allows fingers
        "gates": Limit("fingers x stack", 1, most_gates, "gates", f"{kind}_maxNG", "count"),
        # the end dummies share the strip, each a chain of stack gates
        "strip": Limit("(fingers + 2 x dummies) x stack", 1, most_gates, "gates", f"{kind}_maxNG", "count"),
    }


def nmos(w, l, fingers=1, dummies=0, stack=1, tie=True, dummy=False, guard_gate=False, name=None, **extra):
    """An sg13_lv_nmos of total gate width w and gate length l, drawn as fingers that share diffusion.

    w           total gate width in um, split into equal fingers of 0.3 to 10 um each, so
                nmos(4, 1, fingers=2) has two fingers of 2 um
    l           gate length in um, 0.13 to 10 um
    fingers     fingers side by side, 1 to 100
    dummies     dummy fingers at each end, on the net of their outer column
    stack       gates in series in every finger; fingers x stack and (fingers + 2 dummies) x stack
                are each at most 100
    tie         draw a ptap ring around the device as its bulk B. An untied device (False) is a
                part for a larger cell that brings the ring, and has no B terminal, so
                device.untied is ["B"].
    dummy       draw fingers + 2 dummies fingers, every one a dummy on S, for the end of a row of
                matched units. The device then has the ports S and B only.
    guard_gate  lift the gate bar 1 um above the diffusion, to leave room for a driven guard
    name        the cell name, nmos_wW_lL_fF and then _sS, _dD, _dummy, _gg, _notie as they apply

    Returns a Device with name, layout and cell (klayout.db, in nm), ports, devices (the netlist
    lines) and terminals, each port's (metal, (x1, y1, x2, y2)):

    D  Metal2 drain bus across the middle of the fingers
    G  Metal1 strap on the gate bar above the fingers
    S  Metal1 source bus under the fingers
    B  Metal1 bottom strip of the tap ring

    A request outside this range is refused with RangeError, named by the rule it would break,
    and a parameter of the wrong type with RequestError.
    """
    return _mos("nmos", w, l, fingers, dummies, stack, tie, dummy, guard_gate, name, extra)


def pmos(w, l, fingers=1, dummies=0, stack=1, tie=True, dummy=False, guard_gate=False, name=None, **extra):
    """An sg13_lv_pmos of total gate width w and gate length l, drawn as fingers that share diffusion.

    The parameters, ports and result are those of nmos, with the model sg13_lv_pmos and the cell
    name pmos_wW_lL_fF. The device lies in pSD 0.2 um beyond its shapes. A tied device gets an
    ntap ring in an NWell of its own as its bulk B, and an untied one (tie=False) an NWell 0.31 um
    (NW.c) beyond its shapes, which a larger cell ties.

    w           total gate width in um, split into equal fingers of 0.3 to 10 um each
    l           gate length in um, 0.13 to 10 um
    fingers     fingers side by side, 1 to 100
    dummies     dummy fingers at each end
    stack       gates in series in every finger
    tie, dummy, guard_gate, name   as for nmos
    """
    return _mos("pmos", w, l, fingers, dummies, stack, tie, dummy, guard_gate, name, extra)


def _mos(kind, w, l, fingers, dummies, stack, tie, dummy, guard_gate, name, extra):
    no_extra(kind, extra)
    t = techmod.tech()
    table = range_table(kind, t)
    fingers = to_count(fingers, "fingers", 1)
    dummies = to_count(dummies, "dummies", 0)
    stack = to_count(stack, "stack", 1)
    table["fingers"].check(fingers, shown(fingers))
    table["stack"].check(stack, shown(stack))
    table["gates"].check(fingers * stack, f"{fingers * stack} ({fingers} fingers of {stack} in series)")
    strip = (fingers + 2 * dummies) * stack
    table["strip"].check(strip, f"{shown(strip)} ({fingers} fingers and {shown(dummies)} dummies a side, "
                                f"each of {stack} in series)")
    finger_w = table["finger_w"]
    w_nm = to_nm(w, "w", t.grid, finger_w, fingers,
                 f" ({fingers} fingers of at most {finger_w.most / 1000:g} um)" if fingers > 1 else "")
    l_nm = to_nm(l, "l", t.grid, table["l"])
    if not isinstance(tie, bool):
        raise RequestError(f"tie must be True or False, got {tie!r}")
    if not isinstance(dummy, bool):
        raise RequestError(f"dummy must be True or False, got {dummy!r}")
    if not isinstance(guard_gate, bool):
        raise RequestError(f"guard_gate must be True or False, got {guard_gate!r}")
    if guard_gate and dummy:
        raise RequestError("a dummy device has no gate to guard")
    if w_nm % fingers:
        raise RangeError("grid", f"w = {w} um does not split into {fingers} equal fingers")
    finger_nm = w_nm // fingers
    if finger_nm % t.grid:
        raise RangeError("grid", f"a finger of w/fingers = {finger_nm / 1000} um is off the {t.grid} nm grid")

    table["l"].check(l_nm, f"{l} um")
    table["finger_w"].check(finger_nm, f"{finger_nm / 1000:g} um", "w" if fingers == 1 else "w / fingers")

    if name is None:
        name = f"{kind}_w{tag(w_nm)}_l{tag(l_nm)}_f{fingers}"
        if stack > 1:
            name += f"_s{stack}"
        if dummies:
            name += f"_d{dummies}"
        if dummy:
            name += "_dummy"
        if guard_gate:
            name += "_gg"
        if not tie:
            name += "_notie"
    name = cell_name(name)

    canvas = Canvas(name, t.grid)
    _draw(canvas, t, kind, finger_nm, l_nm, fingers, dummies, stack, tie, dummy, GUARDED_BAR_GAP if guard_gate else BAR_GAP)
    if dummy:
        lines = _netlist(MODELS[kind], finger_nm, l_nm, 0, fingers + 2 * dummies, stack, right=False)
        ports = ["S", "B"]
    else:
        lines = _netlist(MODELS[kind], finger_nm, l_nm, fingers, dummies, stack)
        ports = list(PORTS)
    return Device(name, canvas.layout, canvas.cell, ports, lines, terminals=dict(canvas.pins),
                  untied=[] if tie else ["B"])


def _column_net(k, fingers, dummy=False):
    """Net of diffusion column k, counted from the first main column at 0."""
    if k < 0 or dummy:
        return "S"
    if k > fingers:
        return "S" if fingers % 2 == 0 else "D"
    return "S" if k % 2 == 0 else "D"


def _netlist(model, finger_nm, l_nm, fingers, dummies, stack, right=True):
    """Main fingers, then dummies on the left and, unless `right` is off, as many on the right."""
    size = f"l={um(l_nm)}"
    outer = _column_net(fingers, fingers)
    if stack == 1:
        lines = [f"XM1 D G S B {model} w={um(finger_nm * fingers)} {size} ng={fingers}"] if fingers else []
        if dummies:
            lines.append(f"XDL S S S B {model} w={um(finger_nm * dummies)} {size} ng={dummies}")
            if right:
                lines.append(f"XDR {outer} {outer} {outer} B {model} w={um(finger_nm * dummies)} {size} ng={dummies}")
        return lines

    # every finger is its own chain, from its left column to its right one
    one = f"w={um(finger_nm)} {size} ng=1"
    chains = []
    for finger in range(fingers):
        left, right = _column_net(finger, fingers), _column_net(finger + 1, fingers)
        chains.append((f"M{finger + 1}", left, "G", right))
    for index in range(dummies):
        chains.append((f"DL{index + 1}", "S", "S", "S"))
        if right:
            chains.append((f"DR{index + 1}", outer, outer, outer))
    lines = []
    for label, left, gate, right in chains:
        nodes = [left] + [f"{label.lower()}_{j}" for j in range(1, stack)] + [right]
        for j in range(stack):
            lines.append(f"X{label}_{j + 1} {nodes[j + 1]} {gate} {nodes[j]} B {model} {one}")
    return lines


def _draw(canvas, t, kind, width, length, fingers, dummies, stack, tie, dummy=False, bar_gap=BAR_GAP):
    grid = t.grid
    cont = t["Cnt.a"]
    cont_space = t["Cnt.b"]
    cont_gate = t["Cnt.f"]
    cont_activ = t["Cnt.c"]
    poly_cont = t["Cnt.d"]
    pad = cont + 2 * poly_cont
    via = t["V1.a"]
    column_w = max(cont, via + 2 * t["V1.c"])
    sd = 2 * cont_gate + cont

    # Contacts, vias and columns are placed by their centres, so each must span an even
    # number of grid steps. The deck's values do, and a kit that changes them is refused.
    for what, size in (("Cnt.a", cont), ("V1.a", via), ("contact column", column_w), ("S/D column", sd)):
        if size % (2 * grid):
            raise techmod.KitError(f"{what} of {size} nm has no centre on the {grid} nm grid")
    inner = t["Gat.b"]
    chain = stack * length + (stack - 1) * inner
    pitch = chain + sd

    first = -dummies
    last = fingers + dummies
    centre = {k: k * pitch for k in range(first, last + 1)}

    def gates_of(i):
        """Gate spans of the chain between column i and column i + 1."""
        x1 = centre[i] + sd // 2
        return [(x1 + j * (length + inner), x1 + j * (length + inner) + length) for j in range(stack)]

    # diffusion and its contacts
    activ = canvas.box("Activ", centre[first] - cont // 2 - cont_activ, 0,
                       centre[last] + cont // 2 + cont_activ, width)
    rows = spaced(cont_activ, width - cont_activ, cont, cont_space, grid)

    # a narrow drain column reaches down past the diffusion to meet M1.d
    shortest = -(-t["M1.d"] // column_w // grid) * grid
    drain_bottom = min(0, width - shortest)
    bus_top = min(-BUS_GAP, drain_bottom - t["M1.e"])
    bus_bottom = bus_top - (cont + 2 * t["M1.c1"])
    for k in range(first, last + 1):
        x = centre[k]
        for y in rows:
            canvas.box("Cont", x - cont // 2, y, x + cont // 2, y + cont)
        net = _column_net(k, fingers, dummy)
        outer_drain = k >= fingers and net == "D" and dummies
        reaches_bus = net == "S" or k < 0 or k > fingers or outer_drain
        canvas.box("Metal1", x - column_w // 2, bus_bottom if reaches_bus else drain_bottom, x + column_w // 2, width)

    # main gates and the bar that joins them
    if not dummy:
        bar_y1 = width + bar_gap
        bar_y2 = bar_y1 + pad
        for i in range(fingers):
            for x1, x2 in gates_of(i):
                canvas.box("GatPoly", x1, -t["Gat.c"], x2, bar_y1)
        bar_x1, bar_x2 = widened(gates_of(0)[0][0], gates_of(fingers - 1)[-1][1], pad, grid)
        canvas.box("GatPoly", bar_x1, bar_y1, bar_x2, bar_y2)
        for x in spaced(bar_x1 + poly_cont, bar_x2 - poly_cont, cont, cont_space, grid):
            canvas.box("Cont", x, bar_y1 + poly_cont, x + cont, bar_y1 + poly_cont + cont)
        gate_strap = canvas.box("Metal1", bar_x1, bar_y1, bar_x2, bar_y2)

    # Each dummy chain's gates join on a pad under the device, contacted to the bus of their
    # side. The contacts are spaced along the pad from its edges rather than centred on it,
    # because the centre of an odd number of grid steps lies off the grid.
    pad_y1 = bus_bottom + t["M1.c1"] - poly_cont
    pad_y2 = pad_y1 + pad
    dummy_chains = list(range(first, 0)) + (list(range(0, fingers)) if dummy else []) + list(range(fingers, last))
    for i in dummy_chains:
        spans = gates_of(i)
        for x1, x2 in spans:
            canvas.box("GatPoly", x1, pad_y2, x2, width + t["Gat.c"])
        px1, px2 = widened(spans[0][0], spans[-1][1], pad, grid)
        canvas.box("GatPoly", px1, pad_y1, px2, pad_y2)
        for x in spaced(px1 + poly_cont, px2 - poly_cont, cont, cont_space, grid):
            canvas.box("Cont", x, pad_y1 + poly_cont, x + cont, pad_y1 + poly_cont + cont)

    # source bus, and the drain-side dummy bar when the right end is a drain
    sources = [k for k in range(first, last + 1) if _column_net(k, fingers, dummy) == "S"]
    source_bus = canvas.box("Metal1", centre[min(sources)] - column_w // 2, bus_bottom,
                            centre[max(sources)] + column_w // 2, bus_top)
    if dummies and _column_net(fingers, fingers, dummy) == "D":
        canvas.box("Metal1", centre[fingers] - column_w // 2, bus_bottom,
                   centre[last] + column_w // 2, bus_top)

    # drain bus on Metal2
    if not dummy:
        drains = [k for k in range(0, fingers + 1) if _column_net(k, fingers) == "D"]
        via_y = width // 2 // grid * grid - via // 2
        for k in drains:
            canvas.box("Via1", centre[k] - via // 2, via_y, centre[k] + via // 2, via_y + via)
        m2_height = via + 2 * 55
        m2_x1, m2_x2 = widened(centre[drains[0]] - via // 2 - t["M1.c1"], centre[drains[-1]] + via // 2 + t["M1.c1"],
                                -(-t["Mn.d"] // m2_height // grid) * grid, grid)
        drain_bus = canvas.box("Metal2", m2_x1, via_y - 55, m2_x2, via_y + via + 55)

    if kind == "pmos":
        body = canvas.bbox(["Activ", "GatPoly", "Metal1", "Metal2"])
        canvas.box("pSD", body.left - PSD_DEVICE, body.bottom - PSD_DEVICE,
                   body.right + PSD_DEVICE, body.top + PSD_DEVICE)

    if not dummy:
        canvas.pin("Metal2", "D", drain_bus)
        canvas.pin("Metal1", "G", gate_strap)
    canvas.pin("Metal1", "S", source_bus)

    body = canvas.bbox(["Activ", "GatPoly", "Metal1", "Metal2", "pSD"])
    if tie:
        ring = tap_ring(canvas, t, "ptap" if kind == "nmos" else "ntap", body, "B")
        check_reach(t, ring, [activ])
    elif kind == "pmos":
        canvas.box("NWell", body.left - t["NW.c"], body.bottom - t["NW.c"],
                   body.right + t["NW.c"], body.top + t["NW.c"])

