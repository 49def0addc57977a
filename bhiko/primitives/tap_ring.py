"""Tap ring around a clear inner area: ptap in pSD on the substrate, or ntap with its own NWell."""

import klayout.db as db

from bhiko import tech as techmod
from bhiko.devices import ring as rings
from bhiko.devices.base import (Canvas, Device, Limit, RequestError, cell_name, derived_name, net_name, no_extra, tag,
                                to_nm)

# the ring's net unless one is given
KINDS = {"ptap": "VSS", "ntap": "VDD"}

# our own limit, the longest side of the kit's devices, so that a mistyped size is refused at once
MOST_INNER = 1000000   # nm


def range_table(t=None):
    t = t or techmod.tech()
    return {
        "w": Limit("w", t.grid, MOST_INNER, "grid", "inner size"),
        "h": Limit("h", t.grid, MOST_INNER, "grid", "inner size"),
    }


def tap_ring(kind, w, h, net=None, name=None, **extra):
    """A closed tap ring around an inner area of w x h um, with contacts along its whole length.

    kind   "ptap" (Activ in pSD on the substrate) or "ntap" (Activ in an NWell that covers the ring
           and the whole inner area)
    w, h   width and height of the inner area in um, on the 5 nm grid, from one grid step to 1000 um
    net    the ring's net, VSS for ptap and VDD for ntap if not given
    name   the cell name, tap_ring_KIND_wW_hH (and _NET for a net of its own) if not given

    The inner area runs from (0, 0) to (w, h) in the ring's own cell, and the ring's Activ stands
    0.45 um outside it. To build a cell, place the ring at (x, y) nm in a Canvas, and each part so
    that its cell's bounding box, implants and NWell included, lies between (x, y) and
    (x + 1000 w, y + 1000 h) nm. The ring then keeps every rule against the parts. One grid step is
    the least size, because the gap alone holds the ring's hole open past Act.b, Act.e, pSD.b and
    pSD.l. A ptap ring on another net than VSS joins that net to the substrate, and parts without a
    tie of their own must lie within 20 um of the ring (LU.a, LU.b).

    Returns a Device with the one port `net` and an empty netlist, since the kit's LVS reads a tap
    as a wire. LVS refuses a cell whose schematic holds no device, so a ring is judged in the cell
    of the parts it holds. terminals is {net: ("Metal1", rect)}, the ring's bottom strip, where that
    cell labels the net. device.ring (ring.outer, the outer box of the Activ, and ring.taps, every
    strip) and device.inner, (0, 0, w, h), are in nm in the ring's own frame. A garbled kind, net or
    name is refused with RequestError, and a size off the grid or above 1000 um with RangeError,
    each naming the parameter.
    """
    no_extra("tap_ring", extra)
    if not isinstance(kind, str) or kind not in KINDS:
        raise RequestError(f"tap_ring: kind must be one of {', '.join(KINDS)}, got {kind!r}")
    t = techmod.tech()
    table = range_table(t)
    w_nm = to_nm(w, "w", t.grid, table["w"])
    h_nm = to_nm(h, "h", t.grid, table["h"])
    net = KINDS[kind] if net is None else net_name(net, "net")

    if name is None:
        own = "" if net == KINDS[kind] else net
        name = f"tap_ring_{kind}_w{tag(w_nm)}_h{tag(h_nm)}" + (f"_{own}" if own else "")
        name = derived_name(name, {"net": own})
    name = cell_name(name)

    canvas = Canvas(name, t.grid)
    inner = (0, 0, w_nm, h_nm)
    drawn = rings.tap_ring(canvas, t, kind, db.Box(*inner), net)
    device = Device(name, canvas.layout, canvas.cell, [net], [], terminals=dict(canvas.pins))
    device.ring = drawn
    device.inner = inner
    return device
