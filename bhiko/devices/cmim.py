"""MIM capacitor, cap_cmim.

The MIM sits on a Metal5 bottom plate (MINUS) and is reached from above through
an array of Vmim cuts under a TopMetal1 top plate (PLUS). The top plate comes
first in the netlist, as the kit's model and signoff's LVS expect.
"""

from bhiko import models
from bhiko import tech as techmod
from bhiko.devices.base import Canvas, Device, Limit, RangeError, cell_name, no_extra, spaced, tag, to_nm, um, widened

MODEL = "cap_cmim"
PORTS = ["PLUS", "MINUS"]

# Vmim cuts at twice the deck's least space keep the cut count down on large plates
VIA_SPACE_FACTOR = 2


def range_table(t=None):
    t = t or techmod.tech()
    side = max(t["MIM.a"], t.device["cmim_minLW"])
    return {
        "w": Limit("w", side, t.device["cmim_maxLW"], "MIM.a", "cmim_maxLW"),
        "l": Limit("l", side, t.device["cmim_maxLW"], "MIM.a", "cmim_maxLW"),
        "area": Limit("area", t["MIM.f"], t["MIM.g"], "MIM.f", "MIM.g", "area"),
        # Slits are not required on MIM (Slt.e1), so Slt.c binds only the plate metal beside it.
        "beside": Limit("beside", None, t["Slt.c"], "", "Slt.c"),
    }


def cmim(w, l, name=None, **extra):
    """A cap_cmim of w x l um, its MIM from (0, 0) to (w, l) in the cell.

    w, l   sides of the MIM in um, 1.14 to 1000 um, with w x l from 1.3 to 5625 um2 (MIM.f, MIM.g)
    name   the cell name, cmim_wW_lL if not given

    Returns a Device with name, layout, cell, ports, devices (one line on cap_cmim), terminals,
    nominal (the capacitance in F at the typical corner and 27 C) and unit "F":

    PLUS   TopMetal1 top plate, first in the netlist
    MINUS  Metal5 bottom plate, labelled on its margin outside the MIM
    """
    no_extra("cmim", extra)
    t = techmod.tech()
    table = range_table(t)
    w_nm = to_nm(w, "w", t.grid, table["w"])
    l_nm = to_nm(l, "l", t.grid, table["l"])

    table["w"].check(w_nm, f"{w} um")
    table["l"].check(l_nm, f"{l} um")
    table["area"].check(w_nm * l_nm, f"{w_nm * l_nm / 1e6:g} um2 ({w} x {l} um)")

    if name is None:
        name = f"cmim_w{tag(w_nm)}_l{tag(l_nm)}"
    name = cell_name(name)

    canvas = Canvas(name, t.grid)
    beside = _draw(canvas, t, w_nm, l_nm)
    if beside > table["beside"].most:
        raise RangeError("Slt.c", f"{beside / 1000:g} um of plate metal beside the MIM would need slits")
    line = f"XC1 PLUS MINUS {MODEL} w={um(w_nm)} l={um(l_nm)}"
    device = Device(name, canvas.layout, canvas.cell, list(PORTS), [line], terminals=dict(canvas.pins))
    device.nominal = models.passives().cmim_farads(w_nm * 1e-9, l_nm * 1e-9)
    device.unit = "F"
    return device


def _draw(canvas, t, w, l):
    """Draws the capacitor with its MIM at (0, 0) and returns the widest plate metal beside it."""
    grid = t.grid
    via = t["TV1.a"]
    space = VIA_SPACE_FACTOR * t["TV1.b"]
    inset = t["MIM.d"]

    canvas.box("MIM", 0, 0, w, l)
    bottom = t["MIM.c"]
    plate = canvas.box("Metal5", -bottom, -bottom, w + bottom, l + bottom)

    columns = spaced(inset, w - inset, via, space, grid)
    rows = spaced(inset, l - inset, via, space, grid)
    if not columns or not rows:
        raise RangeError("MIM.d", f"no Vmim cut fits {inset / 1000:g} um inside a MIM of {w / 1000:g} x {l / 1000:g} um")
    for x in columns:
        for y in rows:
            canvas.box("Vmim", x, y, x + via, y + via)

    # The top plate covers the cuts by TV1.d and is at least TM1.a wide, which on the
    # smallest MIM takes it past the MIM's edge over the bottom plate.
    cover = t["TV1.d"]
    x1, x2 = widened(columns[0] - cover, columns[-1] + via + cover, t["TM1.a"], grid)
    y1, y2 = widened(rows[0] - cover, rows[-1] + via + cover, t["TM1.a"], grid)
    top = canvas.box("TopMetal1", x1, y1, x2, y2)

    canvas.pin("TopMetal1", "PLUS", top)
    # a label inside the MIM would name the capacitor's own layer, so MINUS sits on the margin
    canvas.pin("Metal5", "MINUS", (plate[0], plate[1], 0, plate[3]))
    return max(bottom, -x1, x2 - w, -y1, y2 - l)

